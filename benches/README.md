# Benches

Every mirror cell has a bench deck of its own name in this folder, and the two Wilson cells also
have a step deck. The sign-off (`signoff run signoff/mirrors.toml`) runs each deck on the cell's
extracted netlist at the five corners of `signoff/mirrors.limits.toml`, and the DC decks also in 40
mismatch samples at tt. signoff supplies `.param vdd`, the models, the temperature (37 °C), the
seed and the cell's netlist. A deck holds only the cell, its drive, a short description of the
cell and the include of its measurement, `measure/mirror.ctl` for the DC decks and
`measure/step.ctl` for the step decks.

| bench | cell | drive | figures | rows served |
|---|---|---|---|---|
| `mirror_n_cascode.sp` | `mirror_n_cascode vss iin ibias out1 out2 out3`, ratio {1 1 2 4} | iin and ibias each sink 1 µA pushed in from vdd, and out1 … out3 sink from vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `n_cascode_ratio` (≤ 0.5 % at every corner), `n_cascode_mc` (σ ≤ 1.5 % over 40 samples), `n_cascode_rout` (≥ 1000 MΩ, stretch) |
| `mirror_p_cascode.sp` | `mirror_p_cascode vdd iin ibias out1 out2 out3`, ratio {1 1 2 4} | iin and ibias each source 1 µA into a sink to ground, and out1 … out3 source into vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `p_cascode_ratio` (≤ 0.5 % at every corner), `p_cascode_mc` (σ ≤ 1.5 % over 40 samples), `p_cascode_rout` (≥ 1000 MΩ, stretch) |
| `mirror_n_basic.sp` | `mirror_n_basic vss iin out1 out2 out3`, ratio {1 1 2 4} | iin sinks 1 µA pushed in from vdd, and out1 … out3 sink from vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `n_basic_ratio` (≤ 2 % at every corner), `n_basic_mc` (σ ≤ 1.5 % over 40 samples), `n_basic_rout` (≥ 100 MΩ, stretch) |
| `mirror_p_basic.sp` | `mirror_p_basic vdd iin out1 out2 out3`, ratio {1 1 2 4} | iin sources 1 µA into a sink to ground, and out1 … out3 source into vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `p_basic_ratio` (≤ 2 %), `p_basic_mc` (σ ≤ 1.5 %), `p_basic_rout` (≥ 100 MΩ, stretch) |
| `mirror_n_wilson.sp` | `mirror_n_wilson vss iin out1 out2 out3`, ratio {1 1 2 4} | as `mirror_n_basic.sp` | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `n_wilson_ratio` (≤ 0.5 %), `n_wilson_mc` (σ ≤ 1.5 %), `n_wilson_rout` (≥ 1000 MΩ, stretch) |
| `mirror_p_wilson.sp` | `mirror_p_wilson vdd iin out1 out2 out3`, ratio {1 1 2 4} | as `mirror_p_basic.sp` | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `p_wilson_ratio` (≤ 0.5 %), `p_wilson_mc` (σ ≤ 1.5 %), `p_wilson_rout` (≥ 1000 MΩ, stretch) |
| `mirror_n_wilson_step.sp` | `mirror_n_wilson vss iin out1 out2 out3`, ratio {1 1 2 4} | as `mirror_n_wilson.sp`, with iin stepped from 1.00 to 1.02 µA at 1 µs (1 ns edge), 9 µs in all | `overshoot_pct`, `settle_us` | `n_wilson_step_overshoot` (≤ 10 %), `n_wilson_step_settle` (≤ 2 µs), rows of our own in `signoff/mirrors.toml` |
| `mirror_p_wilson_step.sp` | `mirror_p_wilson vdd iin out1 out2 out3`, ratio {1 1 2 4} | as `mirror_p_wilson.sp`, with iin stepped from 1.00 to 1.02 µA at 1 µs (1 ns edge), 9 µs in all | `overshoot_pct`, `settle_us` | `p_wilson_step_overshoot` (≤ 10 %), `p_wilson_step_settle` (≤ 2 µs), rows of our own in `signoff/mirrors.toml` |
| `comparator_dc.sp` | `comparator_bias vdd vss vlim vclamp` and `comparator vdd vss vclamp vlim nk dk` | vlim sinks 1 µA, and vnk forces nk, swept from 0.6 to 2.4 V | `trip_v`, `clamp_v`, `trip_over_clamp_v`, `leak_na` | `trip` (≤ 2.0 V), `clamp` (≥ 1.05 V), `trip_over_clamp` (≥ 0.4 V), `leak` (≤ 1 nA), rows of our own in `signoff/comparator.toml` at 3.0 and 3.3 V, and `leak_mc`, `clamp_mc`, `trip_over_clamp_mc` with the same limits over 40 mismatch samples at tt |
| `comparator_delay.sp` | as `comparator_dc.sp` | vlim sinks 1 µA, and nk carries 30 fF, an 8 µA sink and a source from vdd stepped from 7.5 to 8.5 µA at 1 µs (1 ns edge), 1.3 µs in all | `delay_ns` | `delay` (≤ 150 ns), a row of our own in `signoff/comparator.toml` at 3.0 and 3.3 V |

