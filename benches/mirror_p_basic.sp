mirror_p_basic bench: ratio error, unit error and output resistance of the p basic mirror

xdut vdd iin out1 out2 out3 mirror_p_basic

* SUPPLIES AND DRIVE
vdd vdd 0 {vdd}
iin iin 0 1u

* outputs held at VDD/2
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
vout3 out3 0 {vdd/2}

* MEASUREMENT
* sourcing outputs, units 1 : 1 2 4
.csparam out_sinks = 0
.csparam n_out = 3
.csparam ratio_in = 1
.csparam ratio_out1 = 1
.csparam ratio_out2 = 2
.csparam ratio_out3 = 4

.include benches/measure/mirror.ctl

.end
