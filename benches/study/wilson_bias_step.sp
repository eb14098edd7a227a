wilson_bias_step: IREF step 1.00 to 1.02 uA on the improved Wilson bias of the ladder, 36 units on p

* corner, replaced by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 37
.option method=gear reltol=1e-4

* capacitor on x and cascode gate line, replaced by benches/rerun.sh
.param cx=1e-18 online=0

vdd vdd 0 3.3

* IREF STEP
iref vdd x pwl(0 1u 1u 1u 1.001u 1.02u)

* IMPROVED WILSON
* 3/10 units, 3/1 top devices, study capacitor from x to VSS (about 0 unless cx is set)
cxdec x 0 {cx}
XM4 x x q 0 sg13_hv_nmos w=3u l=1u ng=1 m=1
XM1 q p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XM3 vdd x p 0 sg13_hv_nmos w=3u l=1u ng=1 m=1
XM2 p p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1

* CASCODE GATE LINE
* online=1 puts the cascode gates on x. online=0 puts them on the ideal source vxl, which the
* script sets to x's own DC value after the operating point, so the line starts where x rests.
* The 1.69 V below is only a start value.
vxl xl 0 1.69
bcg cg 0 v = {online} * v(x) + (1 - {online}) * v(xl)

* LADDER UNITS
* 36 cascode and unit pairs with their drains at 1.65 V. One pair is measured through vm. The
* other 35 are one kit device each with m=35, which is the same circuit because the units are
* equal and carry no mismatch.
vo o 0 1.65
vm o om 0
XMcm om cg sm 0 sg13_hv_nmos w=3u l=1u ng=1 m=1
XMsm sm p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
XMc od cg s 0 sg13_hv_nmos w=3u l=1u ng=1 m=35
XMs s p 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=35
vo2 od 0 1.65

.control
set noaskquit
let misses = 0

* IDEAL LINE AT X
op
let vx0 = 1e99
let vx0 = v(x)
alter vxl dc = $&vx0
echo "vx0_v = $&vx0"

* STEP RESPONSE
* iu is the measured unit's current in uA, and the step comes at 1 us. A measurement that
* fails keeps its mark of -1.
tran 1n 10u 0 1n
let iu = i(vm) * 1e6
let i0 = -1
let ifinal = -1
let imax = -1
let imin_late = -1
let imax_late = -1
meas tran i0 find iu at=0.99u
meas tran ifinal avg iu from=9.5u to=10u
meas tran imax max iu from=1u to=10u
meas tran imin_late min iu from=8u to=10u
meas tran imax_late max iu from=8u to=10u

if i0 gt 0 and ifinal gt 0 and abs(ifinal - i0) gt 1e-6 and imax gt 0 and imin_late gt 0 and imax_late gt 0
  echo "i0_ua = $&i0"
  echo "ifinal_ua = $&ifinal"
  echo "imax_ua = $&imax"
  echo "imin_late_ua = $&imin_late"
  echo "imax_late_ua = $&imax_late"
  let ovs = 100 * (imax - ifinal) / (ifinal - i0)
  echo "overshoot_pct = $&ovs"

  * SETTLING
  * 1 % of the step, and the last crossing of the final value
  let err = abs(iu - ifinal) / abs(ifinal - i0)
  let tsettle = -1
  meas tran tsettle when err=0.01 cross=LAST
  if tsettle gt 1u
    let ts = (tsettle - 1u) * 1e6
    echo "settle_1pct_us = $&ts"
  else
    echo "MISS settle_1pct_us: the error never crosses 1 % of the step after it"
    let misses = misses + 1
  end
  let c1 = -1
  meas tran c1 when iu=ifinal cross=LAST
  if c1 gt 1u
    let last = (c1 - 1u) * 1e6
    echo "last_cross_us = $&last"
  end

  * PERIOD
  * first to third crossing of the final value after 8 us, printed only while the current
  * still crosses it there
  let c3 = -1
  let c5 = -1
  meas tran c3 when iu=ifinal td=8u cross=1
  meas tran c5 when iu=ifinal td=8u cross=3
  if c3 gt 0 and c5 gt c3
    let per = (c5 - c3) * 1e9
    echo "period_ns = $&per"
  end
else
  echo "MISS overshoot_pct: the unit current before or after the step was not measured"
  let misses = misses + 1
end

if misses gt 0
  echo "Error: wilson_bias_step: $&misses figure(s) not measured"
  quit 1
end
.endc

.end
