unit_pair_sigma -- mismatch of a 1:1 pair of unit devices at 1 uA, for the choice of the unit size
* What it measures: the error of a 1:1 current mirror of two unit devices, a diode carrying
* Iin = 1 uA and a copy whose drain is held at 1.65 V (VDD/2 at 3.3 V), one n pair and one p pair
* of the size in ".param w_unit l_unit". One run is one mismatch sample (section mos_tt_mismatch,
* the seed in ".option seed"); the sigma of the error over seeds 1..40 is the pair sigma of that
* size. Sizes studied: W/L = 2/10, 2.5/10, 3/10 and 2/4 um (gate areas 20, 25, 30 and 8 um2).
* The limits it serves (architecture section 4.1): converter ladder units >= 20 um2 of gate with a
* pair sigma <= 1.25 %; the library's cell rows n_cascode_mc / p_cascode_mc, sigma <= 1.5 %
* (signoff/mirrors.limits.toml; those rows judge the whole cell's ratio-1 output, not this pair).
* Plain schematic-level deck, not a signoff bench: tt with mismatch, 37 C, 3.3 V, no layout.
*
* The kit draws each device's mismatch (agauss on w, l, delvto, factuo) in netlist order, so the
* n pair takes the seed's first draws and the p pair the next ones whatever the size: every size
* sees the same normalised draws, and the sizes compare without the sampling noise of fresh draws.
*
* Prints: err_n_pct and err_p_pct, (Iout / Iin - 1) x 100 with Iout the copy's current in the
* mirror's own direction (into the n copy, out of the p copy). A pair whose current cannot be read
* prints "MISS err_<n|p>_pct: reason" and the deck exits 1.
*
* Run from the project's root, one seed and size a run (SPICE_USERINIT_DIR names a folder whose
* .spiceinit holds "set num_threads=1" and "osdi <kit>/libs.tech/ngspice/osdi/psp103.osdi"):
*   sed -e 's/^\.option seed=1$/.option seed=7/' -e 's/^\.param w_unit=2u l_unit=10u$/.param w_unit=3u l_unit=10u/' \
*     benches/study/unit_pair_sigma.sp | ngspice -b
* doc/cells/mirror_n_cascode.md gives the loop over sizes and seeds that computes sigma.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.temp 37
.option seed=1
.param w_unit=2u l_unit=10u

vdd vdd 0 3.3
vmid mid 0 1.65

* n pair: Iin pushed into the diode nd from vdd; the copy's drain out_n is held at mid by the 0 V
* meter vn, whose current flows from mid into the copy
iin_n vdd nd 1u
XMnd nd nd 0 0 sg13_hv_nmos w={w_unit} l={l_unit} ng=1 m=1
XMnc out_n nd 0 0 sg13_hv_nmos w={w_unit} l={l_unit} ng=1 m=1
vn mid out_n 0

* p pair: Iin pulled out of the diode pd to ground; the copy's drain out_p is held at mid by the
* 0 V meter vp, whose current flows from the copy into mid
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
