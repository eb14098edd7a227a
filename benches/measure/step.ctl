* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's tran command as a netlist .tran line and the run fails.
.control

* Every check is written as "if GOOD, else fault". ngspice takes the else branch of a
* condition that it cannot evaluate, so a check that cannot run counts as a fault.
set step_bad = 0

* Values that outlive an analysis are made here in the const plot, before the first op,
* because a vector made after an analysis is lost to the next one. Each starts at 1e99, the
* mark of a value not read, which a failed read leaves in place.
let sinks = 1e99
let r0 = 1e99
let r1 = 1e99
let iref_a = 1e99
let iref_b = 1e99
let t_on = 1e99
let t_end = 1e99
let iin_dc = 1e99
let vmid = 1e99
let pw = unitvec(2) * 1e99
let sense = 0
let dir = 0
let i_initial = 1e99
let i_final = 1e99

* DECK DESCRIPTION
let sinks = out_sinks
let r0 = ratio_in
let r1 = ratio_out1
let iref_a = iref_initial
let iref_b = iref_final
let t_on = t_step
let t_end = t_stop
let iin_dc = @iin[dc]
let vmid = @vout1[dc]
let pw = @iin[pwl]

if sinks eq 1 or sinks eq 0
  let sense = 1 - 2 * sinks
else
  echo "Error: step.ctl: out_sinks must be 1 (n cell) or 0 (p cell): missing or garbled"
  set step_bad = 1
end
if r0 gt 0 and r0 lt 1e30 and r1 gt 0 and r1 lt 1e30
else
  echo "Error: step.ctl: ratio_in and ratio_out1 must be positive numbers: missing or garbled"
  set step_bad = 1
end
if iref_a gt 0 and iref_a lt 1e30 and iref_b gt 0 and iref_b lt 1e30 and iref_a ne iref_b
  let dir = (iref_b - iref_a) / abs(iref_b - iref_a)
else
  echo "Error: step.ctl: iref_initial and iref_final must be two different positive currents: missing or garbled"
  set step_bad = 1
end
if t_on gt 0 and t_end gt t_on and t_end lt 1
else
  echo "Error: step.ctl: t_step and t_stop must be times in seconds with 0 < t_step < t_stop: missing or garbled"
  set step_bad = 1
end
if abs(iin_dc) lt 1e30
else
  echo "Error: step.ctl: the source iin is missing"
  set step_bad = 1
end
if abs(vmid) lt 1e30
else
  echo "Error: step.ctl: the source vout1 is missing"
  set step_bad = 1
end

* PWL OF IIN
* It must hold iref_initial up to t_step, stay between the two currents, and end on
* iref_final within 1 % of the window after t_step.
if $step_bad eq 0
  let npw = length(pw)
  if pw[0] lt 1e30 and npw ge 4 and npw eq 2 * floor(npw / 2)
  else
    echo "Error: step.ctl: iin has no pwl(t1 i1 t2 i2 ...) to step it"
    set step_bad = 1
  end
end
if $step_bad eq 0
  let tol = 1e-9 * abs(iref_b - iref_a)
  if pw[0] eq 0 and abs(pw[1] - iref_a) le tol and abs(pw[npw - 1] - iref_b) le tol
  else
    echo "Error: step.ctl: the pwl of iin must start at t = 0 on iref_initial and end on iref_final"
    set step_bad = 1
  end
  if pw[npw - 2] le t_on + 0.01 * (t_end - t_on)
  else
    echo "Error: step.ctl: the pwl of iin must reach iref_final within 1 % of the window after t_step"
    set step_bad = 1
  end
  let k = 0
  while k lt npw
    let tk = pw[k]
    let ik = pw[k + 1]
    if tk gt t_on or abs(ik - iref_a) le tol
    else
      echo "Error: step.ctl: the pwl of iin moves before t_step"
      set step_bad = 1
    end
    if (ik - iref_a) * dir ge -tol and (iref_b - ik) * dir ge -tol
    else
      echo "Error: step.ctl: the pwl of iin leaves the range from iref_initial to iref_final"
      set step_bad = 1
    end
    let k = k + 2
  end
