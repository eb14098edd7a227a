* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's first analysis as a netlist line and the run fails.
.control
set noaskquit

* LEVEL AND RUNS
* Level hand_level of a cascode-style deck, after ladder_dc.ctl and ladder_ramp.ctl.
let hk = 1e99
let hk = hand_level
if hk ge 1 and hk le 8 and $?lad_tdc and $?lad_trplot
else
  echo "MISS hand: hand_level 1 .. 8, ladder_dc.ctl and ladder_ramp.ctl are needed"
  quit 1
end
set hk = "$&hk"
let hk_keep = 1e99
let hk_keep = keep_alive
if hk_keep eq 0 or hk_keep eq 1
else
  echo "MISS hand: the deck's keep_alive must be 0 or 1: missing or garbled"
  quit 1
end
set hk_keep = "$&hk_keep"
set hcap = $lad_tdc[$hk]

* NODE AT THE THRESHOLD
* Device capacitances on node n<k> at Iin = Tk, where the node sits at the trip: the k cascode
* drains (junction and overlap), the four p cascode drains, the follower's source, the first
* inverter's three gates and the keep-alive stack's top drain where the deck has one. The
* comparator's devices carry the names of its xschem netlist in build/views (x1.xm3 the
* follower, x1.xm6 the p input, x1.xm1 and x1.xm2 the n stack). The wires are the deck's own
* capacitors Cln<k> and Ccmp<k>.
alter vctl dc = $hcap
op
let hc_casc = 0
foreach j 1 2 3 4 5 6 7 8
  if $j le $hk
    let hc_casc = hc_casc + @n.xmc{$hk}_{$j}.nsg13_hv_nmos[cjd] + @n.xmc{$hk}_{$j}.nsg13_hv_nmos[cgdol]
  end
end
let hc_pcasc = 0
foreach j 1 2 3 4
  let hc_pcasc = hc_pcasc + @n.xmp{$hk}c_{$j}.nsg13_hv_pmos[cjd] + @n.xmp{$hk}c_{$j}.nsg13_hv_pmos[cgdol]
end
let hc_fol = @n.xcmp{$hk}.x1.xm3.nsg13_hv_nmos[cjs] + @n.xcmp{$hk}.x1.xm3.nsg13_hv_nmos[cgsol] + @n.xcmp{$hk}.x1.xm3.nsg13_hv_nmos[css]
let hc_inv = @n.xcmp{$hk}.x1.xm6.nsg13_hv_pmos[cgg] + @n.xcmp{$hk}.x1.xm1.nsg13_hv_nmos[cgg] + @n.xcmp{$hk}.x1.xm2.nsg13_hv_nmos[cgg]
let hc_keep = 0
if $hk_keep eq 1
  let hc_keep = @n.xmkk{$hk}_1.nsg13_hv_nmos[cjd] + @n.xmkk{$hk}_1.nsg13_hv_nmos[cgdol]
end
let hc_wire = @cln{$hk}[capacitance] + @ccmp{$hk}[capacitance]
let hv_trip = v(n{$hk})
foreach v hc_casc hc_pcasc hc_fol hc_inv hc_keep hc_wire
  let {$v}_ff = {$v} * 1e15
end
echo "hand_level = $hk"
echo "hand_tdc_ua = $hcap"
echo "hand_cnode_casc_ff = $&hc_casc_ff"
echo "hand_cnode_pcasc_ff = $&hc_pcasc_ff"
echo "hand_cnode_follower_ff = $&hc_fol_ff"
echo "hand_cnode_inverter_ff = $&hc_inv_ff"
echo "hand_cnode_keep_ff = $&hc_keep_ff"
echo "hand_cnode_wire_ff = $&hc_wire_ff"
echo "hand_vnode_dc_at_tdc_v = $&hv_trip"
set hvtrip = "$&hv_trip"

* GATE LINE
* the p diode's gm and every gate on the input gate line pd at Iin = Tk
let hg_gm = 0
let hg_c = 0
foreach j 1 2 3 4
  let hg_gm = hg_gm + @n.xmp0_{$j}.nsg13_hv_pmos[gm]
end
foreach i 0 1 2 3 4 5 6 7 8
  foreach j 1 2 3 4
    let hg_c = hg_c + @n.xmp{$i}_{$j}.nsg13_hv_pmos[cgg]
  end
end
let hg_gm_us = hg_gm * 1e6
let hg_c_ff = hg_c * 1e15
echo "hand_gate_gm_us = $&hg_gm_us"
echo "hand_gate_cgg_ff = $&hg_c_ff"

* UNIT GAIN
* gm/Id of one of the level's units, which turns a kick on p into a change of the sink's current
let hu = @n.xmu{$hk}_1.nsg13_hv_nmos[gm] / @n.xmu{$hk}_1.nsg13_hv_nmos[ids]
echo "hand_unit_gm_over_id = $&hu"

* NODE ON THE RAMP
* where the node stands when the ramp passes Tk and when Dk crosses VDD/2, and when the node
* passes its DC value at Tk
setplot $lad_trplot
let ht0 = -1
meas tran ht0 when v(ctl)=$hcap cross=1
let hv0 = -1
meas tran hv0 find v(n{$hk}) at=$&ht0
let ht1 = -1
meas tran ht1 when v(d{$hk})=$lad_half rise=1
let hv1 = -1
meas tran hv1 find v(n{$hk}) at=$&ht1
let hvt = -1
meas tran hvt when v(n{$hk})=$hvtrip rise=1
echo "hand_vnode_ramp_at_tdc_v = $&hv0"
echo "hand_vnode_ramp_at_cross_v = $&hv1"
echo "hand_t_tdc_us = $&ht0"
echo "hand_t_node_trip_us = $&hvt"
echo "hand_t_cross_us = $&ht1"
.endc
