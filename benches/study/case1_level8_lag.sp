case1_level8_lag: ramp lag of level 8's comparator node and the cascode channel charge

* tt, 37 C, 3.3 V, no mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.option method=gear reltol=1e-4

.param vdd_v=3.3
.param vx_fix=1.7 vp_fix=0.85 vx1_fix=1.7

* BIAS
* improved Wilson on IREF, idle levels' units, p bias of the inverter
.subckt wilson_bias vdd x p pb params: lc=10u nidle=28 cx=1e-18
iref vdd x 1u
* study capacitor on x, about 0 unless a slice sets cx
cxdec x 0 {cx}
XM4 x x q 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM1 q p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM3 vdd x p 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM2 p p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
* other levels' units, drains held high
XMic idle x di 0 sg13_hv_nmos w=3u l={lc} ng=1 m={nidle}
XMis di p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m={nidle}
vidle idle 0 3.0
* unit p bias: one n unit into a p unit diode
XMpb pb pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMnb pb p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends

* INPUT
* Iin = ctl x 1 uA/V is sunk from a p diode. Its p copy drives the node, not an ideal source, so
* the node sees the copy's drain capacitance and output resistance.
.subckt pcopy vdd ctl node
gin pd 0 ctl 0 1u
XMpd pd pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMpc node pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
.ends

* FIRST INVERTER
* Current-limited, with a plain inverter as its load. The diode-connected unit under the n input
* shifts the trip point up by one Vgs, to N8 = 1.76 V at tt, inside the node's window.
.subckt inv1 vdd in out pb
XMph h pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMpi out in h vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMni out in s 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMnd s s 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMp2 out2 out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMn2 out2 out 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends

* LEVEL-8 SINK
* eight units, each under its own cascode unit
.subckt sink8_casc node x p params: lc=10u
XMc1 node x d1 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs1 d1 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc2 node x d2 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs2 d2 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc3 node x d3 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs3 d3 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc4 node x d4 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs4 d4 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc5 node x d5 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs5 d5 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc6 node x d6 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs6 d6 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc7 node x d7 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs7 d7 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc8 node x d8 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XMs8 d8 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends

* LEVEL-8 SINK WITHOUT CASCODE
.subckt sink8_plain node p
XMs1 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs2 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs3 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs4 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs5 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs6 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs7 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMs8 node p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends


* WHOLE LADDER
* One input path (a p diode and eight p copies on one gate line), eight levels, one improved
* Wilson for all 36 units and eight first inverters. Level k is written with m=k, which is the
* same circuit as k separate pairs because the units are equal and carry no mismatch. cx and cp
* are study capacitors from x and p to VSS, about 0 unless set. 1 uF holds a line at its DC value
* through the ramp, like an ideal source.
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

* WHOLE LADDER WITHOUT CASCODES
* The Wilson still makes p, and x loads nothing.
.subckt ladder8_plain vdd ctl x p pb d1 d2 d3 d4 d5 d6 d7 d8 params: cp=1e-18
iref vdd x 1u
XM4 x x q 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM1 q p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM3 vdd x p 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM2 p p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
cpdec p 0 {cp}
XMpb pb pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMnb pb p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
gin pd 0 ctl 0 1u
XMpd pd pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMp1 n1 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs1 n1 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
xv1 vdd n1 d1 pb inv1
XMp2 n2 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs2 n2 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=2
xv2 vdd n2 d2 pb inv1
XMp3 n3 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs3 n3 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=3
xv3 vdd n3 d3 pb inv1
XMp4 n4 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs4 n4 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=4
xv4 vdd n4 d4 pb inv1
XMp5 n5 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs5 n5 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=5
xv5 vdd n5 d5 pb inv1
XMp6 n6 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs6 n6 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=6
xv6 vdd n6 d6 pb inv1
XMp7 n7 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs7 n7 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=7
xv7 vdd n7 d7 pb inv1
XMp8 n8 pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMs8 n8 p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=8
xv8 vdd n8 d8 pb inv1
.ends

