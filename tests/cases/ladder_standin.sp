* Behavioural stand-in of a ladder deck, for the ladder control files. The test deck sets every
* .param below. ctl in V is Iin in uA, as in the benches.

* SUPPLY AND DRIVE
vdd vdd 0 {sv_vdd}
vctl ctl 0 dc 0 pwl(0 0 1 0)
iref 0 xr dc 1u pwl(0 1u 1 1u)

* INPUT PIN AND SUPPLY CURRENT
* V(inp) = 0.5 V + 50 mV per uA. The supply draws (sv_idd0 + sv_idds Iin) uA.
binp inp 0 v = 0.5 + 0.05 * v(ctl)
bidd vdd 0 i = (sv_idd0 + sv_idds * v(ctl)) * 1e-6

* LEVELS
* With sv_win = 0, Dk follows ctl through a first-order lag of time constant sv_tauk and rises
* through VDD/2 where the lagged input passes sv_tk. On a ramp of slope s the lag is s sv_tauk
* once the ramp has run for many time constants. With sv_win = 1, Dk follows node k instead.
.subckt sv_level ctl d vdd params: t=1 tau=1e-7
r ctl f {tau / 1e-12}
c f 0 1p
b d 0 v = v(vdd) / 2 * (1 + tanh((v(f) - t) / 0.01))
.ends
xl1 ctl dl1 vdd sv_level t={sv_t1} tau={sv_tau1}
xl2 ctl dl2 vdd sv_level t={sv_t2} tau={sv_tau2}
xl3 ctl dl3 vdd sv_level t={sv_t3} tau={sv_tau3}
xl4 ctl dl4 vdd sv_level t={sv_t4} tau={sv_tau4}
xl5 ctl dl5 vdd sv_level t={sv_t5} tau={sv_tau5}
xl6 ctl dl6 vdd sv_level t={sv_t6} tau={sv_tau6}
xl7 ctl dl7 vdd sv_level t={sv_t7} tau={sv_tau7}
xl8 ctl dl8 vdd sv_level t={sv_t8} tau={sv_tau8}
bd1 d1 0 v = (1 - sv_win) * v(dl1) + sv_win * v(dn1)
bd2 d2 0 v = (1 - sv_win) * v(dl2) + sv_win * v(dn2)
bd3 d3 0 v = (1 - sv_win) * v(dl3) + sv_win * v(dn3)
bd4 d4 0 v = (1 - sv_win) * v(dl4) + sv_win * v(dn4)
bd5 d5 0 v = (1 - sv_win) * v(dl5) + sv_win * v(dn5)
bd6 d6 0 v = (1 - sv_win) * v(dl6) + sv_win * v(dn6)
bd7 d7 0 v = (1 - sv_win) * v(dl7) + sv_win * v(dn7)
bd8 d8 0 v = (1 - sv_win) * v(dl8) + sv_win * v(dn8)

* BIAS LINES
* Each line is its rest value plus sv_kick V per uA of (ctl - ctl lagged by sv_taukick), so on
* the ramp it stands s sv_kick sv_taukick above its DC value and in DC it does not move.
rk ctl fk {sv_taukick / 1e-12}
ck fk 0 1p
bp p 0 v = 0.8 + sv_kick * (v(ctl) - v(fk))
bvclamp vclamp 0 v = 2.4 + 2 * sv_kick * (v(ctl) - v(fk))
bvlim vlim 0 v = 2.3 - sv_kick * (v(ctl) - v(fk))
bx x 0 v = 1.8 + 3 * sv_kick * (v(ctl) - v(fk))

* UNIT CURRENT
* IREF in uA as volts on xr, through a second-order low-pass (natural frequency sv_wn, damping
* sv_zeta) to xo, which sets level 1's sink below
rxr xr 0 1meg
exr xe 0 xr 0 1
lu xe xl {1 / (sv_wn * sv_wn * 1e-9)}
ru xl xo {2 * sv_zeta / (sv_wn * 1e-9)}
cu xo 0 1n

* NODE WINDOWS
* vforce drives every node, and the copies draw from vcp, not from vdd. Copy k carries Iin (1 + sv_ecopy), and above sv_vhik it loses
* sv_slope of its current per volt. Sink k carries k IREF (1 + sv_esink), and below sv_vlok it
* loses the same. dnk rises through VDD/2 where the node passes sv_tripk. Level 1's sink is
* the unit current above, which equals IREF in DC.
vforce force 0 1.6
vcp cp 0 {sv_vdd}
.subckt sv_node force n ncp nsk dn vdd ctl xs cp params: k=1 vlo=0.5 vhi=2.5 trip=1.6
en n 0 force 0 1
bc cp ncp i = v(ctl) * 1e-6 * (1 + sv_ecopy) * (1 - sv_slope * uramp(v(n) - vhi))
bs nsk 0 i = k * v(xs) * 1e-6 * (1 + sv_esink) * (1 - sv_slope * uramp(vlo - v(n)))
bd dn 0 v = v(vdd) / 2 * (1 + tanh((v(n) - trip) / 0.01))
.ends
xn1 force n1 ncp1 nsk1 dn1 vdd ctl xo cp sv_node k=1 vlo={sv_vlo1} vhi={sv_vhi1} trip={sv_trip1}
xn2 force n2 ncp2 nsk2 dn2 vdd ctl xr cp sv_node k=2 vlo={sv_vlo2} vhi={sv_vhi2} trip={sv_trip2}
xn3 force n3 ncp3 nsk3 dn3 vdd ctl xr cp sv_node k=3 vlo={sv_vlo3} vhi={sv_vhi3} trip={sv_trip3}
xn4 force n4 ncp4 nsk4 dn4 vdd ctl xr cp sv_node k=4 vlo={sv_vlo4} vhi={sv_vhi4} trip={sv_trip4}
xn5 force n5 ncp5 nsk5 dn5 vdd ctl xr cp sv_node k=5 vlo={sv_vlo5} vhi={sv_vhi5} trip={sv_trip5}
xn6 force n6 ncp6 nsk6 dn6 vdd ctl xr cp sv_node k=6 vlo={sv_vlo6} vhi={sv_vhi6} trip={sv_trip6}
xn7 force n7 ncp7 nsk7 dn7 vdd ctl xr cp sv_node k=7 vlo={sv_vlo7} vhi={sv_vhi7} trip={sv_trip7}
xn8 force n8 ncp8 nsk8 dn8 vdd ctl xr cp sv_node k=8 vlo={sv_vlo8} vhi={sv_vhi8} trip={sv_trip8}
vms1 n1 nsk1 0
vmc1 ncp1 n1 0
vmc2 ncp2 n2 0
vmc3 ncp3 n3 0
vmc4 ncp4 n4 0
vmc5 ncp5 n5 0
vmc6 ncp6 n6 0
vmc7 ncp7 n7 0
vmc8 ncp8 n8 0
vms2 n2 nsk2 0
vms3 n3 nsk3 0
vms4 n4 nsk4 0
vms5 n5 nsk5 0
vms6 n6 nsk6 0
vms7 n7 nsk7 0
vms8 n8 nsk8 0

* NO DC SOLUTION
* With sv_trap = 1 the node trap has none, because V = 1 Mohm x 1 uA x exp(1000 V) has no root.
rtrap trap 0 1meg
btrap 0 trap i = sv_trap * 1u * exp(1000 * v(trap))
