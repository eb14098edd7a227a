mirror_window: output window of out1 of mirror_n_cascode and mirror_p_cascode

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.include build/views/mirror_n_cascode.spice
.include build/views/mirror_p_cascode.spice
.param vdd=3.3

vdd vdd 0 {vdd}

* N CELL
xn 0 iin_n ibias_n out1_n out2_n out3_n mirror_n_cascode
iin_n vdd iin_n 1u
ibias_n vdd ibias_n 1u
vout1n out1_n 0 {vdd/2}
vout2n out2_n 0 {vdd/2}
vout3n out3_n 0 {vdd/2}

* P CELL
xp vdd iin_p ibias_p out1_p out2_p out3_p mirror_p_cascode
iin_p iin_p 0 1u
ibias_p ibias_p 0 1u
vout1p out1_p 0 {vdd/2}
vout2p out2_p 0 {vdd/2}
vout3p out3_p 0 {vdd/2}

* The inner nodes are those of the xschem netlist of build/views/mirror_*_cascode_core.sch as
* drawn on 2026-12-24. x4 is the diode branch's unit drain and x5 out1's unit drain, with XM19
* the unit and XM32 its cascode. The script misses if a Vds or a sweep shows that these names
* mean something else.
.control
option reltol=1e-6
let misses = 0
let step = 1m
let tol = 0.005

* VDD 3.0 and 3.3 V
foreach tag 30 33
  let vdd_v = $tag / 10
  alterparam vdd = $&vdd_v
  reset
  let imid = floor(vdd_v / 2 / step + 0.5)

  * OPERATING POINT AT VDD/2
  op
  let ok = 1
  let vds_u = 1e99
  let vds_u = @n.xn.x1.xm19.nsg13_hv_nmos[vds]
  let vds_c = 1e99
  let vds_c = @n.xn.x1.xm32.nsg13_hv_nmos[vds]
  if abs(vds_u - v(xn.x1.x5)) lt 1m and abs(vds_c - (v(out1_n) - v(xn.x1.x5))) lt 1m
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
  else
    echo "MISS n_unit_vds_v_vdd$tag: XM19 / XM32 are not out1's unit and cascode in this netlist"
    let misses = misses + 1
  end
  let vds_u = 1e99
  let vds_u = @n.xp.x1.xm19.nsg13_hv_pmos[vds]
  let vds_c = 1e99
  let vds_c = @n.xp.x1.xm32.nsg13_hv_pmos[vds]
  if abs(vds_u - (vdd_v - v(xp.x1.x5))) lt 1m and abs(vds_c - (v(xp.x1.x5) - v(out1_p))) lt 1m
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
  else
    echo "MISS p_unit_vds_v_vdd$tag: XM19 / XM32 are not out1's unit and cascode in this netlist"
    let misses = misses + 1
  end

  * N WINDOW
  * sweep out1 over 0 .. VDD, walk down from VDD/2
  dc vout1n 0 $&vdd_v $&step
  let vs = 1e99
  let vs = v(out1_n)
  let i1 = -i(vout1n)
  let xd = v(xn.x1.x4)
  let xo = v(xn.x1.x5)
  if length(vs) gt imid and abs(vs[imid] - vdd_v / 2) lt 1u and abs(vs[length(vs) - 1] - vdd_v) lt 1u
    if abs(xo[0] - vs[0]) lt 0.05 and xd[0] gt 0.1
    else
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
  else
    echo "MISS n_out1_vmin_v_vdd$tag: the sweep of out1 did not run over 0 .. VDD"
    let misses = misses + 1
  end

  * P WINDOW
  * sweep out1 over 0 .. VDD, walk up from VDD/2
  dc vout1p 0 $&vdd_v $&step
  let vs = 1e99
  let vs = v(out1_p)
  let i1 = i(vout1p)
  let xd = v(xp.x1.x4)
  let xo = v(xp.x1.x5)
  let last = length(vs) - 1
  if length(vs) gt imid and abs(vs[imid] - vdd_v / 2) lt 1u and abs(vs[last] - vdd_v) lt 1u
    if abs(xo[last] - vs[last]) lt 0.05 and xd[last] lt vdd_v - 0.1
    else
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
  else
    echo "MISS p_out1_vmax_v_vdd$tag: the sweep of out1 did not run over 0 .. VDD"
    let misses = misses + 1
  end
end

if misses gt 0
  echo "Error: mirror_window: $&misses figure(s) not measured"
  set noaskquit
  quit 1
end
.endc

.end