vdd vdd 0 {vdd_v}
* RAMP SOURCE
* ctl in V is Iin in uA, 0 for the operating point and then 0.9 uA/us up to 12 uA. The
* converter's sawtooth stops at 9 uA. The ramp goes on so that a lag past 1 LSB can still be
* measured, which on the sawtooth is a missing code 8. The ramp starts at rest at 0, so the
* sawtooth's reset and its after-effects on the bias lines are not modelled.
vctl ctl 0 dc 0 pwl(0 0 13.3333u 12)

* LEVEL-8 SLICES
* Each slice has its own copy of every part, so no slice disturbs another.

* l8_c10: cascode units W=3u L=10u, Wilson bias
xb_l8_c10 vdd x_l8_c10 p_l8_c10 pb_l8_c10 wilson_bias lc=10u nidle=28
xi_l8_c10 vdd ctl nk_l8_c10 pcopy
xs_l8_c10 nk_l8_c10 x_l8_c10 p_l8_c10 sink8_casc lc=10u
xv_l8_c10 vdd nk_l8_c10 dk_l8_c10 pb_l8_c10 inv1

* l8_c1: short-L cascode units, Wilson top devices of the same size
xb_l8_c1 vdd x_l8_c1 p_l8_c1 pb_l8_c1 wilson_bias lc=1u nidle=28
xi_l8_c1 vdd ctl nk_l8_c1 pcopy
xs_l8_c1 nk_l8_c1 x_l8_c1 p_l8_c1 sink8_casc lc=1u
xv_l8_c1 vdd nk_l8_c1 dk_l8_c1 pb_l8_c1 inv1

* l8_none: no cascode
xb_l8_none vdd x_l8_none p_l8_none pb_l8_none wilson_bias lc=10u nidle=28
xi_l8_none vdd ctl nk_l8_none pcopy
xs_l8_none nk_l8_none p_l8_none sink8_plain
xv_l8_none vdd nk_l8_none dk_l8_none pb_l8_none inv1

* l8_c10fix: cascode L=10u, x and p from ideal sources set to l8_c10's DC values by the script
xb_l8_c10fix vdd x_l8_c10fix p_l8_c10fix pb_l8_c10fix wilson_bias lc=10u nidle=28
vxf xf_l8_c10fix 0 {vx_fix}
vpf pf_l8_c10fix 0 {vp_fix}
xi_l8_c10fix vdd ctl nk_l8_c10fix pcopy
xs_l8_c10fix nk_l8_c10fix xf_l8_c10fix pf_l8_c10fix sink8_casc lc=10u
xv_l8_c10fix vdd nk_l8_c10fix dk_l8_c10fix pb_l8_c10fix inv1

* l8_c1fix: short-L cascode, x and p from ideal sources set to l8_c1's DC values
xb_l8_c1fix vdd x_l8_c1fix p_l8_c1fix pb_l8_c1fix wilson_bias lc=1u nidle=28
vxf1 xf_l8_c1fix 0 {vx1_fix}
vpf1 pf_l8_c1fix 0 {vp_fix}
xi_l8_c1fix vdd ctl nk_l8_c1fix pcopy
xs_l8_c1fix nk_l8_c1fix xf_l8_c1fix pf_l8_c1fix sink8_casc lc=1u
xv_l8_c1fix vdd nk_l8_c1fix dk_l8_c1fix pb_l8_c1fix inv1

* l8_nonefix: no cascode, p from an ideal source
xb_l8_nonefix vdd x_l8_nonefix p_l8_nonefix pb_l8_nonefix wilson_bias lc=10u nidle=28
vpf2 pf_l8_nonefix 0 {vp_fix}
xi_l8_nonefix vdd ctl nk_l8_nonefix pcopy
xs_l8_nonefix nk_l8_nonefix pf_l8_nonefix sink8_plain
xv_l8_nonefix vdd nk_l8_nonefix dk_l8_nonefix pb_l8_nonefix inv1

