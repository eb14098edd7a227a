cascode_bias: bias stack of 3, 4, 5 or 6 units for the n cascode mirror

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.include build/views/mirror_n_cascode.spice
.param vdd=3.3

* MIRROR WITHOUT ITS BIAS STACK
* xd is the diode branch's unit drain, xo1 .. xo3 the outputs' (out2 and out3 as m=2 and m=4)
.subckt mirror_n_arms vss iin ibias out1 out2 out3
XMd  xd  iin vss vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMcd iin ibias xd vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XM1  xo1 iin vss vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc1 out1 ibias xo1 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XM2  xo2 iin vss vss sg13_hv_nmos w=3u l=10u ng=1 m=2
XMc2 out2 ibias xo2 vss sg13_hv_nmos w=3u l=10u ng=1 m=2
XM3  xo3 iin vss vss sg13_hv_nmos w=3u l=10u ng=1 m=4
XMc3 out3 ibias xo3 vss sg13_hv_nmos w=3u l=10u ng=1 m=4
.ends

* BIAS STACKS
* k units in series from ibias to vss, every gate on ibias
.subckt stack3 ibias vss
XMb1 ibias ibias b1 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb2 b1 ibias b2 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb3 b2 ibias vss vss sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends
.subckt stack4 ibias vss
XMb1 ibias ibias b1 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb2 b1 ibias b2 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb3 b2 ibias b3 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb4 b3 ibias vss vss sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends
.subckt stack5 ibias vss
XMb1 ibias ibias b1 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb2 b1 ibias b2 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb3 b2 ibias b3 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb4 b3 ibias b4 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb5 b4 ibias vss vss sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends
.subckt stack6 ibias vss
XMb1 ibias ibias b1 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb2 b1 ibias b2 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb3 b2 ibias b3 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb4 b3 ibias b4 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb5 b4 ibias b5 vss sg13_hv_nmos w=3u l=10u ng=1 m=1
XMb6 b5 ibias vss vss sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends

vdd vdd 0 {vdd}

* ONE MIRROR PER STACK
* The current into an output is -i(vout...).
xm_k3 0 iin_k3 ibias_k3 out1_k3 out2_k3 out3_k3 mirror_n_arms
xs_k3 ibias_k3 0 stack3
xm_k4 0 iin_k4 ibias_k4 out1_k4 out2_k4 out3_k4 mirror_n_arms
xs_k4 ibias_k4 0 stack4
xm_k5 0 iin_k5 ibias_k5 out1_k5 out2_k5 out3_k5 mirror_n_arms
xs_k5 ibias_k5 0 stack5
xm_k6 0 iin_k6 ibias_k6 out1_k6 out2_k6 out3_k6 mirror_n_arms
xs_k6 ibias_k6 0 stack6
* The drawn cell (k = 6) is read through the names of the xschem netlist of 2026-12-24, XM19 for
* out1's unit and x5 for its drain. The script misses if XM19's Vds is not v(x5).
xm_cell 0 iin_cell ibias_cell out1_cell out2_cell out3_cell mirror_n_cascode

* sources
iin_k3 vdd iin_k3 1u
ibias_k3 vdd ibias_k3 1u
vout1_k3 out1_k3 0 {vdd/2}
vout2_k3 out2_k3 0 {vdd/2}
vout3_k3 out3_k3 0 {vdd/2}
iin_k4 vdd iin_k4 1u
ibias_k4 vdd ibias_k4 1u
vout1_k4 out1_k4 0 {vdd/2}
vout2_k4 out2_k4 0 {vdd/2}
vout3_k4 out3_k4 0 {vdd/2}
iin_k5 vdd iin_k5 1u
ibias_k5 vdd ibias_k5 1u
vout1_k5 out1_k5 0 {vdd/2}
vout2_k5 out2_k5 0 {vdd/2}
vout3_k5 out3_k5 0 {vdd/2}
iin_k6 vdd iin_k6 1u
ibias_k6 vdd ibias_k6 1u
vout1_k6 out1_k6 0 {vdd/2}
vout2_k6 out2_k6 0 {vdd/2}
vout3_k6 out3_k6 0 {vdd/2}
iin_cell vdd iin_cell 1u
ibias_cell vdd ibias_cell 1u
vout1_cell out1_cell 0 {vdd/2}
vout2_cell out2_cell 0 {vdd/2}
vout3_cell out3_cell 0 {vdd/2}

.control
option reltol=1e-6
let misses = 0
let step = 1m
let tol = 0.005
let vhalf = 3.3 / 2
let imid = floor(vhalf / step + 0.5)

* k = 3 .. 6, then the drawn cell as 7
let j = 3
while j le 7
  if j le 6
    set v = k$&j
    set xo = xm_{$v}.xo1
    set unit = @n.xm_{$v}.xm1.nsg13_hv_nmos
  else
    set v = cell
    set xo = xm_cell.x1.x5
    set unit = @n.xm_cell.x1.xm19.nsg13_hv_nmos
  end

  * OPERATING POINT AT VDD/2
  op
  let e1 = 1e99
  let e1 = abs(-i(vout1_$v) / 1u - 1) * 100
  let e2 = 1e99
  let e2 = abs(-i(vout2_$v) / 2u - 1) * 100
  let e3 = 1e99
  let e3 = abs(-i(vout3_$v) / 4u - 1) * 100
  let worst = e1
  if e2 gt worst
    let worst = e2
  end
  if e3 gt worst
    let worst = e3
  end
  let vds_u = 1e99
  let vds_u = {$unit}[vds]
  let vdsat_u = 1e99
  let vdsat_u = {$unit}[vdss]
  let vx = 1e99
  let vx = v($xo)
  if abs(worst) lt 1e30 and abs(vds_u - vx) lt 1m and abs(vdsat_u) lt 1e30
    let vb = v(ibias_$v)
    echo "ratio_err_pct_$v = $&worst"
    echo "ibias_v_$v = $&vb"
    echo "unit_vds_v_$v = $&vds_u"
    echo "unit_vdsat_v_$v = $&vdsat_u"
  else
    echo "MISS ratio_err_pct_$v: the operating point or out1's unit ($unit, node $xo) cannot be read"
    let misses = misses + 1
  end

  * KNEE OF OUT1
  * walk down from VDD/2 to an error of -0.5 %
  dc vout1_$v 0 $&vhalf $&step
  let vs = 1e99
  let vs = v(out1_$v)
  if length(vs) eq imid + 1 and abs(vs[imid] - vhalf) lt 1u and abs(vs[0]) lt 1u
    let err = -i(vout1_$v) / 1u - 1
    let k = imid
    let edge = -1
    if err[imid] le -tol
      echo "MISS knee_v_$v: out1's error is already past -0.5 % at VDD/2"
      let misses = misses + 1
      let k = 0
    end
    while k gt 0 and edge lt 0
      let k = k - 1
      if err[k] le -tol
        let edge = k
      end
    end
    if edge lt 0
      if err[imid] gt -tol
        echo "MISS knee_v_$v: out1's error never reaches -0.5 % down to 0 V (not believable)"
        let misses = misses + 1
      end
    else
      let knee = vs[edge + 1] + (vs[edge] - vs[edge + 1]) * (-tol - err[edge + 1]) / (err[edge] - err[edge + 1])
      echo "knee_v_$v = $&knee"
    end
  else
    echo "MISS knee_v_$v: the sweep of out1 did not run over 0 .. VDD/2"
    let misses = misses + 1
  end
  let j = j + 1
end

if misses gt 0
  echo "Error: cascode_bias: $&misses figure(s) not measured"
  set noaskquit
  quit 1
end
.endc

.end
