clamp_probe: whole ladders of case1_level8_lag.sp with a clamp follower on every comparator node

* tt, 37 C, 3.3 V, no mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.option method=gear reltol=1e-4

.param vdd_v=3.3 vcl_v=2.0

* FIRST INVERTER
* as in case1_level8_lag.sp, trip point N8 = 1.76 V at tt
.subckt inv1 vdd in out pb
XMph h pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMpi out in h vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMni out in s 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMnd s s 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMp2 out2 out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMn2 out2 out 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends

* WHOLE LADDER
* as in case1_level8_lag.sp: one input path, eight levels with level k written as m=k, one
* improved Wilson for all 36 units and eight first inverters. cx and cp are study capacitors
* from x and p to VSS, about 0 here.
.subckt ladder8 vdd ctl x p pb d1 d2 d3 d4 d5 d6 d7 d8 params: lc=10u cx=1e-18 cp=1e-18
iref vdd x 1u
XM4 x x q 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM1 q p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM3 vdd x p 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM2 p p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
cxdec x 0 {cx}
cpdec p 0 {cp}
XMpb pb pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMnb pb p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
gin pd 0 ctl 0 1u
XMpd pd pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMp1 n1 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc1 n1 x s1 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs1 s1 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
xv1 vdd n1 d1 pb inv1
XMp2 n2 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc2 n2 x s2 0 sg13_hv_nmos w=3u l={lc} ng=1 m=2
XMs2 s2 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=2
xv2 vdd n2 d2 pb inv1
XMp3 n3 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc3 n3 x s3 0 sg13_hv_nmos w=3u l={lc} ng=1 m=3
XMs3 s3 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=3
xv3 vdd n3 d3 pb inv1
XMp4 n4 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc4 n4 x s4 0 sg13_hv_nmos w=3u l={lc} ng=1 m=4
XMs4 s4 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=4
xv4 vdd n4 d4 pb inv1
XMp5 n5 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc5 n5 x s5 0 sg13_hv_nmos w=3u l={lc} ng=1 m=5
XMs5 s5 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=5
xv5 vdd n5 d5 pb inv1
XMp6 n6 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc6 n6 x s6 0 sg13_hv_nmos w=3u l={lc} ng=1 m=6
XMs6 s6 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=6
xv6 vdd n6 d6 pb inv1
XMp7 n7 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc7 n7 x s7 0 sg13_hv_nmos w=3u l={lc} ng=1 m=7
XMs7 s7 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=7
xv7 vdd n7 d7 pb inv1
XMp8 n8 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc8 n8 x s8 0 sg13_hv_nmos w=3u l={lc} ng=1 m=8
XMs8 s8 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=8
xv8 vdd n8 d8 pb inv1
.ends

* WHOLE LADDER WITH CLAMPS
* The same ladder with a 1/1 n follower on every node, drain on VDD and gate on the ideal
* line vcl.
.subckt ladder8cl vdd vcl ctl x p pb d1 d2 d3 d4 d5 d6 d7 d8 params: lc=10u cx=1e-18 cp=1e-18
iref vdd x 1u
XM4 x x q 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM1 q p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM3 vdd x p 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM2 p p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
cxdec x 0 {cx}
cpdec p 0 {cp}
XMpb pb pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMnb pb p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
gin pd 0 ctl 0 1u
XMpd pd pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMp1 n1 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc1 n1 x s1 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs1 s1 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
xv1 vdd n1 d1 pb inv1
XMp2 n2 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc2 n2 x s2 0 sg13_hv_nmos w=3u l={lc} ng=1 m=2
XMs2 s2 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=2
xv2 vdd n2 d2 pb inv1
XMp3 n3 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc3 n3 x s3 0 sg13_hv_nmos w=3u l={lc} ng=1 m=3
XMs3 s3 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=3
xv3 vdd n3 d3 pb inv1
XMp4 n4 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc4 n4 x s4 0 sg13_hv_nmos w=3u l={lc} ng=1 m=4
XMs4 s4 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=4
xv4 vdd n4 d4 pb inv1
XMp5 n5 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc5 n5 x s5 0 sg13_hv_nmos w=3u l={lc} ng=1 m=5
XMs5 s5 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=5
xv5 vdd n5 d5 pb inv1
XMp6 n6 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc6 n6 x s6 0 sg13_hv_nmos w=3u l={lc} ng=1 m=6
XMs6 s6 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=6
xv6 vdd n6 d6 pb inv1
XMp7 n7 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc7 n7 x s7 0 sg13_hv_nmos w=3u l={lc} ng=1 m=7
XMs7 s7 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=7
xv7 vdd n7 d7 pb inv1
XMp8 n8 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMc8 n8 x s8 0 sg13_hv_nmos w=3u l={lc} ng=1 m=8
XMs8 s8 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=8
xv8 vdd n8 d8 pb inv1

