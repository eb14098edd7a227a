* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's tran command as a netlist .tran line and the run fails.
.control

* Every value that outlives an analysis is made here, in the const plot, before the first
* analysis. A vector made after an analysis lives in that analysis' plot and is lost to the next.
set cmp_bad = 0
let vsup = 1e99
let i_sink = 1e99
let t_end = 1e99
let pw = unitvec(1) * 1e99
let t_edge = 1e99
let t_mid = 1e99
let t_cross = 1e99

* DECK DESCRIPTION
* Each read is preceded by 1e99, the mark of a value not read. A read that fails leaves the
* mark, so a missing parameter or source shows in the checks below.
let vsup = @vdd[dc]
let i_sink = @isink[dc]
let t_end = t_stop
let pw = @istep[pwl]

if vsup gt 0 and vsup lt 1e30
else
  echo "Error: comparator_delay.ctl: the supply source vdd is missing or not positive"
  set cmp_bad = 1
end
if i_sink gt 0 and i_sink lt 1e30
else
  echo "Error: comparator_delay.ctl: the sink isink on nk is missing or not positive"
  set cmp_bad = 1
end
if t_end gt 0 and t_end lt 1
else
  echo "Error: comparator_delay.ctl: t_stop must be a time between 0 and 1 s: missing or garbled"
  set cmp_bad = 1
end

* PWL OF ISTEP
* Three points, (0, i0) (t1, i0) (t2, i1), with i0 under the sink's current and i1 over it.
* The delay counts from the middle of the edge, (t1 + t2) / 2.
if $cmp_bad eq 0
  if length(pw) eq 6 and pw[0] lt 1e30
    if pw[0] eq 0 and pw[2] gt 0 and pw[4] gt pw[2] and pw[4] lt t_end and pw[3] eq pw[1]
    else
      echo "Error: comparator_delay.ctl: istep must hold pwl(0 i0 t1 i0 t2 i1) with 0 < t1 < t2 < t_stop"
      set cmp_bad = 1
    end
    if pw[1] lt i_sink and pw[5] gt i_sink
    else
      echo "Error: comparator_delay.ctl: istep must step from under the current of isink to over it"
      set cmp_bad = 1
    end
    let t_edge = pw[2]
    let t_mid = (pw[2] + pw[4]) / 2
  else
    echo "Error: comparator_delay.ctl: istep must hold pwl(0 i0 t1 i0 t2 i1), one step"
    set cmp_bad = 1
  end
end

* STEP RESPONSE
* Steps are held to 0.1 ns. At 0.5 ns an RC stand-in behind an ideal edge read 0.15 ns early.
if $cmp_bad eq 0
  let t_max = 0.1e-9
  tran $&t_max $&t_end 0 $&t_max
  let t_last = 1e99
  let t_last = time[length(time) - 1]
  if abs(t_last - t_end) le 1e-6 * t_end
  else
    echo "Error: comparator_delay.ctl: the transient did not run to t_stop (no convergence)"
    set cmp_bad = 1
  end
end

* dk must stay under VDD/2 up to the edge and then cross it exactly once, upwards. A second
* crossing is a glitch or a ringing output, and no figure is taken from it.
if $cmp_bad eq 0
  let n = length(time)
  let vd = unitvec(1) * 1e99
  let vd = v(dk)
  if length(vd) eq n and vecmax(abs(vd)) lt 1e30
  else
    echo "Error: comparator_delay.ctl: no finite dk over the transient (node dk missing?)"
    set cmp_bad = 1
  end
end
if $cmp_bad eq 0
  let index = vector(n - 1)
  let dk_high = vd gt vsup / 2
  let dk_step = dk_high[1, n - 1] - dk_high[0, n - 2]
  let dk_ups = mean(dk_step gt 0) * (n - 1)
  let dk_downs = mean(dk_step lt 0) * (n - 1)
  let early = vecmax(dk_high * (time le t_edge))
  if early gt 0
    echo "Error: comparator_delay.ctl: dk is over VDD/2 before the step"
    set cmp_bad = 1
  else
    if dk_ups eq 1 and dk_downs eq 0
      let k = vecmax(index * (dk_step gt 0))
      let t_cross = time[k] + (vsup / 2 - vd[k]) * (time[k + 1] - time[k]) / (vd[k + 1] - vd[k])
    else
      echo "Error: comparator_delay.ctl: dk crosses VDD/2 $&dk_ups time(s) upwards and $&dk_downs time(s) downwards after the step (exactly one upward crossing wanted)"
      set cmp_bad = 1
    end
  end
end

* RESULT
if $cmp_bad eq 0
  if abs(t_cross) lt 1e30 and t_cross gt t_edge
  else
    echo "Error: comparator_delay.ctl: the delay is not a finite number"
    set cmp_bad = 1
  end
end

if $cmp_bad eq 0
  let delay_ns = (t_cross - t_mid) * 1e9
  print delay_ns
else
  echo "Error: comparator_delay.ctl: no figure printed"
  set noaskquit
  quit 1
end

.endc