end

* TOLERANCES
* The band is 0.2 nA on 1 uA. reltol 1e-6 and abstol 1e-15 A hold the solver to 1 pA (the
* default reltol allows 1 nA), and 2 ns steps take about 130 samples of a 260 ns ring.
option reltol=1e-6 abstol=1e-15
let t_max = 2e-9

* DC OPERATING POINTS
if $step_bad eq 0
  alter iin dc = $&iref_a
  op
  let i_initial = sense * i(vout1)
  alter iin dc = $&iref_b
  op
  let i_final = sense * i(vout1)
  alter iin dc = $&iin_dc
  if abs(i_initial) lt 1e30 and abs(i_final) lt 1e30
  else
    echo "Error: step.ctl: no operating point at iref_initial or iref_final (node out1 missing, or no convergence)"
    set step_bad = 1
  end
end

* The output must move in the step's direction in the cell's own sense, by 0.5 to 2 times
* the mirrored input step.
if $step_bad eq 0
  let moved = dir * (i_final - i_initial) / (abs(iref_b - iref_a) * r1 / r0)
  if moved ge 0.5 and moved le 2
  else
    echo "Error: step.ctl: out1 moves by $&moved times the mirrored input step in the cell's sense (0.5 .. 2 wanted)"
    set step_bad = 1
  end
end

* STEP RESPONSE
if $step_bad eq 0
  tran $&t_max $&t_end 0 $&t_max
  let t_last = 1e99
  let t_last = time[length(time) - 1]
  if abs(t_last - t_end) le 1e-6 * t_end
  else
    echo "Error: step.ctl: the transient did not run to t_stop (no convergence)"
    set step_bad = 1
  end
end

* err is the distance from the final operating point in units of the band, 1 % of the step
if $step_bad eq 0
  let iu = sense * i(vout1)
  let band = 0.01 * abs(i_final - i_initial)
  let err = abs(iu - i_final) / band
  let before = time lt t_on
  let after = time ge t_on

  * before the step, at the operating point of iref_initial
  let pre_dev = vecmax(abs(iu - i_initial) / band * before)
  if pre_dev le 0.1
  else
    echo "Error: step.ctl: before the step out1 strays from its operating point by more than 0.1 of the 1 % band"
    set step_bad = 1
  end

  * settled before the last 20 % of the window
  let late = time ge t_on + 0.8 * (t_end - t_on)
  let late_err = vecmax(err * late)
  if late_err le 1
  else
    echo "Error: step.ctl: out1 is still $&late_err times the 1 % band from its final value in the last 20 % of the window"
    set step_bad = 1
  end
end

* FIGURES
* The peak is the greatest current in the step's direction after it. The settling time ends
* at the last fall of err through 1, interpolated between the two samples around it.
if $step_bad eq 0
  let peak = vecmax(dir * iu * after - 1e30 * before)
  let overshoot_pct = 100 * (peak - dir * i_final) / abs(i_final - i_initial)
  if overshoot_pct lt 0
    let overshoot_pct = 0
  end
  let index = vector(length(time))
  let k = vecmax((err gt 1) * after * index)
  let t_out = time[k] + (err[k] - 1) / (err[k] - err[k + 1]) * (time[k + 1] - time[k])
  let settle_us = (t_out - t_on) * 1e6
  if overshoot_pct ge 0 and overshoot_pct lt 1e30 and k gt 0 and t_out ge t_on and t_out lt t_end
  else
    echo "Error: step.ctl: the peak or the last excursion was not measured"
    set step_bad = 1
  end
end

* RESULT
if $step_bad eq 0
  print overshoot_pct
  print settle_us
else
  echo "Error: step.ctl: no figure printed"
  set noaskquit
  quit 1
end

.endc
