* RLC low-pass of natural frequency fx_fn and damping fx_zeta. Its step response overshoots by
* exp(-pi zeta / sqrt(1 - zeta^2)), and in DC it passes the input exactly.
.param fx_c = 1n
.param fx_l = {1 / ((2 * 3.14159265358979 * fx_fn) ^ 2 * fx_c)}
.param fx_r = {2 * fx_zeta * sqrt(fx_l / fx_c)}

.subckt mirror_n_wilson vss iin out1 out2 out3
vsense iin iin_load 0
rin iin_load vss 1meg

* input current through the filter to out1, 1 V per uA
bdrive d vss v = 1e6 * i(vsense)
rf d m {fx_r}
lf m f {fx_l}
cf f vss {fx_c}
bout1 out1 vss i = fx_gain * 1e-6 * v(f, vss)
rout2 out2 vss 1meg
rout3 out3 vss 1meg

* The node trap has no solution once its current is on, from the start with fx_trap = 1 or
* from fx_trap_t on in the transient.
rtrap trap vss 1meg
btrap vss trap i = (fx_trap + (time > fx_trap_t)) * 1u * exp(1000 * v(trap, vss))
.ends

.subckt mirror_p_wilson vdd iin out1 out2 out3
vsense iin_load iin 0
rin vdd iin_load 1meg

* input current through the filter to out1, 1 V per uA
bdrive d vdd v = 1e6 * i(vsense)
rf d m {fx_r}
lf m f {fx_l}
cf f vdd {fx_c}
bout1 vdd out1 i = fx_gain * 1e-6 * v(f, vdd)
rout2 vdd out2 1meg
rout3 vdd out3 1meg

* no solution once the trap's current is on
rtrap trap vdd 1meg
btrap vdd trap i = (fx_trap + (time > fx_trap_t)) * 1u * exp(1000 * v(trap, vdd))
.ends
