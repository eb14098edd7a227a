# adc8 -- the eight-level clockless current-multiplication converter (architecture §1).
# Not written yet: it is step 4 of the plan (architecture §9). The call stops with one line.
proc gastrostim::adc8 {args} {
    gastrostim::fail gastrostim::adc8 "not written yet (the converter is step 4 of the plan)"
}
