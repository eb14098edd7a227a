mirror_window -- output window of out1 of mirror_n_cascode and mirror_p_cascode
* What it measures: the voltage window over which out1, the ratio-1 output, keeps its current.
* Each cell takes Iin = 1 uA and ibias = 1 uA; out2 and out3 sit at VDD/2; out1 is swept over
* 0 .. VDD in 1 mV steps. Going down from VDD/2 (n) or up from VDD/2 (p), the first voltage at which
* out1's current leaves 0.5 % of its own value at VDD/2 is the window's edge (linear interpolation
* between the two sweep points around it). At VDD/2 it prints the inner nodes, and the operating
* point of out1's unit and cascode devices, for the headroom figures of the cell reports.
* The limit it serves (architecture section 4.2): a wide-swing cascode's window reaches down to
* about 2 Vov + margin (~0.6 V) for n, and up to about VDD - 0.8 V for p; 3.0 V at ss is the
* tightest case. Plain schematic-level deck, not a signoff bench: the netlists are xschem's of the
* cells' schematics (make views), 37 C; the corner is the ".lib ... mos_tt" line, VDD 3.0 and 3.3 V
* are both run from the control script.
*
* Cells: mirror_n_cascode vss iin ibias out1 out2 out3, mirror_p_cascode vdd iin ibias out1 out2 out3.
* Inner nodes read (xschem netlist of build/views/mirror_*_cascode_core.sch, as drawn on 2026-12-24):
*   x4  drain of the diode branch's unit (in series with the cascode whose drain is iin)
*   x5  drain of out1's unit (XM19, in series with the cascode XM32 whose drain is out1)
* The deck checks that these names still mean that: at out1 = the cell's rail x5 must follow out1
* while x4 does not, and XM19 / XM32 must see v(x5) and out1 - x5 as their Vds; else it misses.
*
* Prints, for each VDD (suffix _vdd30 = 3.0 V, _vdd33 = 3.3 V), c = n or p:
*   n_out1_vmin_v      lowest out1 voltage with |I1 / I1(VDD/2) - 1| <= 0.5 % down to it (n)
*   p_out1_vmax_v      highest out1 voltage with the same (p)
*   n_out1_above_err_pct  largest |I1 / I1(VDD/2) - 1| x 100 from VDD/2 up to VDD (n: the other side)
*   p_out1_below_err_pct  the same from 0 up to VDD/2 (p: the other side)
*   c_i1_ua            out1's current at VDD/2 (1 uA nominal)
*   c_iin_v c_ibias_v c_x_diode_v c_x_out1_v   node voltages at VDD/2, to ground
*   c_unit_vds_v c_unit_vdsat_v c_unit_vov_v   out1's unit: Vds, saturation voltage, Vgs - Vt (PSP op)
*   c_casc_vds_v c_casc_vdsat_v c_casc_vov_v   out1's cascode, the same
* Anything it cannot decide prints "MISS name: reason" and the deck exits 1.
*
* Run from the project's root, after make views (SPICE_USERINIT_DIR names a folder whose .spiceinit
* holds "set num_threads=1" and "osdi <kit>/libs.tech/ngspice/osdi/psp103.osdi"):
*   for c in ss tt; do sed "s/ mos_tt\$/ mos_$c/" benches/study/mirror_window.sp | ngspice -b \
*     | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.include build/views/mirror_n_cascode.spice
.include build/views/mirror_p_cascode.spice
.param vdd=3.3

vdd vdd 0 {vdd}

* n cell: it sinks Iin and ibias from vdd; each output sinks from its voltage source
xn 0 iin_n ibias_n out1_n out2_n out3_n mirror_n_cascode
iin_n vdd iin_n 1u
ibias_n vdd ibias_n 1u
vout1n out1_n 0 {vdd/2}
vout2n out2_n 0 {vdd/2}
vout3n out3_n 0 {vdd/2}

* p cell: it sources Iin and ibias to ground; each output sources into its voltage source
xp vdd iin_p ibias_p out1_p out2_p out3_p mirror_p_cascode
iin_p iin_p 0 1u
ibias_p ibias_p 0 1u
vout1p out1_p 0 {vdd/2}
vout2p out2_p 0 {vdd/2}
vout3p out3_p 0 {vdd/2}

.control
option reltol=1e-6
let misses = 0
let step = 1m
let tol = 0.005

