mirror_n_wilson bench: ratio error, unit error and output resistance of the n wilson mirror

xdut vss iin out1 out2 out3 mirror_n_wilson

* SUPPLIES AND DRIVE
vdd vdd 0 {vdd}
vss vss 0 0
iin vdd iin 1u

* outputs held at VDD/2
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
vout3 out3 0 {vdd/2}

* MEASUREMENT
* sinking outputs, units 1 : 1 2 4
.csparam out_sinks = 1
.csparam n_out = 3
.csparam ratio_in = 1
.csparam ratio_out1 = 1
.csparam ratio_out2 = 2
.csparam ratio_out3 = 4

.include benches/measure/mirror.ctl

.end
