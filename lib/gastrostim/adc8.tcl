proc gastrostim::adc8 {args} {
    gastrostim::fail gastrostim::adc8 "not written yet"
}