Each figure is printed as `name = value`:

- `ratio_err_pct` is the largest |Ij / ((rj / r0) Iin) − 1| × 100 over the outputs, with every output at VDD/2.
- `unit_err_pct` is (I1 / ((r1 / r0) Iin) − 1) × 100, the signed error of out1, the ratio-1 output.
- `rout_mohm` is dV / dI of out1 over VDD/2 ± 0.1 V in MΩ, with I the current into the out1 pin.

Here Ij is the current of output j in the cell's own direction (into the pin for an n cell, out of it
for a p cell), Iin is the DC value of the source iin, and r0, rj are the units of the diode branch
and of output j.

The step figures are printed the same way:

- `overshoot_pct` is 100 × (peak − If) / |If − Ii|, where the peak is the greatest I1 in the step's
  direction after the step, and Ii and If are I1 at the operating points of the initial and the
  final input. It is 0 when I1 never passes If.
- `settle_us` is the time in µs from the step to the last instant at which |I1 − If| exceeds 1 % of
  |If − Ii|.

`xschem/mirror_*_tb.sch` draw the six DC benches for a run from xschem. signoff does not read
them. `tests/bench/xschem.sh` netlists each one and requires the same sources and instance as its
deck.

## Measurement control file

Every mirror deck includes `measure/mirror.ctl` as its last statement. Before the include, the
deck must hold the input source `iin`, the sources `vout1` … `voutN` that hold the outputs at
VDD/2, and a description of the cell in `.csparam` lines: `out_sinks` (1 when the outputs sink,
0 when they source), `n_out` (the number of outputs, 1 … 16), `ratio_in` (the units of the diode
branch) and `ratio_out1` … `ratio_outN` (the units of each output). The file runs one DC sweep of
vout1 over VDD/2 − 0.1 V, VDD/2 and VDD/2 + 0.1 V, with the other outputs at VDD/2. The middle
point gives the ratio figures and the two ends give rout. It prints all three figures or none. A
run that cannot measure (a missing source, node or parameter, a sweep that does not converge, a
value that is not finite) prints `Error: mirror.ctl: ...` for each fault and quits with exit
status 1, so that signoff voids it. `bash tests/bench/run.sh` tests this contract in 38 cases on
behavioural stand-ins of the two cells (`tests/cases/`).

## Step control file

Both step decks include `measure/step.ctl` as their last statement. Before the include, a deck
must hold the input source `iin` with a DC value and a `pwl`, the source `vout1` that holds out1
at VDD/2, and a description in `.csparam` lines: `out_sinks` and `ratio_in` as for `mirror.ctl`,
`ratio_out1`, `iref_initial` and `iref_final` (the input before and after the step, in A), and
`t_step` and `t_stop` (the time of the step and the end of the transient, in s). The pwl must
start at t = 0 on `iref_initial`, hold it up to `t_step`, stay between the two currents and end on
`iref_final` within 1 % of the window after the step.

