comparator_dc bench: trip point, clamp level and clamp current at the trip of the comparator

xbias vdd vss vlim vclamp comparator_bias
xdut vdd vss vclamp vlim nk dk comparator

* SUPPLIES AND BIAS
* the converter sinks 1 uA from vlim
vdd vdd 0 {vdd}
vss vss 0 0
ilim vlim vss 1u

* nk forced, swept by the measurement
vnk nk 0 1.5

* MEASUREMENT
* nk from 0.6 to 2.4 V, clamp level at the level-8 deficit of 8 uA
.csparam nk_start = 0.6
.csparam nk_stop = 2.4
.csparam clamp_current = 8u

.include benches/measure/comparator_dc.ctl

.end
