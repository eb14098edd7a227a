# mirror_p_cascode

A wide-swing (low-voltage) cascode current mirror of `sg13_hv_pmos` units, ratio {1 1 2 4}, in an
ntap ring: the mirror image of `mirror_n_cascode` (doc/cells/mirror_n_cascode.md). It sources: the
input, the bias and the outputs all push current out. The ring cell holds `mirror_p_cascode_core`;
both are drawn by `cells/mirrors.tcl` (`make views`), topology in `lib/gastrostim/mirror.tcl`.

`mirror_p_cascode vdd iin ibias out1 out2 out3`

| port | carries |
|---|---|
| vdd | rail, bodies (n-well), ring, dummies |
| iin | Iin = 1 µA out; the diode branch's cascode drain and every unit's gate |
| ibias | 1 µA out; the cascode gate line, made by the bias stack |
| out1, out2, out3 | 1 ×, 2 ×, 4 × Iin out |

Sizes: every device is one unit, W = 3 µm, L = 10 µm (30 µm² of gate): 8 units (1 + 1 + 2 + 4, common
centroid), 8 cascode units under them, a bias stack of 6 units in series from vdd to ibias, dummies
around. Unit drains are nodes x1 … x8 (x4 under the diode branch, x5 under out1).

## Unit size
The same unit as the n cell, so that both arrays share one device and pitch. Run:
`benches/study/unit_pair_sigma.sp`, 2026-12-24 (table and loop in the n report): a 1:1 p pair of
3/10 units at 1 µA has σ 0.538 % over seeds 1…40 (0.502 % over 1…400), against the converter's
1.25 % rule and the `p_cascode_mc` row's 1.5 %. The n unit sets the size; the p side has 2.3 ×
margin. A smaller p unit would pass the cell row (2/4: 1.359 % over 1…40) but not the 1.25 % rule.

## Bias stack
Six units in series, every gate on ibias, as in the n cell: VDD − V(ibias) is the Vsg of about one
unit at W/(6 L). The stack study (`benches/study/cascode_bias.sp`) was run for the n mirror only;
for p, `mirror_window.sp` gives the unit's Vsd − Vsdsat = +175 mV (tt) and +179 mV (ss), far more
than the n cell's 45 mV, because the p unit runs at a larger overdrive (0.47 V against 0.30 V). A
shorter p stack would trade some of that margin for window at the top; not run.

## Headroom by hand (tt, 3.3 V, operating point from `mirror_window.sp`, 2026-12-24)
Unit Vsg = VDD − V(iin) = 3.3 − 2.149 = 1.151 V, Vov = 0.468 V, Vsdsat = 0.340 V; VDD − V(ibias) =
1.897 V; cascode Vsg = x − V(ibias) = 2.785 − 1.403 = 1.382 V (|Vt| 0.90 V with its source at x), so
the unit's Vsd = 0.515 V. Top of the window by §4.2: VDD − (2 Vov + margin) = 3.3 − (0.936 + 0.175) =
2.19 V; with PSP's Vsdsat, VDD − (Vsd(unit) + Vsdsat(cascode)) = 3.3 − (0.515 + 0.360) = 2.42 V.
The measured edge lies higher (VDD − 0.52 V), for the reason given in the n report: the cascode
still carries 1 µA in triode until x has moved enough to starve the unit. Bottom: out1 holds its
current down to 0 V (largest deviation 0.0014 %, table below; the p cascode shows none of the n
cell's impact-ionisation rise).

## DC runs of the schematic (`benches/study/mirror_window.sp`, 2026-12-24)
Iin = ibias = 1 µA, out2 = out3 = VDD/2, out1 swept 0 … VDD in 1 mV; window top = highest out1
with I1 within 0.5 % of I1(VDD/2); "below" = largest |I1/I1(VDD/2) − 1| from 0 to VDD/2; node
voltages at VDD/2, to ground.

| corner | VDD | window top | below | V(iin) | V(ibias) | x (diode) | x (out1) | unit Vsd − Vsdsat | I1 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 2.472 V | 0.0005 % | 1.788 V | 1.023 V | 2.477 V | 2.477 V | 179 mV | 1.0000 µA |
| ss | 3.3 V | 2.772 V | 0.0013 % | 2.088 V | 1.323 V | 2.777 V | 2.777 V | 179 mV | 1.0000 µA |
| tt | 3.0 V | 2.479 V | 0.0005 % | 1.849 V | 1.103 V | 2.485 V | 2.485 V | 175 mV | 1.0000 µA |
| tt | 3.3 V | 2.779 V | 0.0014 % | 2.149 V | 1.403 V | 2.785 V | 2.785 V | 175 mV | 1.0000 µA |

The top tracks VDD (VDD − 0.528 V at ss, VDD − 0.521 V at tt); VDD/2 stays ≥ 0.97 V below it
(ss, 3.0 V).

## Sign-off simulation on the extracted netlist
`signoff sim signoff/mirrors.toml mirror_p_cascode --corner tt`, 2026-12-24 02:09 UTC (it also ran
the 40 mismatch samples at tt):

| figure | tt | 40 samples | row |
|---|---|---|---|
| ratio_err_pct | 0.00029 % | 0.088 … 0.973 % | p_cascode_ratio ≤ 0.5 % at corners: met at tt |
| unit_err_pct | +0.00029 % | −0.973 … +0.878 %, σ 0.379 % | p_cascode_mc σ ≤ 1.5 %: met |
| rout_mohm | 256 077 MΩ | 248 370 … 266 690 MΩ | p_cascode_rout ≥ 1000 MΩ (stretch): met |

The cell's σ (0.379 %) is below the pair's (0.50 … 0.54 %). An ad hoc run of the schematic cell
with seeds 1…40 of mos_tt_mismatch (2026-12-24, not committed) gave 0.375 %, so the gap is the
circuit's, not the seeds': the cell runs both units at one Vsd (0.515 V) behind cascodes, the pair
its copy at 1.65 V against a diode at 1.15 V. Not studied further.

## How to rerun
The loops in doc/cells/mirror_n_cascode.md ("How to rerun") run both cells: `mirror_window.sp`
prints the p figures as `p_*`.

Not run: sf and fs corners, other temperatures and VDD = 3.6 V, a p bias-stack study, the window on
the extracted netlist, mismatch on the window.