The file first finds I1 at two operating points, with the DC value of iin altered to
`iref_initial` and then to `iref_final`. Between them I1 must move in the step's direction, in the
cell's own sense, by 0.5 to 2 times the input step times `ratio_out1 / ratio_in`. It then runs the
transient from 0 to `t_stop` and takes both figures from it. The run uses reltol 1e-6, abstol
1e-15 A and steps of at most 2 ns, because the 1 % band of a 20 nA step is only 0.2 nA on 1 µA.
Before the step, I1 must stay within 0.1 of the band of its first operating point. In the last
20 % of the window after the step, I1 must stay inside the band around If, or else the response
counts as not settled.

It prints both figures or none. A run that cannot measure (a missing or garbled source,
parameter or pwl, an operating point or transient that does not converge, an output that does
not move as the cell should, or a response that has not settled) prints `Error: step.ctl: ...`
and quits with exit status 1, so that signoff voids it. `bash tests/bench/step.sh` tests this
contract in 84 cases on stand-ins of the two cells (`tests/cases/step_*.sp`): a second-order RLC
response whose overshoot is exp(−πζ/√(1 − ζ²)), and a response written out as a first-order rise
with two Gaussian excursions. Two of the cases are listed misses. A copy of `step.ctl` cut short
between two of its blocks runs what is left and exits 0 without an Error line, so only the
missing figures show the fault.

The setting was checked on the extracted cells at tt. The run.sp of each step deck from
`signoff run signoff/mirrors.toml` was run by ngspice as it stands and with reltol 1e-8, abstol
1e-16 A, 0.25 ns steps and Gear integration (2026-12-24, 04:42 UTC). The figures agree within
0.033 percentage points of overshoot and 0.22 ns of settling. At the sign-off setting, I1 stays
within 1e-14 A of If in the last 20 % of the window, 5e-5 of the band.

| cell | setting | `overshoot_pct` | `settle_us` |
|---|---|---|---|
| `mirror_n_wilson` | sign-off (reltol 1e-6, 2 ns) | 1.4766 | 0.48229 |
| `mirror_n_wilson` | reltol 1e-8, 0.25 ns, Gear | 1.4761 | 0.48230 |
| `mirror_p_wilson`, 3/1 upper devices | sign-off (reltol 1e-6, 2 ns) | 327.020 | 0.89033 |
| `mirror_p_wilson`, 3/1 upper devices | reltol 1e-8, 0.25 ns, Gear | 327.053 | 0.89011 |

The p rows were run on the p cell as it was first drawn, with 3/1 upper devices, whose loop rings
hard. That makes it a stiff case for the tolerances. The cell now has 6/7 upper devices
(`doc/cells/mirror_p_wilson.md`).

## Comparator control files

`signoff run signoff/comparator.toml` runs both comparator decks on the extracted netlists of
`comparator` and `comparator_bias` at the five corners, each at VDD = 3.0 and 3.3 V, and
`comparator_dc.sp` again over 40 mismatch samples at tt at both supplies. Each deck includes its
own control file as its last statement. The figures are:

- `trip_v` is the nk voltage at which dk crosses VDD/2, upwards.
- `clamp_v` is the nk voltage at which the current that the comparator sources into nk falls
  through `clamp_current` (8 µA, the deficit of level 8 with no input).
- `trip_over_clamp_v` is `trip_v` − `clamp_v`.
- `leak_na` is the current that the comparator sources into nk with nk held at `trip_v`, in nA.
- `delay_ns` is the time in ns from the middle of the step's edge to dk crossing VDD/2.

Before `measure/comparator_dc.ctl`, a deck must hold the supply source `vdd`, the source `vnk`
that forces node nk, the node dk, and in `.csparam` lines `nk_start` and `nk_stop` (the sweep,
within 0 … VDD and at least 0.1 V apart) and `clamp_current` (in A). The file sweeps vnk in
10 mV steps. Over that sweep dk must cross VDD/2 exactly once, upwards, and the current into vnk
must cross `clamp_current` exactly once, downwards. Each crossing is then swept again in 0.1 mV
steps over its 10 mV interval and one step beyond either end, and read by a straight line
between the two points around it. An operating point with nk at `trip_v` gives `leak_na`.

