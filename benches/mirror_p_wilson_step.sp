mirror_p_wilson_step bench: overshoot and settling of out1 of the p wilson mirror on an IREF step

xdut vdd iin out1 out2 out3 mirror_p_wilson

* SUPPLIES AND DRIVE
* iin steps from 1.00 to 1.02 uA at 1 us with a 1 ns edge
vdd vdd 0 {vdd}
iin iin 0 dc 1u pwl(0 1u 1u 1u 1.001u 1.02u)

* outputs held at VDD/2
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
vout3 out3 0 {vdd/2}

* MEASUREMENT
* sourcing out1 of 1 unit on 1, step at 1 us, 8 us after it
.csparam out_sinks = 0
.csparam ratio_in = 1
.csparam ratio_out1 = 1
.csparam iref_initial = 1u
.csparam iref_final = 1.02u
.csparam t_step = 1u
.csparam t_stop = 9u

.include benches/measure/step.ctl

.end
