# Benches

Every mirror cell has a bench deck of its own name in this folder. The sign-off
(`signoff run signoff/mirrors.toml`) runs it on the cell's extracted netlist at the five corners of
`signoff/mirrors.limits.toml` and in 40 mismatch samples at tt. signoff supplies `.param vdd`, the
models, the temperature (37 °C), the seed and the cell's netlist. The deck holds only the cell, its
drive, a short description of the cell and the include of the one measurement, `measure/mirror.ctl`.

| bench | cell | drive | figures | rows served |
|---|---|---|---|---|
| `mirror_n_cascode.sp` | `mirror_n_cascode vss iin ibias out1 out2 out3`, ratio {1 1 2 4} | iin and ibias each sink 1 µA pushed in from vdd, and out1 … out3 sink from vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `n_cascode_ratio` (≤ 0.5 % at every corner), `n_cascode_mc` (σ ≤ 1.5 % over 40 samples), `n_cascode_rout` (≥ 1000 MΩ, stretch) |
| `mirror_p_cascode.sp` | `mirror_p_cascode vdd iin ibias out1 out2 out3`, ratio {1 1 2 4} | iin and ibias each source 1 µA into a sink to ground, and out1 … out3 source into vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `p_cascode_ratio` (≤ 0.5 % at every corner), `p_cascode_mc` (σ ≤ 1.5 % over 40 samples), `p_cascode_rout` (≥ 1000 MΩ, stretch) |
| `mirror_n_basic.sp` | `mirror_n_basic vss iin out1 out2 out3`, ratio {1 1 2 4} | iin sinks 1 µA pushed in from vdd, and out1 … out3 sink from vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `n_basic_ratio` (≤ 2 % at every corner), `n_basic_mc` (σ ≤ 1.5 % over 40 samples), `n_basic_rout` (≥ 100 MΩ, stretch) |
| `mirror_p_basic.sp` | `mirror_p_basic vdd iin out1 out2 out3`, ratio {1 1 2 4} | iin sources 1 µA into a sink to ground, and out1 … out3 source into vout1 … vout3 at VDD/2 | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `p_basic_ratio` (≤ 2 %), `p_basic_mc` (σ ≤ 1.5 %), `p_basic_rout` (≥ 100 MΩ, stretch) |
| `mirror_n_wilson.sp` | `mirror_n_wilson vss iin out1 out2 out3`, ratio {1 1 2 4} | as `mirror_n_basic.sp` | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `n_wilson_ratio` (≤ 0.5 %), `n_wilson_mc` (σ ≤ 1.5 %), `n_wilson_rout` (≥ 1000 MΩ, stretch) |
| `mirror_p_wilson.sp` | `mirror_p_wilson vdd iin out1 out2 out3`, ratio {1 1 2 4} | as `mirror_p_basic.sp` | `ratio_err_pct`, `unit_err_pct`, `rout_mohm` | `p_wilson_ratio` (≤ 0.5 %), `p_wilson_mc` (σ ≤ 1.5 %), `p_wilson_rout` (≥ 1000 MΩ, stretch) |

Each figure is printed as `name = value`:

- `ratio_err_pct` is the largest |Ij / ((rj / r0) Iin) − 1| × 100 over the outputs, with every output at VDD/2.
- `unit_err_pct` is (I1 / ((r1 / r0) Iin) − 1) × 100, the signed error of out1, the ratio-1 output.
- `rout_mohm` is dV / dI of out1 over VDD/2 ± 0.1 V in MΩ, with I the current into the out1 pin.

Here Ij is the current of output j in the cell's own direction (into the pin for an n cell, out of it
for a p cell), Iin is the DC value of the source iin, and r0, rj are the units of the diode branch
and of output j.

`xschem/mirror_*_tb.sch` draw the same six benches for a run from xschem. signoff does not read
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

`case1_level8_lag.sp` exits with status 1 by design. Its ladder with 3/10 cascodes does not trip
level 8 below 12 µA, so the deck ends with `MISS lad_c10_level8` and `result = fail`. It takes
about 8 CPU-minutes.

`wilson_bias_step.sp` prints `period_ns`, the time from the first to the third crossing of the
final value after 8 µs, only while the current still crosses it there. With `online=0` the
current does not settle, so only the swing (`imin_late_ua`, `imax_late_ua`) and `period_ns`
describe it. `clamp_probe.sp` takes under a CPU-minute.

Run them from the project's root after `make views`. `SPICE_USERINIT_DIR` names a folder whose
`.spiceinit` loads the PSP model on one thread:

```
mkdir -p /tmp/spinit && printf 'set num_threads=1\nosdi %s\n' \
  $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi > /tmp/spinit/.spiceinit
export SPICE_USERINIT_DIR=/tmp/spinit; set -o pipefail
for c in tt ss ff; do sed "s/ mos_tt\$/ mos_$c/" benches/study/cascode_bias.sp | ngspice -b \
  | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done
for c in ss tt; do sed "s/ mos_tt\$/ mos_$c/" benches/study/mirror_window.sp | ngspice -b \
  | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done
sed -e 's/^\.option seed=1$/.option seed=7/' -e 's/^\.param w_unit=2u l_unit=10u$/.param w_unit=3u l_unit=10u/' \
  benches/study/unit_pair_sigma.sp | ngspice -b
ngspice -b benches/study/case1_level8_lag.sp
for c in ss tt ff; do sed "s/ mos_tt\$/ mos_$c/" benches/study/headroom_op.sp | ngspice -b \
  | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done
ngspice -b benches/study/input_gate_op.sp
for c in tt ss ff; do for p in 'cx=1e-18 online=0' 'cx=1e-18 online=1' 'cx=1p online=1'; do
  sed -e "s/ mos_tt\$/ mos_$c/" -e "s/^\.param cx=1e-18 online=0\$/.param $p/" benches/study/wilson_bias_step.sp \
  | ngspice -b | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c $p: /"; done; done
ngspice -b benches/study/clamp_probe.sp
signoff extract signoff/mirrors.toml mirror_n_basic mirror_n_cascode mirror_n_wilson mirror_p_basic mirror_p_cascode mirror_p_wilson
bash benches/study/ro_estimate_cells.sh build/study/ro_cells.sp
ngspice -b benches/study/ro_estimate.sp | grep -E '^[a-z0-9_]+ = |^MISS' > build/study/ro_op.txt
awk -f benches/study/ro_estimate.awk build/study/ro_op.txt
```

The corner loops replace the `mos_tt` section of the model library line. The seed and the unit
size of `unit_pair_sigma.sp` are set by replacing its exact `.option seed=1` and `.param w_unit=2u
l_unit=10u` lines, and the case of `wilson_bias_step.sp` by replacing its exact `.param cx=1e-18
online=0` line. `doc/cells/mirror_n_cascode.md` gives the loop over seeds and sizes that computes
the pair σ.