* clamp followers
XMcl1 vdd vcl n1 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl2 vdd vcl n2 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl3 vdd vcl n3 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl4 vdd vcl n4 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl5 vdd vcl n5 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl6 vdd vcl n6 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl7 vdd vcl n7 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XMcl8 vdd vcl n8 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends

vdd vdd 0 {vdd_v}
vcl vcl 0 {vcl_v}

* RAMP SOURCE
* ctl in V is Iin in uA, 0 for the operating point and then 0.9 uA/us up to 12 uA
vctl ctl 0 dc 0 pwl(0 0 13.3333u 12)

* LADDERS
*   lad_c1       cascode units W=3u L=1u, no clamp
*   lad_c1_cl    cascode units W=3u L=1u, clamped
*   lad_c10_cl   cascode units W=3u L=10u, clamped
xlad_c1 vdd ctl x_lad_c1 p_lad_c1 pb_lad_c1 d1_lad_c1 d2_lad_c1 d3_lad_c1 d4_lad_c1 d5_lad_c1 d6_lad_c1 d7_lad_c1 d8_lad_c1 ladder8 lc=1u
xlad_c1_cl vdd vcl ctl x_lad_c1_cl p_lad_c1_cl pb_lad_c1_cl d1_lad_c1_cl d2_lad_c1_cl d3_lad_c1_cl d4_lad_c1_cl d5_lad_c1_cl d6_lad_c1_cl d7_lad_c1_cl d8_lad_c1_cl ladder8cl lc=1u
xlad_c10_cl vdd vcl ctl x_lad_c10_cl p_lad_c10_cl pb_lad_c10_cl d1_lad_c10_cl d2_lad_c10_cl d3_lad_c10_cl d4_lad_c10_cl d5_lad_c10_cl d6_lad_c10_cl d7_lad_c10_cl d8_lad_c10_cl ladder8cl lc=10u
.control
* "<" and ">" redirect in ngspice, so comparisons are written lt and gt.
set noaskquit
set ladders = ( lad_c1 lad_c1_cl lad_c10_cl )

* NODES AT REST
* every comparator node at Iin = 0
op
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let vn = v(x{$s}.n{$k})
    echo {$s}_level{$k}_vnode_iin0_v = $&vn
  end
end

* DC THRESHOLDS
* Iin 0 .. 9 uA in 5 nA steps, first inverter output falling through VDD/2
dc vctl 0 9 0.005
set dcplot = $curplot
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let tdc{$k}_{$s} = -1
    meas dc tdc{$k}_{$s} when v(d{$k}_{$s})=1.65 fall=1
  end
end

* RAMP
* crossing of every level, with x and p at that instant
tran 5n 13.3u 0 5n
set trplot = $curplot
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let ttr{$k}_{$s} = -1
    let itr{$k}_{$s} = -1
    meas tran ttr{$k}_{$s} when v(d{$k}_{$s})=1.65 fall=1
    let tq = ttr{$k}_{$s}
    if tq gt 0
      meas tran itr{$k}_{$s} find v(ctl) at=$&tq
      meas tran xr{$k}_{$s} find v(x_{$s}) at=$&tq
      meas tran pr{$k}_{$s} find v(p_{$s}) at=$&tq
    end
  end
end

* RESULTS
* 1 LSB is 1 uA. A level counts only if both crossings lie inside the sweep and the ramp. The
* kicks are x and p at the ramp's crossing against their DC values at Iin = 0.
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let ok = 0
    let tdc = {$dcplot}.tdc{$k}_{$s}
    let ttr_ua = {$trplot}.itr{$k}_{$s}
    let lag = ttr_ua - tdc
    let ok = ( tdc gt 0 ) and ( tdc lt 9 ) and ( ttr_ua gt 0 ) and ( ttr_ua lt 12 )
    if ok
      let dx = 1000 * ( {$trplot}.xr{$k}_{$s} - {$dcplot}.v(x_{$s})[0] )
      let dp = 1000 * ( {$trplot}.pr{$k}_{$s} - {$dcplot}.v(p_{$s})[0] )
      echo {$s}_level{$k}_tdc_ua = $&tdc
      echo {$s}_level{$k}_lag_lsb = $&lag
      echo {$s}_level{$k}_x_kick_mv = $&dx
      echo {$s}_level{$k}_p_kick_mv = $&dp
    else
      echo MISS {$s}_level{$k}: no crossing of VDD/2 in the DC sweep or in the ramp below 12 uA - or a result not computed
      set failed
    end
  end
end

if $?failed
  quit 1
end
quit 0
.endc

.end