* l8_c1_cx5p: short-L cascode, Wilson bias with 5 pF from x to VSS (a stiffer cascode gate line)
xb_l8_c1_cx5p vdd x_l8_c1_cx5p p_l8_c1_cx5p pb_l8_c1_cx5p wilson_bias lc=1u nidle=28 cx=5p
xi_l8_c1_cx5p vdd ctl nk_l8_c1_cx5p pcopy
xs_l8_c1_cx5p nk_l8_c1_cx5p x_l8_c1_cx5p p_l8_c1_cx5p sink8_casc lc=1u
xv_l8_c1_cx5p vdd nk_l8_c1_cx5p dk_l8_c1_cx5p pb_l8_c1_cx5p inv1

* l8_c10_cx5p: cascode L=10u, Wilson bias with 5 pF from x to VSS
xb_l8_c10_cx5p vdd x_l8_c10_cx5p p_l8_c10_cx5p pb_l8_c10_cx5p wilson_bias lc=10u nidle=28 cx=5p
xi_l8_c10_cx5p vdd ctl nk_l8_c10_cx5p pcopy
xs_l8_c10_cx5p nk_l8_c10_cx5p x_l8_c10_cx5p p_l8_c10_cx5p sink8_casc lc=10u
xv_l8_c10_cx5p vdd nk_l8_c10_cx5p dk_l8_c10_cx5p pb_l8_c10_cx5p inv1

* l8_c1_xfix: short-L cascode, x from an ideal source at l8_c1's DC value, p from the Wilson
xb_l8_c1_xfix vdd x_l8_c1_xfix p_l8_c1_xfix pb_l8_c1_xfix wilson_bias lc=1u nidle=28
vxf3 xf_l8_c1_xfix 0 {vx1_fix}
xi_l8_c1_xfix vdd ctl nk_l8_c1_xfix pcopy
xs_l8_c1_xfix nk_l8_c1_xfix xf_l8_c1_xfix p_l8_c1_xfix sink8_casc lc=1u
xv_l8_c1_xfix vdd nk_l8_c1_xfix dk_l8_c1_xfix pb_l8_c1_xfix inv1

* l8_c1_pfix: short-L cascode, x from the Wilson, p from an ideal source
xb_l8_c1_pfix vdd x_l8_c1_pfix p_l8_c1_pfix pb_l8_c1_pfix wilson_bias lc=1u nidle=28
vpf3 pf_l8_c1_pfix 0 {vp_fix}
xi_l8_c1_pfix vdd ctl nk_l8_c1_pfix pcopy
xs_l8_c1_pfix nk_l8_c1_pfix x_l8_c1_pfix pf_l8_c1_pfix sink8_casc lc=1u
xv_l8_c1_pfix vdd nk_l8_c1_pfix dk_l8_c1_pfix pb_l8_c1_pfix inv1


