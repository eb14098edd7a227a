comparator_delay bench: delay of the comparator from a half-LSB overdrive step on nk to dk

xbias vdd vss vlim vclamp comparator_bias
xdut vdd vss vclamp vlim nk dk comparator

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ilim vlim vss 1u

* LEVEL-8 NODE
* 30 fF of wiring, the 8 uA sink, and the input copy stepped from 7.5 to 8.5 uA at 1 us.
* Nothing holds nk once the clamp lets go, so after the trip it rises past VDD until the
* window ends. Only the delay is read from the run.
cnk nk vss 30f
isink nk vss 8u
istep vdd nk dc 7.5u pwl(0 7.5u 1u 7.5u 1.001u 8.5u)

* MEASUREMENT
* window to 300 ns after the step
.csparam t_stop = 1.3u

.include benches/measure/comparator_delay.ctl

.end
