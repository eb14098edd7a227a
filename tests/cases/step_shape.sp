* A first-order rise of time constant fx_tau, and two Gaussian excursions of heights fx_a1 and
* fx_a2 (fractions of the step) at fx_t1 and fx_t2 after the step, each of width fx_w
.func fx_shape(t) {1 - exp(-t / fx_tau) + fx_a1 * exp(-((t - fx_t1) / fx_w) ^ 2) + fx_a2 * exp(-((t - fx_t2) / fx_w) ^ 2)}

.subckt mirror_n_wilson vss iin out1 out2 out3
vsense iin iin_load 0
rin iin_load vss 1meg

* After fx_ts out1 moves by fx_gain times the input's move from fx_i0, shaped by fx_shape. In
* DC (time 0) it copies the input exactly. fx_pre amperes at fx_tp come before the step.
bout1 out1 vss i = fx_gain * (i(vsense) + (time > fx_ts) * (i(vsense) - fx_i0) * (fx_shape(time - fx_ts) - 1))
+ + fx_pre * exp(-((time - fx_tp) / fx_w) ^ 2)
rout2 out2 vss 1meg
rout3 out3 vss 1meg
.ends

.subckt mirror_p_wilson vdd iin out1 out2 out3
vsense iin_load iin 0
rin vdd iin_load 1meg

* as in the n stand-in
bout1 vdd out1 i = fx_gain * (i(vsense) + (time > fx_ts) * (i(vsense) - fx_i0) * (fx_shape(time - fx_ts) - 1))
+ + fx_pre * exp(-((time - fx_tp) / fx_w) ^ 2)
rout2 vdd out2 1meg
rout3 vdd out3 1meg
.ends