* WHOLE LADDERS
* lad_c10 does not trip level 8 below 12 uA, so the deck ends with MISS lad_c10_level8, result =
* fail and exit status 1.
*   lad_c10        cascode units W=3u L=10u, Wilson bias
*   lad_c1         cascode units W=3u L=1u, Wilson bias
*   lad_none       no cascode, p from the Wilson
*   lad_c10_held   cascode units W=3u L=10u, x and p held (1 uF each)
*   lad_c1_held    cascode units W=3u L=1u, x and p held (1 uF each)
*   lad_c1_dec20p  cascode units W=3u L=1u, 20 pF from x and from p to VSS
*   lad_c1_xheld   cascode units W=3u L=1u, x held (1 uF), p from the Wilson
xlad_c10 vdd ctl x_lad_c10 p_lad_c10 pb_lad_c10 d1_lad_c10 d2_lad_c10 d3_lad_c10 d4_lad_c10 d5_lad_c10 d6_lad_c10 d7_lad_c10 d8_lad_c10 ladder8 lc=10u
xlad_c1 vdd ctl x_lad_c1 p_lad_c1 pb_lad_c1 d1_lad_c1 d2_lad_c1 d3_lad_c1 d4_lad_c1 d5_lad_c1 d6_lad_c1 d7_lad_c1 d8_lad_c1 ladder8 lc=1u
xlad_none vdd ctl x_lad_none p_lad_none pb_lad_none d1_lad_none d2_lad_none d3_lad_none d4_lad_none d5_lad_none d6_lad_none d7_lad_none d8_lad_none ladder8_plain 
xlad_c10_held vdd ctl x_lad_c10_held p_lad_c10_held pb_lad_c10_held d1_lad_c10_held d2_lad_c10_held d3_lad_c10_held d4_lad_c10_held d5_lad_c10_held d6_lad_c10_held d7_lad_c10_held d8_lad_c10_held ladder8 lc=10u cx=1u cp=1u
xlad_c1_held vdd ctl x_lad_c1_held p_lad_c1_held pb_lad_c1_held d1_lad_c1_held d2_lad_c1_held d3_lad_c1_held d4_lad_c1_held d5_lad_c1_held d6_lad_c1_held d7_lad_c1_held d8_lad_c1_held ladder8 lc=1u cx=1u cp=1u
xlad_c1_dec20p vdd ctl x_lad_c1_dec20p p_lad_c1_dec20p pb_lad_c1_dec20p d1_lad_c1_dec20p d2_lad_c1_dec20p d3_lad_c1_dec20p d4_lad_c1_dec20p d5_lad_c1_dec20p d6_lad_c1_dec20p d7_lad_c1_dec20p d8_lad_c1_dec20p ladder8 lc=1u cx=20p cp=20p
xlad_c1_xheld vdd ctl x_lad_c1_xheld p_lad_c1_xheld pb_lad_c1_xheld d1_lad_c1_xheld d2_lad_c1_xheld d3_lad_c1_xheld d4_lad_c1_xheld d5_lad_c1_xheld d6_lad_c1_xheld d7_lad_c1_xheld d8_lad_c1_xheld ladder8 lc=1u cx=1u

.control
* "<" and ">" redirect in ngspice, so comparisons are written lt and gt.
set noaskquit
set ladders = ( lad_c10 lad_c1 lad_none lad_c10_held lad_c1_held lad_c1_dec20p lad_c1_xheld )
set slices = ( l8_c10 l8_c1 l8_none l8_c10fix l8_c1fix l8_nonefix l8_c10_cx5p l8_c1_cx5p l8_c1_xfix l8_c1_pfix )

* FIXED BIAS LINES
* the Wilson's own DC values of l8_c10 and l8_c1 at Iin = 0
op
let vx0 = v(x_l8_c10)
let vp0 = v(p_l8_c10)
let vx1 = v(x_l8_c1)
alterparam vx_fix = $&vx0
alterparam vp_fix = $&vp0
alterparam vx1_fix = $&vx1
reset
op
foreach s $slices
  let vxs = v(x_{$s})
  let vps = v(p_{$s})
  echo {$s}_vx = $&vxs
  echo {$s}_vp = $&vps
end
let vxf = v(xf_l8_c10fix)
let vpf = v(pf_l8_c10fix)
let vxf1 = v(xf_l8_c1fix)
echo l8_c10fix_vx_fixed = $&vxf
echo l8_c10fix_vp_fixed = $&vpf
echo l8_c1fix_vx_fixed = $&vxf1

* DC THRESHOLDS
* Iin 0 .. 9 uA in 5 nA steps, first inverter output falling through VDD/2
dc vctl 0 9 0.005
set dcplot = $curplot
foreach s $slices
  let tdc_{$s} = -1
  meas dc tdc_{$s} when v(dk_{$s})=1.65 fall=1
end
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let tdc{$k}_{$s} = -1
    meas dc tdc{$k}_{$s} when v(d{$k}_{$s})=1.65 fall=1
  end
end

* RAMP
* The time step is at most 5 ns, 4.5 nA of ramp. A run at 2 ns gave the same lags to 1e-4 LSB,
* and one at 0.5 ns and reltol 1e-5 to 1e-3 LSB.
tran 5n 13.3u 0 5n
set trplot = $curplot
foreach s $slices
  let ttr_{$s} = -1
  let itr_{$s} = -1
  meas tran ttr_{$s} when v(dk_{$s})=1.65 fall=1
  let tq = ttr_{$s}
  if tq gt 0
    meas tran itr_{$s} find v(ctl) at=$&tq
  end
