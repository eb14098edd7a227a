* Keep a line above .control. When an included file opens with .control, ngspice 45 also reads
* the block's dc command as a netlist .dc line and the run fails.
.control

* Every value that outlives an analysis is made here, in the const plot, before the first
* analysis. A vector made after an analysis lives in that analysis' plot and is lost to the next.
set cmp_bad = 0
let vsup = 1e99
let nk_rest = 1e99
let nk_lo = 1e99
let nk_hi = 1e99
let i_clamp = 1e99
let coarse_step = 0.01
let fine_points = 100
let fine_step = 1e99
let fine_lo = 1e99
let fine_hi = 1e99
let trip_lo = 1e99
let trip_hi = 1e99
let clamp_lo = 1e99
let clamp_hi = 1e99
let trip = 1e99
let clamp = 1e99
let leak = 1e99

* DECK DESCRIPTION
* Each read is preceded by 1e99, the mark of a value not read. A read that fails leaves the
* mark, so a missing parameter or source shows in the checks below.
let vsup = @vdd[dc]
let nk_rest = @vnk[dc]
let nk_lo = nk_start
let nk_hi = nk_stop
let i_clamp = clamp_current

if vsup gt 0 and vsup lt 1e30
else
  echo "Error: comparator_dc.ctl: the supply source vdd is missing or not positive"
  set cmp_bad = 1
end
if abs(nk_rest) lt 1e30
else
  echo "Error: comparator_dc.ctl: the source vnk that forces nk is missing"
  set cmp_bad = 1
end
if nk_lo ge 0 and nk_hi le vsup and nk_hi - nk_lo ge 10 * coarse_step
else
  echo "Error: comparator_dc.ctl: nk_start and nk_stop must lie within 0 .. VDD, 0.1 V apart or more: missing or garbled"
  set cmp_bad = 1
end
if i_clamp gt 0 and i_clamp lt 1e-3
else
  echo "Error: comparator_dc.ctl: clamp_current must be a current between 0 and 1 mA: missing or garbled"
  set cmp_bad = 1
end

* COARSE SWEEP
* dk must cross VDD/2 exactly once over the sweep, upwards, and the current that the cell
* sources into nk must cross clamp_current exactly once, downwards. Anything else is not a
* comparator with a clamp, and no figure is taken from it.
if $cmp_bad eq 0
  dc vnk $&nk_lo $&nk_hi $&coarse_step
  let vn = unitvec(1) * 1e99
  let vn = v(nk)
  let n = length(vn)
  if n ge 11 and abs(vn[0] - nk_lo) le 1e-6 and abs(vn[n - 1] - nk_hi) le 1e-6
  else
    echo "Error: comparator_dc.ctl: the coarse sweep of vnk did not run from nk_start to nk_stop (no convergence, or node nk missing)"
    set cmp_bad = 1
  end
end
if $cmp_bad eq 0
  let vd = unitvec(n) * 1e99
  let vd = v(dk)
  let isrc = unitvec(n) * 1e99
  let isrc = i(vnk)
  if length(vd) eq n and vecmax(abs(vd)) lt 1e30 and length(isrc) eq n and vecmax(abs(isrc)) lt 1e30
  else
    echo "Error: comparator_dc.ctl: no finite dk or nk current over the sweep (node dk missing?)"
    set cmp_bad = 1
  end
end
if $cmp_bad eq 0
  let index = vector(n - 1)
  let dk_high = vd gt vsup / 2
  let dk_step = dk_high[1, n - 1] - dk_high[0, n - 2]
  let dk_ups = mean(dk_step gt 0) * (n - 1)
  let dk_downs = mean(dk_step lt 0) * (n - 1)
  if dk_ups eq 1 and dk_downs eq 0
    let k = vecmax(index * (dk_step gt 0))
    let trip_lo = vn[k]
    let trip_hi = vn[k + 1]
  else
    echo "Error: comparator_dc.ctl: dk crosses VDD/2 $&dk_ups time(s) upwards and $&dk_downs time(s) downwards over the sweep (exactly one upward crossing wanted)"
    set cmp_bad = 1
  end
  let i_high = isrc gt i_clamp
  let i_step = i_high[1, n - 1] - i_high[0, n - 2]
  let i_ups = mean(i_step gt 0) * (n - 1)
  let i_downs = mean(i_step lt 0) * (n - 1)
  if i_downs eq 1 and i_ups eq 0
    let k = vecmax(index * (i_step lt 0))
    let clamp_lo = vn[k]
    let clamp_hi = vn[k + 1]
  else
    echo "Error: comparator_dc.ctl: the current into nk crosses clamp_current $&i_downs time(s) downwards and $&i_ups time(s) upwards over the sweep (exactly one downward crossing wanted)"
    set cmp_bad = 1
  end
