* Stand-ins of the two cells with the comparator's dk port left out, so ngspice refuses the
* bench's instance.

.subckt comparator_bias vdd vss vlim vclamp
rlim vdd vlim 1meg
rclamp1 vdd vclamp 1meg
rclamp2 vclamp vss 2meg
.ends

.subckt comparator vdd vss vclamp vlim nk
rclamp vclamp vss 1g
rlim vlim vss 1g
bclamp vdd nk i = 8u * exp(min((1.15 - v(nk, vss)) / 0.05, 20))
.ends