end
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let ttr{$k}_{$s} = -1
    let itr{$k}_{$s} = -1
    meas tran ttr{$k}_{$s} when v(d{$k}_{$s})=1.65 fall=1
    let tq = ttr{$k}_{$s}
    if tq gt 0
      meas tran itr{$k}_{$s} find v(ctl) at=$&tq
    end
  end
end

* bias lines of the Wilson slices at their ramp crossing, against their DC values (the kick)
foreach s l8_c10 l8_c1 l8_none l8_c10_cx5p l8_c1_cx5p
  let tq = {$trplot}.ttr_{$s}
  if tq gt 0
    meas tran xr_{$s} find v(x_{$s}) at=$&tq
    meas tran pr_{$s} find v(p_{$s}) at=$&tq
  end
end

* RESULTS IN LSB
* 1 LSB is 1 uA, and ctl in V reads as Iin in uA at the ramp's crossing. A slice counts only if
* both crossings lie inside the sweep and the ramp. Any other outcome, an error in these lines
* included, leaves ok = 0, prints a MISS and sets failed.
foreach s $slices
  let ok = 0
  let tdc = {$dcplot}.tdc_{$s}
  let ttr_ua = {$trplot}.itr_{$s}
  let lag = ttr_ua - tdc
  let ok = ( tdc gt 0 ) and ( tdc lt 9 ) and ( ttr_ua gt 0 ) and ( ttr_ua lt 12 )
  if ok
    echo {$s}_tdc_ua = $&tdc
    echo {$s}_ttran_ua = $&ttr_ua
    echo {$s}_lag_lsb = $&lag
    set tdc_{$s} = "$&tdc"
  else
    echo MISS {$s}: no crossing of VDD/2 in the DC sweep or in the ramp below 12 uA - or a result not computed
    set failed
  end
end
* the whole ladders: DC and ramp crossing of every level
foreach s $ladders
  foreach k 1 2 3 4 5 6 7 8
    let ok = 0
    let tdc = {$dcplot}.tdc{$k}_{$s}
    let ttr_ua = {$trplot}.itr{$k}_{$s}
    let lag = ttr_ua - tdc
    let ok = ( tdc gt 0 ) and ( tdc lt 9 ) and ( ttr_ua gt 0 ) and ( ttr_ua lt 12 )
    if ok
      echo {$s}_level{$k}_tdc_ua = $&tdc
      echo {$s}_level{$k}_ttran_ua = $&ttr_ua
      echo {$s}_level{$k}_lag_lsb = $&lag
    else
      echo MISS {$s}_level{$k}: no crossing of VDD/2 in the DC sweep or in the ramp below 12 uA - or a result not computed
      set failed
    end
  end
end
foreach s l8_c10 l8_c1 l8_none l8_c10_cx5p l8_c1_cx5p
  let ok = 0
  let dx = 1000 * ( {$trplot}.xr_{$s} - {$dcplot}.v(x_{$s})[0] )
  let dp = 1000 * ( {$trplot}.pr_{$s} - {$dcplot}.v(p_{$s})[0] )
  let ok = ( dx gt -1e6 ) and ( dp gt -1e6 )
  if ok
    echo {$s}_x_kick_mv = $&dx
    echo {$s}_p_kick_mv = $&dp
  else
    echo MISS {$s}_kick: the bias lines at the ramp crossing were not found
    set failed
  end
end