end

* TRIP POINT
* A sweep of 100 steps over the coarse interval and one step beyond either end, so that a
* crossing on a coarse point lies inside it, then a straight line between the two points on
* either side of VDD/2.
if $cmp_bad eq 0
  let fine_step = (trip_hi - trip_lo) / fine_points
  let fine_lo = trip_lo - fine_step
  let fine_hi = trip_hi + fine_step
  dc vnk $&fine_lo $&fine_hi $&fine_step
  let vn = unitvec(1) * 1e99
  let vn = v(nk)
  let vd = unitvec(1) * 1e99
  let vd = v(dk)
  let n = length(vn)
  if n ge fine_points and length(vd) eq n and abs(vn[0] - fine_lo) le 1e-5 and abs(vn[n - 1] - fine_hi) le 1e-5
  else
    echo "Error: comparator_dc.ctl: the fine sweep across the trip point did not converge"
    set cmp_bad = 1
  end
end
if $cmp_bad eq 0
  let index = vector(n - 1)
  let dk_high = vd gt vsup / 2
  let dk_step = dk_high[1, n - 1] - dk_high[0, n - 2]
  if mean(dk_step gt 0) * (n - 1) eq 1 and mean(dk_step lt 0) * (n - 1) eq 0
    let k = vecmax(index * (dk_step gt 0))
    let trip = vn[k] + (vsup / 2 - vd[k]) * (vn[k + 1] - vn[k]) / (vd[k + 1] - vd[k])
  else
    echo "Error: comparator_dc.ctl: dk does not cross VDD/2 exactly once, upwards, in the fine sweep"
    set cmp_bad = 1
  end
end

* CLAMP LEVEL
if $cmp_bad eq 0
  let fine_step = (clamp_hi - clamp_lo) / fine_points
  let fine_lo = clamp_lo - fine_step
  let fine_hi = clamp_hi + fine_step
  dc vnk $&fine_lo $&fine_hi $&fine_step
  let vn = unitvec(1) * 1e99
  let vn = v(nk)
  let isrc = unitvec(1) * 1e99
  let isrc = i(vnk)
  let n = length(vn)
  if n ge fine_points and length(isrc) eq n and abs(vn[0] - fine_lo) le 1e-5 and abs(vn[n - 1] - fine_hi) le 1e-5
  else
    echo "Error: comparator_dc.ctl: the fine sweep across the clamp level did not converge"
    set cmp_bad = 1
  end
end
if $cmp_bad eq 0
  let index = vector(n - 1)
  let i_high = isrc gt i_clamp
  let i_step = i_high[1, n - 1] - i_high[0, n - 2]
  if mean(i_step lt 0) * (n - 1) eq 1 and mean(i_step gt 0) * (n - 1) eq 0
    let k = vecmax(index * (i_step lt 0))
    let clamp = vn[k] + (i_clamp - isrc[k]) * (vn[k + 1] - vn[k]) / (isrc[k + 1] - isrc[k])
  else
    echo "Error: comparator_dc.ctl: the current into nk does not cross clamp_current exactly once, downwards, in the fine sweep"
    set cmp_bad = 1
  end
end

* CLAMP CURRENT AT THE TRIP POINT
if $cmp_bad eq 0
  alter vnk dc = $&trip
  op
  let vn = unitvec(1) * 1e99
  let vn = v(nk)
  let isrc = unitvec(1) * 1e99
  let isrc = i(vnk)
  if length(vn) eq 1 and length(isrc) eq 1
    if abs(vn - trip) le 1e-5
      let leak = isrc
    end
  end
  if abs(leak) lt 1e30
  else
    echo "Error: comparator_dc.ctl: no operating point with nk at the trip point"
    set cmp_bad = 1
  end
  alter vnk dc = $&nk_rest
end

* RESULT
* A value counts as finite when |x| < 1e30. The test is written so that a nan fails it too.
if $cmp_bad eq 0
  if abs(trip) lt 1e30 and abs(clamp) lt 1e30 and abs(leak) lt 1e30
  else
    echo "Error: comparator_dc.ctl: a figure is not a finite number"
    set cmp_bad = 1
  end
end

if $cmp_bad eq 0
  let trip_v = trip
  let clamp_v = clamp
  let trip_over_clamp_v = trip - clamp
  let leak_na = leak * 1e9
  print trip_v
  print clamp_v
  print trip_over_clamp_v
  print leak_na
else
  echo "Error: comparator_dc.ctl: no figure printed"
  set noaskquit
  quit 1
end

.endc
