* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's dc command as a netlist .dc line and the run fails.
.control

let mirror_faults = 0

* DECK DESCRIPTION
* Each read is preceded by 1e99, the mark of a value not read. A read that fails leaves the
* mark, so a missing parameter or source shows in the checks below.
let sinks = 1e99
let sinks = out_sinks
let nout = 1e99
let nout = n_out
let r0 = 1e99
let r0 = ratio_in
let iin_a = 1e99
let iin_a = @iin[dc]
let vmid = 1e99
let vmid = @vout1[dc]

if sinks eq 1
  let sense = -1
else
  if sinks eq 0
    let sense = 1
  else
    echo "Error: mirror.ctl: out_sinks must be 1 (n cell) or 0 (p cell): missing or garbled"
    let mirror_faults = mirror_faults + 1
  end
end
if nout ge 1 and nout le 16 and nout eq floor(nout)
else
  echo "Error: mirror.ctl: n_out must be a whole number 1 .. 16: missing or garbled"
  let mirror_faults = mirror_faults + 1
end
if r0 gt 0 and r0 lt 1e30
else
  echo "Error: mirror.ctl: ratio_in must be a positive number: missing or garbled"
  let mirror_faults = mirror_faults + 1
end
if iin_a gt 0 and iin_a lt 1e30
else
  echo "Error: mirror.ctl: no input current: the source iin is missing or not positive"
  let mirror_faults = mirror_faults + 1
end
if abs(vmid) lt 1e30
else
  echo "Error: mirror.ctl: the source vout1 is missing"
  let mirror_faults = mirror_faults + 1
end

* output gains rj / r0
if mirror_faults eq 0
  let gain = vector(nout)
  let j = 1
  while j le nout
    let rj = 1e99
    let rj = ratio_out$&j
    if rj gt 0 and rj lt 1e30
      let gain[j - 1] = rj / r0
    else
      echo "Error: mirror.ctl: ratio_out$&j must be a positive number: missing or garbled"
      let mirror_faults = mirror_faults + 1
    end
    let j = j + 1
  end
end

* SWEEP OF OUT1
* Run at reltol=1e-7 because rout comes from a change of about 1e-12 A on 1e-6 A, which the
* default reltol of 1e-3 does not resolve.
if mirror_faults eq 0
  option reltol=1e-7
  let vlo = vmid - 0.1
  let vhi = vmid + 0.1
  dc vout1 $&vlo $&vhi 0.1

  * three points at the set voltages
  let vsweep = 1e99
  let vsweep = v(out1)
  if length(vsweep) ne 3
    echo "Error: mirror.ctl: the DC sweep did not converge at all three points (node out1 missing?)"
    let mirror_faults = mirror_faults + 1
  else
    if abs(vsweep[0] - vlo) le 1e-6 and abs(vsweep[1] - vmid) le 1e-6 and abs(vsweep[2] - vhi) le 1e-6
    else
      echo "Error: mirror.ctl: the DC sweep of vout1 did not run over VDD/2 +- 0.1 V"
      let mirror_faults = mirror_faults + 1
    end
  end
end

* FIGURES
* A value counts as finite when |x| < 1e30. The test is written so that a nan fails it too.
if mirror_faults eq 0
  let worst = 0
  let unit_err = 1e99
  let j = 1
  while j le nout
    let vj = unitvec(3) * 1e99
    let vj = v(out$&j)
    let ij = unitvec(3) * 1e99
    let ij = i(vout$&j)
    if abs(vj[1] - vmid) le 1e-6
      if abs(ij[1]) lt 1e30
        let err = 1e99
        let err = (sense * ij[1] / (gain[j - 1] * iin_a) - 1) * 100
        if abs(err) lt 1e30
        else
          echo "Error: mirror.ctl: the error of out$&j is not a finite number"
          let mirror_faults = mirror_faults + 1
        end
        if abs(err) gt worst
          let worst = abs(err)
        end
        if j eq 1
          let unit_err = err
        end
      else
        echo "Error: mirror.ctl: no finite current in vout$&j"
        let mirror_faults = mirror_faults + 1
      end
    else
      echo "Error: mirror.ctl: node out$&j is not held at VDD/2 (node or source vout$&j missing?)"
      let mirror_faults = mirror_faults + 1
    end
    let j = j + 1
  end

  * rout of out1, current into the pin
  let rout = 1e99
  let i1 = unitvec(3) * 1e99
  let i1 = i(vout1)
  let di = i1[0] - i1[2]
  if abs(di) gt 0 and abs(di) lt 1e30
    let rout = (vsweep[2] - vsweep[0]) / di / 1e6
  else
    echo "Error: mirror.ctl: the current of out1 does not change over the sweep: rout not finite"
    let mirror_faults = mirror_faults + 1
  end
end

* RESULT
if mirror_faults eq 0
  if abs(worst) lt 1e30 and abs(unit_err) lt 1e30 and abs(rout) lt 1e30
  else
    echo "Error: mirror.ctl: a figure is not a finite number"
    let mirror_faults = mirror_faults + 1
  end
end

if mirror_faults eq 0
  let ratio_err_pct = worst
  let unit_err_pct = unit_err
  let rout_mohm = rout
  print ratio_err_pct
  print unit_err_pct
  print rout_mohm
else
  echo "Error: mirror.ctl: $&mirror_faults fault(s): no figure printed"
  set noaskquit
  quit 1
end

.endc