* HAND CALCULATION
* Inputs to lag = sqrt(2 s Q) with Q = C dV + k Qch, from the ideal-bias slices at Iin = T_dc -
* 100 nA (node low, cascodes in triode) and at T_dc (node at the trip point). The node's fixed
* capacitance counts the p copy's drain junction and overlap, the cascodes' drain junctions and
* overlaps and the inverter's input gates. A source node counts the sink's drain junction and
* overlap and the cascode's source junction.
if $?tdc_l8_c10fix
  set ptdc = ( $tdc_l8_c10fix )
  foreach s l8_c10fix
    foreach off 100 0
      let ip = $ptdc - $off / 1000
      alter vctl dc = $&ip
      op
      let vn = v(nk_{$s})
      let vd = v(xs_{$s}.d1)
      let vgt = @n.xs_{$s}.xmc1.nsg13_hv_nmos[vgt]
      let cgg = @n.xs_{$s}.xmc1.nsg13_hv_nmos[cgg]
      let cox = @n.xs_{$s}.xmc1.nsg13_hv_nmos[lp_cox]
      let cnode = @n.xi_{$s}.xmpc.nsg13_hv_pmos[cjd] + @n.xi_{$s}.xmpc.nsg13_hv_pmos[cgdol] + 8 * ( @n.xs_{$s}.xmc1.nsg13_hv_nmos[cjd] + @n.xs_{$s}.xmc1.nsg13_hv_nmos[cgdol] ) + @n.xv_{$s}.xmni.nsg13_hv_nmos[cgg] + @n.xv_{$s}.xmpi.nsg13_hv_pmos[cgg]
      let csrc = @n.xs_{$s}.xms1.nsg13_hv_nmos[cjd] + @n.xs_{$s}.xms1.nsg13_hv_nmos[cgdol] + @n.xs_{$s}.xmc1.nsg13_hv_nmos[cjs]
      echo {$s}_op_minus{$off}na_vnode = $&vn
      echo {$s}_op_minus{$off}na_vsource = $&vd
      echo {$s}_op_minus{$off}na_casc_vgt = $&vgt
      echo {$s}_op_minus{$off}na_casc_cgg = $&cgg
      echo {$s}_op_minus{$off}na_casc_lp_cox = $&cox
      echo {$s}_op_minus{$off}na_cnode_fixed = $&cnode
      echo {$s}_op_minus{$off}na_csource_fixed = $&csrc
    end
  end
end
if $?tdc_l8_c1fix
  set ptdc = ( $tdc_l8_c1fix )
  foreach s l8_c1fix
    foreach off 100 0
      let ip = $ptdc - $off / 1000
      alter vctl dc = $&ip
      op
      let vn = v(nk_{$s})
      let vd = v(xs_{$s}.d1)
      let vgt = @n.xs_{$s}.xmc1.nsg13_hv_nmos[vgt]
      let cgg = @n.xs_{$s}.xmc1.nsg13_hv_nmos[cgg]
      let cox = @n.xs_{$s}.xmc1.nsg13_hv_nmos[lp_cox]
      let cnode = @n.xi_{$s}.xmpc.nsg13_hv_pmos[cjd] + @n.xi_{$s}.xmpc.nsg13_hv_pmos[cgdol] + 8 * ( @n.xs_{$s}.xmc1.nsg13_hv_nmos[cjd] + @n.xs_{$s}.xmc1.nsg13_hv_nmos[cgdol] ) + @n.xv_{$s}.xmni.nsg13_hv_nmos[cgg] + @n.xv_{$s}.xmpi.nsg13_hv_pmos[cgg]
      let csrc = @n.xs_{$s}.xms1.nsg13_hv_nmos[cjd] + @n.xs_{$s}.xms1.nsg13_hv_nmos[cgdol] + @n.xs_{$s}.xmc1.nsg13_hv_nmos[cjs]
      echo {$s}_op_minus{$off}na_vnode = $&vn
      echo {$s}_op_minus{$off}na_vsource = $&vd
      echo {$s}_op_minus{$off}na_casc_vgt = $&vgt
      echo {$s}_op_minus{$off}na_casc_cgg = $&cgg
      echo {$s}_op_minus{$off}na_casc_lp_cox = $&cox
      echo {$s}_op_minus{$off}na_cnode_fixed = $&cnode
      echo {$s}_op_minus{$off}na_csource_fixed = $&csrc
    end
  end
end

if $?failed
  echo result = fail
  quit 1
end
echo result = pass
quit 0
.endc
.end
