# mirror_p_basic

`mirror_p_basic` is a basic current mirror of `sg13_hv_pmos` units, ratio {1 1 2 4}, in an ntap
ring. It is the mirror image of `mirror_n_basic` (`doc/cells/mirror_n_basic.md`) with the p unit
of the cascode cells. It sources, so the input and the outputs push current out. The ring cell
holds `mirror_p_basic_core`. Both are drawn by `cells/mirrors.tcl` (`make views`), and the
topology is in `lib/gastrostim/mirror.tcl`.

`mirror_p_basic vdd iin out1 out2 out3`

| port | carries |
|---|---|
| vdd | rail, bodies (n-well), ring, dummies |
| iin | Iin = 1 µA out, from the diode branch's drain and every unit's gate |
| out1, out2, out3 | 1 ×, 2 ×, 4 × Iin out |

Every device is one unit, W = 3 µm and L = 10 µm (30 µm² of gate). The cell holds 8 units in one
row (1 + 1 + 2 + 4, common centroid) with a dummy at each end and a row of dummies below and
above, 30 devices in all.

## Unit size

The p cell keeps the unit of the cascode cells (`doc/cells/mirror_n_cascode.md`). A 1:1 p pair of
3/10 units has σ 0.502 % over seeds 1…400, and of 5/10 units 0.478 %
(`benches/study/unit_pair_sigma.sp`, 2026-12-24 04:35 UTC, σ over N, the loop is in the n basic
cell's note). The 3/10 pair lies well inside the converter's 1.25 % rule and has three times
margin to the `p_basic_mc` row's 1.5 %, so the 5 % that a 5/10 unit would gain is not needed.

## Headroom by hand

From the operating point at VDD/2 (`mirror_window_styles.sp`, tt, 3.3 V, 04:43 UTC), the unit's
Vsg is VDD − V(iin) = 1.150 V, with Vov = 0.468 V and Vsdsat = 0.339 V. The hand estimate puts
the top of the window at VDD − Vsdsat = 2.96 V. With rout = 706 MΩ (sign-off, tt), 0.5 % of I1
would take 3.5 V of out1, so rout does not bound the window within 0 … VDD as it does in the n
basic.

The measured top lies at VDD − 0.42 V, where the unit's Vsd is still 80 mV above PSP's Vsdsat.
Of the 0.5 % lost from VDD/2 to that edge, rout accounts for about 0.17 % (1.23 V over
706 MΩ). The rest comes from the unit's gradual entry into triode. At the bottom, out1 holds its
current down to 0 V.

## DC runs of the schematic

We ran `benches/study/mirror_window_styles.sp` at ss (2026-12-24 04:33 UTC) and tt (04:43 UTC)
with Iin = 1 µA, out2 = out3 = VDD/2 and out1 swept over 0 … VDD in 1 mV steps. The window is the
range of out1 over which I1 stays within 0.5 % of I1(VDD/2). "Below" is the largest
|I1/I1(VDD/2) − 1| from 0 up to VDD/2. Node voltages are taken at VDD/2.

| corner | VDD | window bottom | window top | below | VDD − V(iin) | unit Vsdsat | I1 |
|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 0 V | 2.582 V | 0.164 % | 1.211 V | 0.344 V | 1.00052 µA |
| ss | 3.3 V | 0 V | 2.876 V | 0.189 % | 1.211 V | 0.344 V | 1.00075 µA |
| tt | 3.0 V | 0 V | 2.587 V | 0.164 % | 1.150 V | 0.339 V | 1.00065 µA |
| tt | 3.3 V | 0 V | 2.881 V | 0.190 % | 1.150 V | 0.339 V | 1.00088 µA |

The top tracks VDD (VDD − 0.418 … 0.424 V at ss, VDD − 0.413 … 0.419 V at tt), and VDD/2 stays
at least 1.08 V below it (ss, 3.0 V).

## Sign-off simulation on the extracted netlist

`signoff run signoff/mirrors.toml` ran in a clone of commit 93470bf after `make views`
(2026-12-24 04:22 UTC) and ended `SIGNOFF PASS`. The figures are from its
`build/signoff/mirrors/spec/table.md` and `values.csv`. The 40 mismatch samples run at tt.

| row | limit | tt | ss | ff | sf | fs | 40 samples | margin |
|---|---|---|---|---|---|---|---|---|
| p_basic_ratio | ≤ 2 % | 0.0876 % | 0.0748 % | 0.1010 % | 0.0942 % | 0.0811 % | | 95 % under (ff) |
| p_basic_mc | σ ≤ 1.5 % | | | | | | σ 0.506 % | 66 % under |
| p_basic_rout (stretch) | ≥ 100 MΩ | 706.0 MΩ | 703.9 MΩ | 707.9 MΩ | 706.9 MΩ | 704.9 MΩ | | 7.0 × (ss) |

At tt the ratio error is about a ninth of the n basic's. The p diode's Vsg of 1.15 V puts out1
at VDD/2 only 0.50 V from it (0.88 V in the n cell), and the p unit's rout is 4.7 times higher.

## Mismatch over 400 samples

`bash tools/mc.sh signoff/mirrors.toml mirror_p_basic 400 1 4` ran in the same clone
(2026-12-24 04:23:22 to 04:23:54 UTC), with sample k on seed k on the extracted netlist at tt and
σ taken with N − 1. The blocks are seeds 1…40 up to 361…400 of `build/mc/mirror_p_basic/values.txt`.

| σ, seeds 1…40 | σ, seeds 1…400 | σ of the ten 40-seed blocks | mean |
|---|---|---|---|
| 0.506 % | 0.474 % | 0.403 … 0.525 % | +0.051 % |

Seeds 1…40 give the sign-off's own figure. The 400-sample σ lies 6 % under the 3/10 pair's
0.503 % (over N − 1), which is about one standard error of the difference of two 400-sample
figures, so we read no circuit effect into it. The worst 40-seed block still leaves the row 65 %
to spare.

## How to rerun

The block in the n basic cell's note runs the sign-off and the window deck, which prints the p
figures as `p_basic_*`. The 400 samples are `bash tools/mc.sh signoff/mirrors.toml mirror_p_basic
400 1 4`, and the awk line there gives the blocks when its file name reads `mirror_p_basic`.

Not run: the sf and fs corners of the window, other temperatures and VDD = 3.6 V, the window on
the extracted netlist, mismatch on the window and at corners other than tt.
