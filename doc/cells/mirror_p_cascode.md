# mirror_p_cascode

`mirror_p_cascode` is a wide-swing (low-voltage) cascode current mirror of `sg13_hv_pmos` units,
ratio {1 1 2 4}, in an ntap ring. It is the mirror image of `mirror_n_cascode`
(`doc/cells/mirror_n_cascode.md`). It sources, so the input, the bias and the outputs all push
current out. The ring cell holds `mirror_p_cascode_core`. Both are drawn by `cells/mirrors.tcl`
(`make views`), and the topology is in `lib/gastrostim/mirror.tcl`.

`mirror_p_cascode vdd iin ibias out1 out2 out3`

| port | carries |
|---|---|
| vdd | rail, bodies (n-well), ring, dummies |
| iin | Iin = 1 µA out, from the diode branch's cascode drain and every unit's gate |
| ibias | 1 µA out, from the cascode gate line made by the bias stack |
| out1, out2, out3 | 1 ×, 2 ×, 4 × Iin out |

Every device is one unit, W = 3 µm and L = 10 µm (30 µm² of gate). The cell holds 8 units
(1 + 1 + 2 + 4, common centroid), 8 cascode units under them, a bias stack of 6 units in series
from vdd to ibias and dummies around them. The unit drains are the nodes x1 … x8, with x4 under
the diode branch and x5 under out1.

## Unit size

The p cell uses the n cell's unit, so that both arrays share one device and pitch. A 1:1 p pair
of 3/10 units at 1 µA has σ 0.538 % over seeds 1…40 and 0.502 % over seeds 1…400
(`benches/study/unit_pair_sigma.sp`, 2026-12-24, table and loop in the n cell's note). That is
well inside the converter's 1.25 % rule and the `p_cascode_mc` row's 1.5 %. The n unit sets the
size, and the p side has 2.5 × margin at 400 seeds. A smaller p unit would pass the cell row
(2/4 gives 1.359 % over seeds 1…40) but not the 1.25 % rule.

## Bias stack

Six units in series, every gate on ibias, bias the cascodes as in the n cell. VDD − V(ibias) is
the Vsg of about one unit at W/(6 L). We ran the stack study (`benches/study/cascode_bias.sp`) for
the n mirror only. For p, `mirror_window.sp` gives the unit a Vsd − Vsdsat of +175 mV (tt) and
+179 mV (ss). That is far more than the n cell's 45 mV, because the p unit runs at a larger
overdrive (0.47 V against 0.30 V). A shorter p stack would trade some of that margin for window
at the top. It was not run.

## Headroom by hand

We took the operating point from `mirror_window.sp` (tt, 3.3 V, 2026-12-24). The unit's Vsg is
VDD − V(iin) = 3.3 − 2.149 = 1.151 V, with Vov = 0.468 V and Vsdsat = 0.340 V. VDD − V(ibias) is
1.897 V. The cascode's Vsg is x − V(ibias) = 2.785 − 1.403 = 1.382 V (|Vt| 0.90 V with its source
at x), so the unit's Vsd is 0.515 V.

The usual hand estimate puts the top of a wide-swing cascode's window at VDD − (2 Vov + margin),
here 3.3 − (0.936 + 0.175) = 2.19 V. With PSP's Vsdsat it is VDD − (Vsd(unit) + Vsdsat(cascode))
= 3.3 − (0.515 + 0.360) = 2.42 V. The measured edge lies higher, at VDD − 0.52 V, for the reason
given in the n cell's note. The cascode still carries 1 µA in triode until x has moved far enough
to starve the unit. At the bottom, out1 holds its current down to 0 V (largest deviation 0.0014 %,
table below). The p cascode shows none of the n cell's impact-ionisation rise.

## DC runs of the schematic

We ran `benches/study/mirror_window.sp` on 2026-12-24 with Iin = ibias = 1 µA, out2 = out3 = VDD/2
and out1 swept over 0 … VDD in 1 mV steps. The window's top is the highest out1 voltage with I1
within 0.5 % of I1(VDD/2). "Below" is the largest |I1/I1(VDD/2) − 1| from 0 up to VDD/2. Node
voltages are taken at VDD/2, to ground.

| corner | VDD | window top | below | V(iin) | V(ibias) | x (diode) | x (out1) | unit Vsd − Vsdsat | I1 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 2.472 V | 0.0005 % | 1.788 V | 1.023 V | 2.477 V | 2.477 V | 179 mV | 1.0000 µA |
| ss | 3.3 V | 2.772 V | 0.0013 % | 2.088 V | 1.323 V | 2.777 V | 2.777 V | 179 mV | 1.0000 µA |
| tt | 3.0 V | 2.479 V | 0.0005 % | 1.849 V | 1.103 V | 2.485 V | 2.485 V | 175 mV | 1.0000 µA |
| tt | 3.3 V | 2.779 V | 0.0014 % | 2.149 V | 1.403 V | 2.785 V | 2.785 V | 175 mV | 1.0000 µA |

