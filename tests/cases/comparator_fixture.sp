.subckt comparator_bias vdd vss vlim vclamp
rlim vdd vlim 1meg
rclamp1 vdd vclamp 1meg
rclamp2 vclamp vss 2meg
.ends

.subckt comparator vdd vss vclamp vlim nk dk
rclamp vclamp vss 1g
rlim vlim vss 1g

* OUTPUT
* dk passes VDD/2 at nk = fx_trip at 10 V/V, falling instead with fx_sense = -1. fx_glitch = -1
* or 1 adds a 20 mV wide pulse across VDD/2 at 0.3 V under or over the trip.
bdk dk vss v = min(max(v(vdd, vss) / 2 + fx_sense * 10 * (v(nk, vss) - fx_trip), 0), v(vdd, vss))
+ + max(-fx_glitch, 0) * v(vdd, vss) * exp(-((v(nk, vss) - fx_trip + 0.3) / 0.02) ^ 2)
+ - max(fx_glitch, 0) * v(vdd, vss) * exp(-((v(nk, vss) - fx_trip - 0.3) / 0.02) ^ 2)

* CLAMP
* 8 uA into nk at fx_clamp and fx_leak at fx_trip, exponential between, drawn out of nk
* instead with fx_isign = -1. fx_ibump = -1 or 1 adds a 20 mV wide excursion across 8 uA at
* 0.3 V under or 0.2 V over fx_clamp.
bclamp vdd nk i = fx_isign * 8u * exp(min((fx_clamp - v(nk, vss)) * ln(8u / fx_leak) / (fx_trip - fx_clamp), 20))
+ * (1 - max(-fx_ibump, 0) * 0.999 * exp(-((v(nk, vss) - fx_clamp + 0.3) / 0.02) ^ 2))
+ + max(fx_ibump, 0) * 20u * exp(-((v(nk, vss) - fx_clamp - 0.2) / 0.02) ^ 2)

* With fx_trap = 1 the node trap has no DC solution, because V = 1 Mohm x 1 uA x exp(1000 V)
* has no root (exp(1000 V) > V for every V).
rtrap trap vss 1meg
btrap vss trap i = fx_trap * 1u * exp(1000 * v(trap, vss))
.ends