Before `measure/comparator_delay.ctl`, a deck must hold `vdd`, the sink `isink` on nk, the source
`istep` into nk with `pwl(0 i0 t1 i0 t2 i1)` where i0 is under the DC value of isink and i1 over
it, and `.csparam t_stop` (the end of the transient, in s, after t2). The file runs the transient
from 0 to `t_stop` with steps of 0.1 ns at most. dk must stay under VDD/2 up to t1 and cross it
exactly once, upwards, in the whole run. The crossing is read by a straight line between the two
points around it, and the delay is taken from (t1 + t2) / 2.

Each file prints all its figures or none. A run that cannot measure (a missing or garbled
source, node or parameter, a sweep or transient that does not converge, no crossing or more than
one, a crossing in the wrong direction, a value that is not finite) prints
`Error: comparator_dc.ctl: ...` or `Error: comparator_delay.ctl: ...` and quits with exit status
1, so that signoff voids it. Crossings that come and go within one 10 mV step of the DC sweep are
not seen. `bash tests/bench/comparator.sh` tests both contracts in 48 cases on stand-ins of the
two cells (`tests/cases/comparator_fixture*.sp`): a comparator with a known trip point, a clamp
whose current falls exponentially from 8 µA at a known level to a known leak at the trip, and an
RC behind an ideal comparator on a node that ramps at 0.5 µA / 30 fF, whose delay is
C · ΔV / I + t_edge / 4 + τ · ln 2. One case is a listed miss (`tests/cases/comparator_misses.txt`).
A copy of `comparator_dc.ctl` cut short after its first sweep exits 0 without an Error line, so
only the missing figures show the fault.

`comparator_hand.sp` is no sign-off deck. It prints the operating points behind the hand figures
in `doc/cells/comparator.md` from the xschem netlists in `build/views`, and the note gives its run
loop. It reads the bias cell's devices by their numbers. Unless XM30 is a 10/1 replica and XM31
and XM32 are the 0.44/10 stack, which is the drawn cell with 30 replicas, it prints
`MISS replicas: ...` and quits with exit status 1. `tests/study/hand.sh` runs it on the drawn
netlists and on bias netlists with one replica fewer, one more (numbered as the library numbers
it), a stack device of another width and no netlist, and requires that only the first prints
its figures.

## Study decks

The decks in `study/` are schematic-level studies behind the cell and converter choices. They
are plain ngspice decks, not sign-off benches. They read the kit's models through `$PDK_ROOT` and,
where they use a cell, its xschem netlist from `build/views` (`make views`). They run at 37 °C
with no layout. Each prints `name = value` lines. What a deck cannot decide prints `MISS name: reason`,
and the deck then exits with status 1.

