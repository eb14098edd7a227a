ro_estimate: operating point behind the hand estimates of rout and ratio error of the six mirror cells

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0

* The cells, their sign-off drive (iin and ibias 1 uA, outputs at VDD/2) and the names of the
* devices that the estimates need. Write it first with benches/study/ro_estimate_cells.sh.
.include build/study/ro_cells.sp

.control
* A miss sets the variable failed, because variables outlive the plot of each dc run and vectors
* do not.
if not $?paths
  echo "MISS ro_cells: build/study/ro_cells.sp names no device (run benches/study/ro_estimate_cells.sh)"
  set noaskquit
  quit 1
end
op

* DEVICE FIGURES
* PSP reports each figure in the device's own sense, whichever channel end the netlist names first.
let k = 1
foreach dev $devices
  set path = $paths[$&k]
  let k = k + 1
  let fig = vector(7) * 0 + 1e99
  let fig[0] = @{$path}[gm] * 1e6
  let fig[1] = @{$path}[gmb] * 1e6
  let fig[2] = @{$path}[gds] * 1e9
  let fig[3] = @{$path}[ids] * 1e6
  let fig[4] = @{$path}[vgs]
  let fig[5] = @{$path}[vds]
  let fig[6] = @{$path}[vdss]
  if fig[0] gt 0 and fig[0] lt 1e30 and fig[1] ge 0 and fig[1] lt 1e30 and fig[2] gt 0 and fig[2] lt 1e30
    if abs(fig[3] - 1) lt 0.05 and abs(fig[4]) lt 1e30 and abs(fig[5]) lt 1e30 and abs(fig[6]) lt 1e30
      let gm_us = fig[0]
      let gmb_us = fig[1]
      let gds_ns = fig[2]
      let id_ua = fig[3]
      let vgs_v = fig[4]
      let vds_v = fig[5]
      let vdsat_v = fig[6]
      echo "{$dev}_gm_us = $&gm_us"
      echo "{$dev}_gmb_us = $&gmb_us"
      echo "{$dev}_gds_ns = $&gds_ns"
      echo "{$dev}_id_ua = $&id_ua"
      echo "{$dev}_vgs_v = $&vgs_v"
      echo "{$dev}_vds_v = $&vds_v"
      echo "{$dev}_vdsat_v = $&vdsat_v"
    else
      echo "MISS $dev: $path does not carry 1 uA, or a voltage was not read"
      set failed
    end
  else
    echo "MISS $dev: gm, gmb or gds of $path not read or not positive"
    set failed
  end
end

* NODE FIGURES
* iin and out1, each as its distance from the cell's rail
let k = 1
foreach cell $cells
  set rail = $rails[$&k]
  let k = k + 1
  let node = vector(2) * 0 + 1e99
  let node[0] = abs(v(iin_$cell) - v($rail))
  let node[1] = abs(v(out1_$cell) - v($rail))
  if node[0] lt 1e30 and node[1] lt 1e30
    let vin_v = node[0]
    let vout_v = node[1]
    echo "{$cell}_vin_v = $&vin_v"
    echo "{$cell}_vout_v = $&vout_v"
  else
    echo "MISS $cell: iin_$cell or out1_$cell not read"
    set failed
  end
end

* ROUT AT VDD/2
* The sign-off bench takes rout over VDD/2 +- 0.1 V. This is the slope over +- 10 mV, which
* needs reltol 1e-9 to resolve a change of about 1e-13 A on 1e-6 A.
option reltol=1e-9 abstol=1e-18
let lo = v(vdd) / 2 - 0.01
let hi = v(vdd) / 2 + 0.01
set vlo = $&lo
set vhi = $&hi
foreach cell $cells
  dc vout1_$cell $vlo $vhi 0.01

  * A sweep that did not run leaves the last plot in place, where this out1 does not move.
  let vs = unitvec(3) * 1e99
  let vs = v(out1_$cell)
  let i1 = unitvec(3) * 1e99
  let i1 = i(vout1_$cell)
  let rout_tangent_mohm = 1e99
  if length(vs) eq 3 and length(i1) eq 3
    if abs(vs[0] - $vlo) lt 1e-6 and abs(vs[2] - $vhi) lt 1e-6 and abs(i1[2] - i1[0]) gt 0 and abs(i1[2] - i1[0]) lt 1
      let rout_tangent_mohm = 0.02 / abs(i1[2] - i1[0]) / 1e6
    end
  end
  if rout_tangent_mohm gt 0 and rout_tangent_mohm lt 1e30
    echo "{$cell}_rout_tangent_mohm = $&rout_tangent_mohm"
  else
    echo "MISS {$cell}_rout_tangent_mohm: the sweep of vout1_$cell did not run or gave no finite slope"
    set failed
  end
end

if $?failed
  echo "result = fail"
  set noaskquit
  quit 1
end
.endc

.end
