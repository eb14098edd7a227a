comparator_hand: operating points behind the hand figures of the comparator's trip point, clamp current and delay

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.include build/views/comparator.spice
.include build/views/comparator_bias.spice

* trip point at tt, 3.3 V, from the sign-off's comparator_dc
.param vdd=3.3 nk_trip=1.6042

vdd vdd 0 {vdd}
vss vss 0 0
ilim vlim vss 1u
xbias vdd vss vlim vclamp comparator_bias

* COMPARATOR AT THE TRIP POINT
xtrip vdd vss vclamp vlim nktrip dktrip comparator
vnk nktrip 0 {nk_trip}

* COMPARATOR AT REST
* the delay bench's drive before its step, 0.5 uA short of the sink
xrest vdd vss vclamp vlim nkrest dkrest comparator
isink nkrest vss 8u
isource vdd nkrest 7.5u

* FOLLOWER WITH THE REPLICA'S DRAIN
* a copy of the 1/1 follower at the trip point, its drain on a buffered copy of vclamp
bdrain dcopy 0 v = v(vclamp)
vscopy scopy 0 {nk_trip}
XMF dcopy vclamp scopy vss sg13_hv_nmos w=1u l=1u ng=1 m=1

* N STACK
* a copy of the first inverter's stack, drain at VDD/2, gates swept 1 mV either side of the trip
vgstack gstack 0 {nk_trip}
vdstack dstack 0 {vdd/2}
XMS2 dstack gstack sstack vss sg13_hv_nmos w=0.44u l=10u ng=1 m=1
XMS1 sstack gstack vss vss sg13_hv_nmos w=0.44u l=10u ng=1 m=1

.control
set hand_bad = 0
op

* BIAS CELL AS DRAWN
* The replicas are XM1 ... XM30 and the stack follows as XM31, XM32, so the reads below name
* the stack by its number. Another replica count shifts the numbers, and the deck then stops.
let last_replica_w_um = 1e99
let last_replica_w_um = @n.xbias.x1.xm30.nsg13_hv_nmos[w] * 1e6
let last_replica_l_um = 1e99
let last_replica_l_um = @n.xbias.x1.xm30.nsg13_hv_nmos[l] * 1e6
let stack_low_w_um = 1e99
let stack_low_w_um = @n.xbias.x1.xm31.nsg13_hv_nmos[w] * 1e6
let stack_low_l_um = 1e99
let stack_low_l_um = @n.xbias.x1.xm31.nsg13_hv_nmos[l] * 1e6
let stack_high_w_um = 1e99
let stack_high_w_um = @n.xbias.x1.xm32.nsg13_hv_nmos[w] * 1e6
let stack_high_l_um = 1e99
let stack_high_l_um = @n.xbias.x1.xm32.nsg13_hv_nmos[l] * 1e6
let drawn_err = abs(last_replica_w_um - 10) + abs(last_replica_l_um - 1)
let drawn_err = drawn_err + abs(stack_low_w_um - 0.44) + abs(stack_low_l_um - 10)
let drawn_err = drawn_err + abs(stack_high_w_um - 0.44) + abs(stack_high_l_um - 10)
if drawn_err gt 1e-3
  echo "MISS replicas: comparator_bias does not hold 30 replicas XM1 ... XM30 over the stack XM31, XM32"
  echo "Error: comparator_hand: the bias cell is not the one this deck reads"
  set noaskquit
  quit 1
end

