unit_pair_sigma: mismatch of a 1:1 pair of unit devices at 1 uA

* one mismatch sample a run, seed and size set by benches/rerun.sh
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.temp 37
.option seed=1
.param w_unit=2u l_unit=10u

vdd vdd 0 3.3
vmid mid 0 1.65

* The kit draws each device's mismatch in netlist order, so the n pair takes the seed's first
* draws and the p pair the next ones whatever the size. Every size then sees the same normalised
* draws, and the sizes compare without the sampling noise of fresh draws.

* N PAIR
* copy drain held at mid by the meter vn
iin_n vdd nd 1u
XMnd nd nd 0 0 sg13_hv_nmos w={w_unit} l={l_unit} ng=1 m=1
XMnc out_n nd 0 0 sg13_hv_nmos w={w_unit} l={l_unit} ng=1 m=1
vn mid out_n 0

* P PAIR
* copy drain held at mid by the meter vp
iin_p pd 0 1u
XMpd pd pd vdd vdd sg13_hv_pmos w={w_unit} l={l_unit} ng=1 m=1
XMpc out_p pd vdd vdd sg13_hv_pmos w={w_unit} l={l_unit} ng=1 m=1
vp out_p mid 0

.control
option reltol=1e-6
let misses = 0
op
* a meter that is absent, or a run that did not converge, leaves the mark 1e99
let in_a = 1e99
let in_a = i(vn)
if in_a gt 0.5e-6 and in_a lt 2e-6
  let err_n_pct = (in_a / 1e-6 - 1) * 100
  print err_n_pct
else
  echo "MISS err_n_pct: no copy current within 0.5 .. 2 uA (meter missing or run not converged)"
  let misses = misses + 1
end
let ip_a = 1e99
let ip_a = i(vp)
if ip_a gt 0.5e-6 and ip_a lt 2e-6
  let err_p_pct = (ip_a / 1e-6 - 1) * 100
  print err_p_pct
else
  echo "MISS err_p_pct: no copy current within 0.5 .. 2 uA (meter missing or run not converged)"
  let misses = misses + 1
end
if misses gt 0
  echo "Error: unit_pair_sigma: $&misses pair(s) not measured"
  set noaskquit
  quit 1
end
.endc

.end