foreach tag 30 33
  let vdd_v = $tag / 10
  alterparam vdd = $&vdd_v
  reset
  let imid = floor(vdd_v / 2 / step + 0.5)

  * ---- operating point at VDD/2: nodes and out1's devices
  op
  let ok = 1
  let vds_u = 1e99
  let vds_u = @n.xn.x1.xm19.nsg13_hv_nmos[vds]
  let vds_c = 1e99
  let vds_c = @n.xn.x1.xm32.nsg13_hv_nmos[vds]
  if not (abs(vds_u - v(xn.x1.x5)) lt 1m and abs(vds_c - (v(out1_n) - v(xn.x1.x5))) lt 1m)
    echo "MISS n_unit_vds_v_vdd$tag: XM19 / XM32 are not out1's unit and cascode in this netlist"
    let misses = misses + 1
  else
    let n_iin_v = v(iin_n)
    let n_ibias_v = v(ibias_n)
    let n_x_diode_v = v(xn.x1.x4)
    let n_x_out1_v = v(xn.x1.x5)
    let n_unit_vds_v = vds_u
    let n_unit_vdsat_v = @n.xn.x1.xm19.nsg13_hv_nmos[vdss]
    let n_unit_vov_v = @n.xn.x1.xm19.nsg13_hv_nmos[vgt]
    let n_casc_vds_v = vds_c
    let n_casc_vdsat_v = @n.xn.x1.xm32.nsg13_hv_nmos[vdss]
    let n_casc_vov_v = @n.xn.x1.xm32.nsg13_hv_nmos[vgt]
    echo "n_iin_v_vdd$tag = $&n_iin_v"
    echo "n_ibias_v_vdd$tag = $&n_ibias_v"
    echo "n_x_diode_v_vdd$tag = $&n_x_diode_v"
    echo "n_x_out1_v_vdd$tag = $&n_x_out1_v"
    echo "n_unit_vds_v_vdd$tag = $&n_unit_vds_v"
    echo "n_unit_vdsat_v_vdd$tag = $&n_unit_vdsat_v"
    echo "n_unit_vov_v_vdd$tag = $&n_unit_vov_v"
    echo "n_casc_vds_v_vdd$tag = $&n_casc_vds_v"
    echo "n_casc_vdsat_v_vdd$tag = $&n_casc_vdsat_v"
    echo "n_casc_vov_v_vdd$tag = $&n_casc_vov_v"
  end
  let vds_u = 1e99
  let vds_u = @n.xp.x1.xm19.nsg13_hv_pmos[vds]
  let vds_c = 1e99
  let vds_c = @n.xp.x1.xm32.nsg13_hv_pmos[vds]
  if not (abs(vds_u - (vdd_v - v(xp.x1.x5))) lt 1m and abs(vds_c - (v(xp.x1.x5) - v(out1_p))) lt 1m)
    echo "MISS p_unit_vds_v_vdd$tag: XM19 / XM32 are not out1's unit and cascode in this netlist"
    let misses = misses + 1
  else
    let p_iin_v = v(iin_p)
    let p_ibias_v = v(ibias_p)
    let p_x_diode_v = v(xp.x1.x4)
    let p_x_out1_v = v(xp.x1.x5)
    let p_unit_vds_v = vds_u
    let p_unit_vdsat_v = @n.xp.x1.xm19.nsg13_hv_pmos[vdss]
    let p_unit_vov_v = @n.xp.x1.xm19.nsg13_hv_pmos[vgt]
    let p_casc_vds_v = vds_c
    let p_casc_vdsat_v = @n.xp.x1.xm32.nsg13_hv_pmos[vdss]
    let p_casc_vov_v = @n.xp.x1.xm32.nsg13_hv_pmos[vgt]
    echo "p_iin_v_vdd$tag = $&p_iin_v"
    echo "p_ibias_v_vdd$tag = $&p_ibias_v"
    echo "p_x_diode_v_vdd$tag = $&p_x_diode_v"
    echo "p_x_out1_v_vdd$tag = $&p_x_out1_v"
    echo "p_unit_vds_v_vdd$tag = $&p_unit_vds_v"
    echo "p_unit_vdsat_v_vdd$tag = $&p_unit_vdsat_v"
    echo "p_unit_vov_v_vdd$tag = $&p_unit_vov_v"
    echo "p_casc_vds_v_vdd$tag = $&p_casc_vds_v"
    echo "p_casc_vdsat_v_vdd$tag = $&p_casc_vdsat_v"
    echo "p_casc_vov_v_vdd$tag = $&p_casc_vov_v"
  end

  * ---- n: sweep out1 over 0 .. VDD, walk down from VDD/2
  dc vout1n 0 $&vdd_v $&step
  let vs = 1e99
  let vs = v(out1_n)
  let i1 = -i(vout1n)
  let xd = v(xn.x1.x4)
  let xo = v(xn.x1.x5)
  if not (length(vs) gt imid and abs(vs[imid] - vdd_v / 2) lt 1u and abs(vs[length(vs) - 1] - vdd_v) lt 1u)
    echo "MISS n_out1_vmin_v_vdd$tag: the sweep of out1 did not run over 0 .. VDD"
    let misses = misses + 1
  else
    if not (abs(xo[0] - vs[0]) lt 0.05 and xd[0] gt 0.1)
      echo "MISS n_out1_vmin_v_vdd$tag: x5 does not follow out1 at 0 V: the node names are not out1's"
      let misses = misses + 1
    end
    let n_i1_ua = i1[imid] * 1e6
    echo "n_i1_ua_vdd$tag = $&n_i1_ua"
    let err = abs(i1 / i1[imid] - 1)
    let top = length(vs) - 1
    let n_out1_above_err_pct = vecmax(err[imid,top]) * 100
    echo "n_out1_above_err_pct_vdd$tag = $&n_out1_above_err_pct"
    let k = imid
    let edge = -1
    while k gt 0 and edge lt 0
      let k = k - 1
      if err[k] gt tol
        let edge = k
      end
    end
    if edge lt 0
      echo "MISS n_out1_vmin_v_vdd$tag: out1 holds its current down to 0 V: no edge found (not believable)"
      let misses = misses + 1
    else
      let n_out1_vmin_v = vs[edge + 1] + (vs[edge] - vs[edge + 1]) * (tol - err[edge + 1]) / (err[edge] - err[edge + 1])
      echo "n_out1_vmin_v_vdd$tag = $&n_out1_vmin_v"
    end
  end

  * ---- p: sweep out1 over 0 .. VDD, walk up from VDD/2
  dc vout1p 0 $&vdd_v $&step
  let vs = 1e99
  let vs = v(out1_p)
  let i1 = i(vout1p)
  let xd = v(xp.x1.x4)
  let xo = v(xp.x1.x5)
  let last = length(vs) - 1
  if not (length(vs) gt imid and abs(vs[imid] - vdd_v / 2) lt 1u and abs(vs[last] - vdd_v) lt 1u)
    echo "MISS p_out1_vmax_v_vdd$tag: the sweep of out1 did not run over 0 .. VDD"
    let misses = misses + 1
  else
    if not (abs(xo[last] - vs[last]) lt 0.05 and xd[last] lt vdd_v - 0.1)
      echo "MISS p_out1_vmax_v_vdd$tag: x5 does not follow out1 at VDD: the node names are not out1's"
      let misses = misses + 1
    end
    let p_i1_ua = i1[imid] * 1e6
    echo "p_i1_ua_vdd$tag = $&p_i1_ua"
    let err = abs(i1 / i1[imid] - 1)
    let p_out1_below_err_pct = vecmax(err[0,imid]) * 100
    echo "p_out1_below_err_pct_vdd$tag = $&p_out1_below_err_pct"
    let k = imid
    let edge = -1
    while k lt last and edge lt 0
      let k = k + 1
      if err[k] gt tol
        let edge = k
      end
    end
    if edge lt 0
      echo "MISS p_out1_vmax_v_vdd$tag: out1 holds its current up to VDD: no edge found (not believable)"
      let misses = misses + 1
    else
      let p_out1_vmax_v = vs[edge - 1] + (vs[edge] - vs[edge - 1]) * (tol - err[edge - 1]) / (err[edge] - err[edge - 1])
      echo "p_out1_vmax_v_vdd$tag = $&p_out1_vmax_v"
    end
  end
end

if misses gt 0
  echo "Error: mirror_window: $&misses figure(s) not measured"
  set noaskquit
  quit 1
end
.endc

.end
