* case1_level8_lag -- issue 4, case 1: ramp lag of comparator node N8 and the cascode channel charge
*
* What it measures: the lag, in LSB (1 LSB = 1 uA), of the first inverter's output crossing VDD/2
* on a rising input ramp of 0.9 uA/us (the 100 kHz sawtooth's slope) behind the same crossing in a
* DC sweep of the same netlist, at level 8 of the plan's converter (architecture section 1), for
* several cascode and bias choices side by side. The limit it serves: saw.tran_dc_max_lsb <= 0.5
* LSB (tran_vs_dc), of which the plan's speed budget (section 4.5) gives 0.4 LSB to the node and the
* input gate line. On the plan's sawtooth (0 -> 9 uA) a level-8 lag past 1 LSB is also a missing
* code 8 (missing_codes).
* It is a study deck, not a signoff bench: plain SPICE, schematic level, tt, 37 C, 3.3 V, no
* mismatch, no layout wiring, one ngspice thread. Run from the project's root:
*   SPICE_USERINIT_DIR=<folder with .spiceinit> ngspice -b benches/study/case1_level8_lag.sp
* (.spiceinit: "set num_threads=1" and "osdi <kit>/libs.tech/ngspice/osdi/psp103.osdi"; the deck
* reads the kit's models through $PDK_ROOT). About 8 CPU-minutes (one thread). It writes no files.
* It prints "name = value" lines. A slice whose DC or ramp crossing is not found (or whose result
* could not be computed) prints "MISS name: reason", the deck prints "result = fail" and exits
* with status 1: an undecided result is never a pass.
*
* One slice (each slice has its own copy of every part, so no slice disturbs another; all slices
* are driven by one control voltage ctl, Iin = ctl * 1 uA/V):
*   input     an ideal current sink of Iin on a p diode (W=20u L=2u, sized for 9 uA: Vsg 0.94 V
*             at 9 uA, ss, 3.0 V, from a one-device operating point), whose p copy (same size)
*             feeds the node: a p device pair, not an ideal source into the node, so the node
*             sees the copy's drain capacitance and output resistance. The pair is basic (the
*             plan's wilson style has a wide-swing cascode input path); in a slice it has one
*             copy, in the whole ladders eight copies on one gate line, which adds section 4.5's
*             gate line term s*C_g/gm.
*   sink      k n units W=3u L=10u, each under its own n cascode unit (W=3u, L = lc), sink gates on
*             the bias line p, cascode gates on the bias line x; or no cascode at all.
*   bias      improved Wilson (thesis Figure 3.12) on IREF = 1 uA (ideal): m4 (cascode size,
*             diode-connected, drain x) over m1 (unit, gate p); m3 (cascode size, gate x) over m2
*             (unit, diode-connected, p). x ~ 2 Vgs is the diode stack that biases every ladder
*             cascode, p is the gate line of every ladder sink. The other levels' units load x
*             and p as in the full ladder: 28 cascode + sink pairs with their drains held at
*             3.0 V (at level 8's threshold every lower level's node is high; their own
*             switching, earlier in the ramp, is left out here and is in the whole ladders).
*             One n unit on p into a p unit diode gives pb, the inverter's limiter bias. Some
*             slices take x and/or p from ideal sources at the Wilson's own DC values instead
*             (no bias-line kick), or hang a study capacitor on x.
*   inverter  the first inverter, current-limited: p input (W=1u L=0.5u) under a p limiter (W=3u
*             L=10u, gate pb, 1 uA); n input (W=1u L=0.5u) over a diode-connected n unit (W=3u
*             L=10u), a level shift of one Vgs, so that it trips at N8 = 1.76 V (tt), inside the
*             node's window (the cascodes are saturated from N8 = 1.04 V); a plain inverter
*             (W=1u L=0.5u) as its load.
*
* Slices (name: what it is):
*   l8_c10      level 8, cascode units W=3u L=10u (the plan's one size), Wilson bias -- the case
*   l8_c1       level 8, cascode units W=3u L=1u (a short-L cascode size), Wilson bias
*   l8_none     level 8, no cascode: the 8 sinks' drains on the node, gates on the Wilson's p
*   l8_c10fix   level 8, cascode units W=3u L=10u, x and p from ideal sources
*   l8_c1fix    level 8, cascode units W=3u L=1u, x and p from ideal sources
*   l8_nonefix  level 8, no cascode, p from an ideal source
*   l8_c10_cx5p level 8, cascode W=3u L=10u, Wilson bias with 5 pF from x to VSS (study capacitor)
*   l8_c1_cx5p  level 8, cascode W=3u L=1u, Wilson bias with 5 pF from x to VSS (study capacitor)
*   l8_c1_xfix  level 8, cascode W=3u L=1u, x ideal, p from the Wilson (x kept off the Wilson loop)
*   l8_c1_pfix  level 8, cascode W=3u L=1u, x from the Wilson, p ideal
* Whole ladders (all eight levels, 36 units, one Wilson, one input gate line; see ladder8):
*   lad_c10        cascode units W=3u L=10u (the plan), Wilson bias
*   lad_c1         cascode units W=3u L=1u, Wilson bias
*   lad_none       no cascode, p from the Wilson
*   lad_c10_held   cascode units W=3u L=10u, x and p held by 1 uF each (as ideal sources)
*   lad_c1_held    cascode units W=3u L=1u, x and p held by 1 uF each
*   lad_c1_dec20p  cascode units W=3u L=1u, 20 pF from x and from p to VSS
*   lad_c1_xheld   cascode units W=3u L=1u, x held by 1 uF, p from the Wilson
* With the plan's sizes (lad_c10) level 8 does not trip below 12 uA: the deck prints
* "MISS lad_c10_level8" and "result = fail" (exit status 1). That miss is the case itself.
*
* Printed: S_vx, S_vp (bias lines at Iin = 0); S_tdc_ua (DC threshold), S_ttran_ua (Iin at the
* ramp's crossing), S_lag_lsb (their difference), and for each ladder S_levelK_tdc_ua,
* S_levelK_ttran_ua, S_levelK_lag_lsb for K = 1..8; S_x_kick_mv, S_p_kick_mv for the Wilson slices
* (x and p at the ramp's crossing minus their DC values); for the hand calculation, the ideal-bias
* slices at Iin = T_dc - 100 nA and at T_dc: node and source voltage, the cascode's vgt, cgg and
* Cox*W*L (lp_cox), the fixed capacitance at the node and at one source node.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.option method=gear reltol=1e-4

.param vdd_v=3.3
.param vx_fix=1.7 vp_fix=0.85 vx1_fix=1.7

* ---- bias: improved Wilson on IREF, the idle levels' gates, the unit p bias for the inverter
.subckt wilson_bias vdd x p pb params: lc=10u nidle=28 cx=1e-18
iref vdd x 1u
* a study-only capacitor from x to VSS (cx; about 0 unless a slice sets it)
cxdec x 0 {cx}
XM4 x x q 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM1 q p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM3 vdd x p 0 sg13_hv_nmos w=3u l={lc} ng=1 m=1
XM2 p p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
* the other levels' units, held at their DC state (drains high)
XMic idle x di 0 sg13_hv_nmos w=3u l={lc} ng=1 m={nidle}
XMis di p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m={nidle}
vidle idle 0 3.0
* unit p bias: one n unit into a p unit diode
XMpb pb pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMnb pb p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends

* ---- input: Iin = ctl * 1 uA/V sunk from a p diode; its p copy drives the node
.subckt pcopy vdd ctl node
gin pd 0 ctl 0 1u
XMpd pd pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
XMpc node pd vdd vdd sg13_hv_pmos w=20u l=2u ng=1 m=1
.ends

* ---- first inverter, current-limited, with a plain inverter as its load
.subckt inv1 vdd in out pb
XMph h pb vdd vdd sg13_hv_pmos w=3u l=10u ng=1 m=1
XMpi out in h vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMni out in s 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMnd s s 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMp2 out2 out vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMn2 out2 out 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends

* ---- level-8 sink: eight units, each under its own cascode unit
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

* ---- level-8 sink without cascode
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


* ---- the whole ladder: one input path (p diode + eight p copies on one gate line, W=20u L=2u),
* eight levels (level k: k sink units, each under its own cascode unit, written with m=k, which is
* the same circuit as k separate pairs since the units are equal and carry no mismatch), one
* improved Wilson bias for all 36 units (no idle load: every unit is there), eight first
* inverters; cx and cp are study capacitors from x and p to VSS (about 0 unless set; 1 uF holds a
* line at its DC value through the ramp, like an ideal source)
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

* ---- the whole ladder without cascodes (the Wilson still makes p; x then loads nothing)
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
* ctl in volts = Iin in uA: 0 for the operating point, then 0.9 uA/us on to 12 uA. The plan's
* sawtooth stops at 9 uA; the ramp goes on here so that a lag past 1 LSB can be measured (on the
* plan's sawtooth such a lag at level 8 is a missing code 8). The plan's sawtooth starts from an
* operating point at 9 uA and a fast reset; here the ramp starts at rest at 0 (the reset's
* after-effects on the bias lines are not modelled).
vctl ctl 0 dc 0 pwl(0 0 13.3333u 12)

* l8_c10: the case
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


* the whole ladders:
*   lad_c10        cascode units W=3u L=10u (the plan), Wilson bias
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
* (control-language note: "<" and ">" redirect in ngspice, so comparisons are written lt, gt)
set noaskquit
set ladders = ( lad_c10 lad_c1 lad_none lad_c10_held lad_c1_held lad_c1_dec20p lad_c1_xheld )
set slices = ( l8_c10 l8_c1 l8_none l8_c10fix l8_c1fix l8_nonefix l8_c10_cx5p l8_c1_cx5p l8_c1_xfix l8_c1_pfix )

* ---- 1. fixed bias lines for l8_c10fix = the Wilson's own DC values of l8_c10 at Iin = 0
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

* ---- 2. DC thresholds: Iin 0 -> 9 uA in 5 nA steps, first inverter output falling through VDD/2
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

* ---- 3. ramp: 0.9 uA/us from the operating point at Iin = 0 (time step at most 5 ns = 4.5 nA of
* ramp; a run at 2 ns gave the same lags to 1e-4 LSB, one at 0.5 ns and reltol 1e-5 to 1e-3 LSB)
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

* ---- 4. results in LSB (1 LSB = 1 uA; ctl in V = Iin in uA, read at the ramp's crossing)
* a slice counts only if both crossings were found inside the sweep and the ramp; every other
* outcome, an error in these lines included, leaves ok = 0, prints a MISS and sets "failed"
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

* ---- 5. for the hand calculation (section 4.5's sqrt(2 s Q), Q = C dV + k Qch): the ideal-bias
* slices at two DC points, Iin = T_dc - 100 nA (node low, cascodes in triode) and Iin = T_dc
* (node at the trip point): node and source voltages, the cascode's vgt, the capacitances at N8
* (p copy drain junction and overlap, cascode drain junction and overlap, inverter input gates)
* and at one source node (sink drain junction and overlap, cascode source junction)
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
