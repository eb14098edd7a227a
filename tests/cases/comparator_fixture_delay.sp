.subckt comparator_bias vdd vss vlim vclamp
rlim vdd vlim 1meg
rclamp1 vdd vclamp 1meg
rclamp2 vclamp vss 2meg
.ends

.subckt comparator vdd vss vclamp vlim nk dk
rclamp vclamp vss 1g
rlim vlim vss 1g

* CLAMP
* 10 mS under fx_vc with a 0.1 mV knee, so nk waits at fx_vc while it has a deficit
bclamp vdd nk i = 10m * 0.1m * ln(1 + exp((fx_vc - v(nk, vss)) / 0.1m))

* OUTPUT
* an ideal comparator on nk = fx_vc + fx_dv with a 1 mV edge, rising (fx_sense = 1) or
* falling (-1), then an RC of fx_tau. fx_glitch = -1 adds a pulse of raw from 0.3 V to 0.1 V
* under the trip, and fx_glitch = 1 drops raw again 0.2 V over it.
braw raw vss v = v(vdd, vss) / 2 * (1 + fx_sense * tanh((v(nk, vss) - fx_vc - fx_dv) / 1m))
+ + max(-fx_glitch, 0) * v(vdd, vss) * (tanh((v(nk, vss) - fx_vc - fx_dv + 0.3) / 1m) - tanh((v(nk, vss) - fx_vc - fx_dv + 0.1) / 1m)) / 2
+ - max(fx_glitch, 0) * v(vdd, vss) * (1 + tanh((v(nk, vss) - fx_vc - fx_dv - 0.2) / 1m)) / 2
rdk raw dk 1meg
cdk dk vss {fx_tau / 1meg}

* no DC solution with fx_trap = 1
rtrap trap vss 1meg
btrap vss trap i = fx_trap * 1u * exp(1000 * v(trap, vss))
.ends