| deck | what it shows | figures | results in |
|---|---|---|---|
| `unit_pair_sigma.sp` | error of a 1:1 n pair and a 1:1 p pair of unit devices at 1 µA, copy drain at 1.65 V, one mismatch sample and one unit size a run | `err_n_pct`, `err_p_pct` | `doc/cells/mirror_n_cascode.md` (unit size) |
| `cascode_bias.sp` | the n cascode mirror with bias stacks of 3, 4, 5 and 6 units, and the drawn cell, which must agree with 6: ratio error, cascode gate line, out1's unit Vds and Vdsat, and the knee where out1's error reaches −0.5 % | `ratio_err_pct_<v>`, `ibias_v_<v>`, `unit_vds_v_<v>`, `unit_vdsat_v_<v>`, `knee_v_<v>` for v = k3 … k6, cell | `doc/cells/mirror_n_cascode.md` (bias stack) |
| `mirror_window.sp` | the window of out1 in both cells at VDD = 3.0 and 3.3 V (the out1 voltage at which I1 leaves 0.5 % of its value at VDD/2), and at VDD/2 the node voltages and the operating point of out1's unit and cascode | `n_out1_vmin_v`, `p_out1_vmax_v`, `n_out1_above_err_pct`, `p_out1_below_err_pct`, `n_i1_ua`, `p_i1_ua`, node and device figures, each with the suffix `_vdd30` or `_vdd33` | both cell notes (window, headroom) |
| `case1_level8_lag.sp` | lag of level 8's comparator node on a 0.9 µA/µs ramp behind its DC threshold, in level-8 slices and whole ladders with several cascode sizes and bias lines (tt, 3.3 V) | `S_tdc_ua`, `S_ttran_ua`, `S_lag_lsb` for each slice S, `S_levelK_*` for each ladder, bias-line kicks | `doc/study-case1-cascode-charge.md` |
| `headroom_op.sp` | one-device operating points at VDD = 3.0 V: Vsg of a 2/10 p diode at 8 µA, a 20/2 at 9 µA and a 3/10 at 1 µA, and the source of a 1/1 n clamp follower (gate at 2.0 V, drain on VDD) at 1 nA and at 8 µA | `p2_10_8u_vsg`, `p20_2_9u_vsg`, `p3_10_1u_vsg`, `n1_1_1n_vsource`, `n1_1_8u_vsource` | `doc/adc8.md` (clamp, headroom), `doc/study-case1-cascode-charge.md` (input device) |
| `input_gate_op.sp` | gm and gate capacitance of one 20/2 p input device, diode-connected at 1 µA (tt, 3.3 V) | `gm_us`, `cgg_ff` | `doc/adc8.md` (speed), `doc/study-case1-cascode-charge.md` (hand calculation) |
| `wilson_bias_step.sp` | IREF step from 1.00 to 1.02 µA at 1 µs on the ladder's improved Wilson (3/10 units, 3/1 top devices) with 36 units on p, the cascode gates on x (`online=1`) or on an ideal line at x's DC value (`online=0`), and `cx` from x to VSS (3.3 V) | `vx0_v`, `i0_ua`, `ifinal_ua`, `imax_ua`, `imin_late_ua` and `imax_late_ua` (8 … 10 µs), `overshoot_pct`, `settle_1pct_us` and `last_cross_us` (from the step), `period_ns` | `doc/adc8.md` (bias lines) |
| `clamp_probe.sp` | the whole ladder of `case1_level8_lag.sp` with 3/1 cascodes and no clamp, and with 3/1 or 3/10 cascodes and a 1/1 n clamp follower on every node (gate on an ideal 2.0 V line): every level's node at Iin = 0, DC threshold, lag on the 0.9 µA/µs ramp and bias-line kicks (tt, 3.3 V) | `S_levelK_vnode_iin0_v`, `S_levelK_tdc_ua`, `S_levelK_lag_lsb`, `S_levelK_x_kick_mv`, `S_levelK_p_kick_mv` for S = lad_c1, lad_c1_cl, lad_c10_cl | `doc/adc8.md` (clamp, speed) |
| `ro_estimate.sp` | operating point of the devices behind the thesis's rout and ratio-error formulas in the six mirror cells, on their extracted netlists (`signoff extract`) with the bench's drive (tt, 3.3 V), and the slope of out1 over VDD/2 ± 10 mV. `ro_estimate_cells.sh` writes the cells and the devices found by their nets into `build/study/ro_cells.sp`, and `ro_estimate.awk` turns the figures into the estimates | `<cell>_q<k>_gm_us`, `_gmb_us`, `_gds_ns`, `_id_ua`, `_vgs_v`, `_vds_v`, `_vdsat_v` (k = 1, 2 for basic, 1 … 4 otherwise), `<cell>_vin_v`, `<cell>_vout_v`, `<cell>_rout_tangent_mohm` | `doc/study-ro-estimate.md` |
| `mirror_window_styles.sp` | the window of out1 in the four basic and Wilson cells at VDD = 3.0 and 3.3 V, as `mirror_window.sp` defines it, with both of its edges. For the Wilsons also the window of out2, iin at out1's edge and the out1 voltage at which iin reaches the far rail. At VDD/2 the node voltages and the operating point of out1's unit and upper device | `<cell>_out1_vmin_v`, `_out1_vmax_v`, `_out1_above_err_pct` (n) or `_out1_below_err_pct` (p), `_iin_v`, `_i1_ua`, `_unit_vgs_v` and the like, and for the Wilsons `_out2_vmin_v`, `_out2_vmax_v`, `_iin_edge_v`, `_out1_iin_rail_v`, `_p_v`, `_q_v`, `_x_out2_v`, `_upper_vds_v` and the like, each with the suffix `_vdd30` or `_vdd33`, for cell = n_basic, p_basic, n_wilson, p_wilson | the four basic and Wilson cell notes (window, sizes) |
| `../ladder_ramp_<style>.sp` for style = basic, cascode, wilson, written by `../ladder_gen.tcl` | the whole ladder (all eight levels, the style's bias network with the keep-alive stacks, one input gate line, the drawn comparator cells and the wiring of `ladder_wiring.txt`): DC thresholds, the lag of every level on a 0.9 µA/µs ramp from 0 to 11 µA with the bias-line kicks at each crossing, V(IIN) at 9 µA, the supply current between thresholds, and an IREF step of 1.00 to 1.02 µA on one unit's current | `levelK_tdc_ua`, `vin_9ua_v`, `idd_K_ua`, `idd_mid_max_ua` (`measure/ladder_dc.ctl`), `levelK_ttran_ua`, `levelK_lag_lsb`, `levelK_<line>_kick_mv`, `lag_max_lsb`, `lag_max_level`, `lag_over_budget` (`measure/ladder_ramp.ctl`), `iref_overshoot_pct`, `iref_settle_us` (`measure/ladder_iref.ctl`) | `doc/study-ladder-ramp.md` |
| `../ladder_window_<style>.sp` | the same netlist with every node forced: the window of each node at its level's own current, the trip, and the copy's and the sink's error at the trip | `levelK_window_lo_v`, `levelK_window_hi_v`, `levelK_trip_v`, `levelK_copy_err_pct`, `levelK_sink_err_pct`, `levelK_margin_v`, `window_margin_min_v`, `window_margin_min_level` (`measure/ladder_window.ctl`) | `doc/study-ladder-ramp.md` (headroom) |
| `../ladder_step_<style>.sp` | the same netlist with 1-LSB steps of Iin from k − ½ to k + ½ µA and back: the delay to each Dk past VDD/2 | `levelK_rise_ns`, `levelK_fall_ns`, `settle_ns`, `settle_level`, `settle_rising` (`measure/ladder_step.ctl`) | `doc/study-ladder-ramp.md` (step and supply) |
| `ladder_wiring.sh`, `ladder_wiring.tcl`, `ladder_hand.ctl` | the unit array and the input array drawn by the library and extracted by Magic, with the comparator's extracted nk, printed as the capacitors and routes of `ladder_wiring.txt`. `ladder_hand.ctl`, put in place of the IREF step, prints the terms of the hand calculation for one level, the keep-alive stack's drain on the node among them | `cap`, `route`, `local`, `row`, `box` and `comparator_nk` lines; `hand_*` | `doc/study-ladder-ramp.md` (wiring, hand calculation) |

`case1_level8_lag.sp` exits with status 1 by design. Its ladder with 3/10 cascodes does not trip
level 8 below 12 µA, so the deck ends with `MISS lad_c10_level8` and `result = fail`. It takes
about 8 CPU-minutes.

`wilson_bias_step.sp` prints `period_ns`, the time from the first to the third crossing of the
final value after 8 µs, only while the current still crosses it there. With `online=0` the
current does not settle, so only the swing (`imin_late_ua`, `imax_late_ua`) and `period_ns`
describe it. `clamp_probe.sp` takes under a CPU-minute.

`rerun.sh` runs them from the project's root, after `make views`:

    bash benches/rerun.sh all | PART ...

Each part is one deck or one loop over corners, supplies or cases, and every figure, MISS and
Error line is printed after the run's corner, supply or case. ngspice reads the PSP model and
runs on one thread from a `.spiceinit` of the script's own (`set num_threads=1` and `osdi
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi`, in the folder that
`SPICE_USERINIT_DIR` names). A corner is set by a model line of the script's own in place of the
deck's `cornerMOShv.lib` line (or `cornerCAP.lib` line), and a supply, seed, size or case by a
`.param`, `.csparam` or `.option` line of its own, which overrides the deck's value. ngspice keeps
the last `.param` and `.csparam` of a name but the first `.option seed`, so the script puts its
`.option` lines ahead of the deck and the others after it. A deck that
lacks the line being replaced or overridden is not run. The script exits with status 1 when a run
could not be set up, ends with another exit status than expected or prints no figure, and with
status 2 and its usage on an unknown part.

| part | runs |
|---|---|
| `cascode_bias` | `study/cascode_bias.sp` at tt, ss and ff |
| `mirror_window` | `study/mirror_window.sp` at ss and tt |
| `unit_pair_sigma` | `study/unit_pair_sigma.sp` with seed 7 and 3/10 units. `doc/cells/mirror_n_cascode.md` gives the loop over seeds and sizes that computes the pair σ |
| `case1` | `study/case1_level8_lag.sp`, which must end with exit status 1 |
| `headroom` | `study/headroom_op.sp` at ss, tt and ff |
| `input_gate` | `study/input_gate_op.sp` |
| `wilson_step` | `study/wilson_bias_step.sp` at tt, ss and ff with `cx=1e-18 online=0`, `cx=1e-18 online=1` and `cx=1p online=1` |
| `clamp_probe` | `study/clamp_probe.sp` |
| `ro_estimate` | `signoff extract` of the six mirror cells, `study/ro_estimate_cells.sh`, `study/ro_estimate.sp` into `build/study/ro_op.txt` and `study/ro_estimate.awk` on it |
| `window_styles` | `study/mirror_window_styles.sp` at ss and tt |
| `comparator_hand` | `comparator_hand.sp` at tt 3.3 V and at ss and ff, 3.0 and 3.3 V, with nk at each one's `trip_v` from the comparator's sign-off |
| `wiring` | `study/ladder_wiring.sh`, which rewrites the committed `study/ladder_wiring.txt` |
| `ramp` | `ladder_gen.tcl`, which rewrites the nine committed ladder decks, and the ramp decks of the three styles at tt, ss and ff, 3.3 and 3.0 V |
| `window` | the window decks at ss, 3.0 and 3.3 V |
| `step` | the step decks at tt, 3.3 V |
| `cx` | the IREF step of `ladder_ramp_wilson.sp` alone (its DC and ramp includes left out), with x's capacitor 1, 10, 14, 17, 18, 19, 20, 21 and 22 µm square, at tt, ss and ff, 3.3 and 3.0 V |
| `cx_bcs` | the same at the capacitor corner `cap_bcs`, 18 … 21 µm, tt, ss and ff, 3.3 V |
| `hand` | `ladder_ramp_wilson.sp` with `study/ladder_hand.ctl` in place of the IREF step, at levels 8 and 2 |
| `nokeep` | the decks without the keep-alive (`-size keep=0 -size cx_w=19 -size cx_l=19`) written into `build/study/nokeep`, and their ramp runs as in `ramp` |
| `from_half` | the `wilson` and `cascode` ramps of those decks from 0.5 µA (`ramp_from_ua = 0.5`), tt, 3.3 V, without the IREF step |
| `short` | `basic` with every input route as short as the shortest (44.6 µm, 8.93 fF), written into `build/study/short`, at tt, ss and ff, 3.3 and 3.0 V, without the IREF step |

A ramp run takes 19 … 44 s, a window run 15 … 31 s and a step run 50 … 87 s (run K of
`doc/study-ladder-ramp.md`).

## Ladder decks and their control files

`ladder_gen.tcl` writes the nine `ladder_*.sp` decks in this folder from one description of the
converter's ladder and from `study/ladder_wiring.txt`, which `study/ladder_wiring.sh` prints
from the drawn arrays and the comparator's extraction. The decks include
`build/views/comparator.spice` and `comparator_bias.spice`, so `make views` comes first.
`-size KEY=VALUE` changes a size for a study, `-wiring FILE` reads another wiring file and
`-out DIR` writes elsewhere. A deck written with sizes other than the defaults names them in its
header. The wiring file is rewritten only when the drawn cells change, after `signoff extract
signoff/comparator.toml comparator`.

The decks carry the keep-alive stacks (`keep=1`): three 0.44/10 p devices in series from VDD into
the input pin on the p bias diode, and three 0.44/10 n devices in series from every node to
ground on p. The Wilson's x carries a 20 µm × 20 µm `cap_cmim` (`cx_w=20`, `cx_l=20`). `-size
keep=0 -size cx_w=19 -size cx_l=19` writes the earlier design without the keep-alive. In `basic`
the p bias diode and its unit output are there only for the keep-alive, so `keep=0` drops them.
The ramp decks also carry `.csparam keep_alive` (0 or 1), which only `study/ladder_hand.ctl`
reads.

Every deck holds the sources `vdd` (the converter's supply alone), `iref` and `vctl`, whose
voltage on `ctl` is Iin in µA, the outputs `d1` … `d8` and the input pin `inp`. The control
files print `name = value` lines, and each prints all its figures or none. A run that cannot
measure prints `Error: <file>: ...` and quits with exit status 1.

- `measure/ladder_dc.ctl` sweeps Iin over 0 … 11 µA in 50 nA steps and then over 120 nA in 2 nA
  steps around each crossing. Tk is the input at which Dk first rises through VDD/2, and every Dk
  must start low and cross inside the sweep. It also reads V(inp) at 9 µA and −I(vdd) at
  k + ½ µA, k = 0 … 8.
- `measure/ladder_ramp.ctl` needs `ladder_dc.ctl` first and the `.csparam` lines
  `ramp_ua_per_us`, `ramp_from_ua` (from 0 to 0.1 µA below T1), `lag_budget_lsb` and the flags
  `kick_x`, `kick_cas`, `kick_vbp`, `kick_vbn` (0 or 1). It runs the ramp from an operating point
  at `ramp_from_ua` to 11 µA with steps of 5 ns or less. The lag is the ramp's input at Dk's first
  rise through VDD/2 less Tk. A kick is a line's value there less its DC value at the same input,
  read from the coarse sweep, for p, vclamp, vlim and every flagged line. `lag_max_level` is the
  first level with the largest lag, and `lag_over_budget` counts the levels past the budget.
- `measure/ladder_iref.ctl` needs `.csparam iref_step_ua`. With Iin = 0 it steps `iref` by that
  much at 1 µs (1 ns edge) and follows level 1's sink current in `vms1` for 9 µs, at reltol 1e-5.
  The initial and final currents are operating points. The current must hold before the step and
  move in the step's sense. The overshoot is the peak past the final value in that sense (0 when
  there is none), and the settling time runs to the last time the current lies 1 % of the step
  away, which must come before 8 µs.
- `measure/ladder_step.ctl` steps Iin from k − ½ to k + ½ µA and back for every level, with 2 µs
  between edges and 1 ns edges, and takes the delay from each edge to Dk past VDD/2, which must
  come within 2 µs. `settle_ns` is the largest, and `settle_level` and `settle_rising` say where.
- `measure/ladder_window.ctl` needs the source `vforce`, which the window decks tie to every
  node, and the zero-volt sources `vmck` (copy k into the node) and `vmsk` (the node into sink k).
  For each k it sets Iin = k µA and sweeps the nodes over 0 … VDD in 5 mV steps. The edges are
  the highest node voltage below the trip where the sink leaves 0.5 % of its current at the trip
  and the lowest one above it where the copy does.

`bash tests/bench/ladder.sh` tests these contracts in 53 cases. Most run on a behavioural
stand-in (`tests/cases/ladder_standin.sp`) whose thresholds, first-order lags, kicks, second-order
unit current and node currents are known by hand. The others check that the committed decks are
the generator's output with the keep-alive stacks and the 20 µm capacitor, that `keep=0` writes
none of them, that a `keep` other than 0 or 1 writes no deck, and that `study/ladder_hand.ctl`
stops with a MISS when the deck's `keep_alive` flag is missing or garbled.