* a read that fails leaves the mark 1e99
let a_v = 1e99
let a_v = v(xbias.x1.a)
let vclamp_v = 1e99
let vclamp_v = v(vclamp)
let rep_stack_ua = 1e99
let rep_stack_ua = @n.xbias.x1.xm32.nsg13_hv_nmos[ids] * 1e6
let rep_follower_na = 1e99
let rep_follower_na = @n.xbias.x1.xm1.nsg13_hv_nmos[ids] * 1e9
let rep_follower_vgs_v = 1e99
let rep_follower_vgs_v = @n.xbias.x1.xm1.nsg13_hv_nmos[vgs]
let rep_follower_vds_v = 1e99
let rep_follower_vds_v = @n.xbias.x1.xm1.nsg13_hv_nmos[vds]
let follower_na = 1e99
let follower_na = @n.xtrip.x1.xm3.nsg13_hv_nmos[ids] * 1e9
let follower_vgs_v = 1e99
let follower_vgs_v = @n.xtrip.x1.xm3.nsg13_hv_nmos[vgs]
let follower_vds_v = 1e99
let follower_vds_v = @n.xtrip.x1.xm3.nsg13_hv_nmos[vds]
let follower_copy_na = 1e99
let follower_copy_na = @n.xmf.nsg13_hv_nmos[ids] * 1e9
let follower_copy_vds_v = 1e99
let follower_copy_vds_v = @n.xmf.nsg13_hv_nmos[vds]
let o1_trip_v = 1e99
let o1_trip_v = v(xtrip.x1.o1)
let nk_rest_v = 1e99
let nk_rest_v = v(nkrest)
let o1_rest_v = 1e99
let o1_rest_v = v(xrest.x1.o1)
let cgg_nk_ff = 1e99
let cgg_nk_ff = (@n.xtrip.x1.xm1.nsg13_hv_nmos[cgg] + @n.xtrip.x1.xm2.nsg13_hv_nmos[cgg] + @n.xtrip.x1.xm6.nsg13_hv_pmos[cgg]) * 1e15
let cgg_o1_ff = 1e99
let cgg_o1_ff = (@n.xtrip.x1.xm4.nsg13_hv_nmos[cgg] + @n.xtrip.x1.xm5.nsg13_hv_pmos[cgg]) * 1e15
let cj_o1_ff = 1e99
let cj_o1_ff = (@n.xtrip.x1.xm2.nsg13_hv_nmos[cjd] + @n.xtrip.x1.xm6.nsg13_hv_pmos[cjd]) * 1e15
let cj_nk_ff = 1e99
let cj_nk_ff = @n.xtrip.x1.xm3.nsg13_hv_nmos[cjs] * 1e15

foreach name a_v vclamp_v rep_stack_ua rep_follower_na rep_follower_vgs_v rep_follower_vds_v follower_na follower_vgs_v follower_vds_v follower_copy_na follower_copy_vds_v o1_trip_v nk_rest_v o1_rest_v cgg_nk_ff cgg_o1_ff cj_o1_ff cj_nk_ff
  let value = $name
  if abs(value) lt 1e30
    echo "$name = $&value"
  else
    echo "MISS $name: not read from the operating point"
    set hand_bad = 1
  end
end

* stack gm from the copy, nk_trip - 1 mV to nk_trip + 1 mV
let g0 = 1e99
let g0 = @vgstack[dc]
let g1 = g0 - 1e-3
let g2 = g0 + 1e-3
dc vgstack $&g1 $&g2 1e-3
let idst = unitvec(3) * 1e99
let idst = -i(vdstack)
if length(idst) eq 3
  let stack_ua = idst[1] * 1e6
  let stack_gm_us = (idst[2] - idst[0]) / 2e-3 * 1e6
  echo "stack_ua = $&stack_ua"
  echo "stack_gm_us = $&stack_gm_us"
else
  echo "MISS stack_gm_us: the sweep of the stack copy did not run"
  set hand_bad = 1
end

* the follower copy's subthreshold slope, source 10 mV either side of the trip
let s0 = 1e99
let s0 = @vscopy[dc]
let s1 = s0 - 10e-3
let s2 = s0 + 10e-3
dc vscopy $&s1 $&s2 10e-3
let ifol = unitvec(3) * 1e99
let ifol = i(vscopy)
if length(ifol) eq 3
  let follower_slope_mv = 20 / ln(ifol[0] / ifol[2])
  if abs(follower_slope_mv) lt 1e30
    echo "follower_slope_mv = $&follower_slope_mv"
  else
    echo "MISS follower_slope_mv: the copy's current does not fall as its source rises"
    set hand_bad = 1
  end
else
  echo "MISS follower_slope_mv: the sweep of the follower copy did not run"
  set hand_bad = 1
end

if $hand_bad eq 1
  echo "Error: comparator_hand: a figure was not measured"
  set noaskquit
  quit 1
end
.endc

.end