The top tracks VDD (VDD − 0.528 V at ss, VDD − 0.521 V at tt), and VDD/2 stays at least 0.97 V
below it (ss, 3.0 V). A tt run of the deck later on 2026-12-24 gave the same tt figures.

## Sign-off simulation on the extracted netlist

`signoff sim signoff/mirrors.toml mirror_p_cascode --corner tt` ran on 2026-12-24 at 02:09 UTC,
with the 40 mismatch samples at tt.

| figure | tt | 40 samples | row |
|---|---|---|---|
| ratio_err_pct | 0.00029 % | 0.088 … 0.973 % | p_cascode_ratio ≤ 0.5 % at every corner, met at tt |
| unit_err_pct | +0.00029 % | −0.973 … +0.878 %, σ 0.379 % | p_cascode_mc σ ≤ 1.5 %, met |
| rout_mohm | 256 077 MΩ | 248 370 … 266 690 MΩ | p_cascode_rout ≥ 1000 MΩ (stretch), met |

The full sign-off, `signoff run signoff/mirrors.toml` in a clean copy of the repository after
`make views` (2026-12-24 03:32 UTC), gives the same σ of 0.379 %, a worst ratio error of
0.00035 % over the five corners (ff) and a least rout of 253 062 MΩ (ss).

## Mismatch over 400 samples

The 40-sample σ of 0.379 % is a low draw of seeds, not a property of the circuit. Over 400 samples
the cell's σ is 0.458 % on the extracted netlist and 0.506 % on the schematic, against 0.50 % for
a 1:1 pair of the same unit. The cell's error compares out1's unit with the diode's unit, so a σ
equal to the pair's is what the circuit should show.

| run | σ, seeds 1…40 | σ, seeds 1…400 | σ of the ten 40-seed blocks |
|---|---|---|---|
| cell, extracted netlist | 0.379 % | 0.458 % | 0.379 … 0.498 % |
| cell, extracted netlist, `make mc` | 0.379 % | 0.458 % | 0.379 … 0.498 % |
| cell, schematic | 0.447 % | 0.506 % | 0.411 … 0.574 % |
| 1:1 p pair of 3/10 units | 0.545 % | 0.503 % | 0.413 … 0.556 % |

The runs, all at tt with sample k on seed k and σ taken with N − 1:

- Cell, extracted netlist: `signoff sim signoff/mirrors.toml mirror_p_cascode --corner tt
  --samples 400` in a clean clone of commit 2511ad7 on 2026-12-24, which printed a unit_err_pct
  σ of 0.458 % over 400 samples. We repeated it in a clean copy of the repository after
  `make views` (2026-12-24 03:30 UTC, `-j 2`) and got the same value for every sample.
- Cell, schematic: the same command with `--schematic` in that copy (2026-12-24 03:34 UTC).
- Cell, extracted netlist, `make mc`: `bash tools/mc.sh signoff/mirrors.toml mirror_p_cascode 400
  1 4` (the mc target on four jobs) in a clone of commit 93470bf after `make views`
  (2026-12-24 04:25 UTC), with the blocks taken from the per-seed figures in
  `build/mc/mirror_p_cascode/values.txt`. It gives the first row's figures to the digits shown.
- Pair: `benches/study/unit_pair_sigma.sp` with W/L = 3/10 over seeds 1…400, one run a seed as
  in the n cell's loop (2026-12-24 03:33 UTC). Over N rather than N − 1 it gives the
  0.538 % and 0.502 % of the unit size table.

A σ from 40 samples has a standard error of about 1/√(2 × 39) = 11 %. Seeds 1…40 read 17 % under
the 400-sample σ of the same run, about 1.5 standard errors low, and they are the lowest of its ten
40-seed blocks. The three 400-sample figures differ by at most 10 %. Each carries a standard
error of about 3.5 %, so a difference of two carries about 5 %, and 10 % is about two of those.
The extracted and schematic runs draw their mismatch independently (the per-sample errors of the
two runs correlate by −0.03). We read no circuit effect into these differences.

## How to rerun

The loops in the n cell's note ("How to rerun") run both cells, and `mirror_window.sp` prints the p
figures as `p_*`. The 400-sample runs are
`signoff sim signoff/mirrors.toml mirror_p_cascode --corner tt --samples 400`, with and without
`--schematic`, and `bash tools/mc.sh signoff/mirrors.toml mirror_p_cascode 400 1 4`. The awk line
in `doc/cells/mirror_n_basic.md` gives the 40-seed blocks of the last one with its file name
changed to `mirror_p_cascode`.

Not run: the sf and fs corners, other temperatures and VDD = 3.6 V, a p bias-stack study, the
window on the extracted netlist, mismatch on the window and at corners other than tt.
