# mirror_n_wilson

`mirror_n_wilson` is an improved Wilson current mirror of `sg13_hv_nmos` units, ratio {1 1 2 4},
in a ptap ring. It is the four-transistor Wilson of the thesis (section 3.4, Figure 3.12) with
two more outputs. It sinks, so the input and the outputs take current in. The ring cell holds
`mirror_n_wilson_core`. Both are drawn by `cells/mirrors.tcl` (`make views`), and the topology is
in `lib/gastrostim/mirror.tcl`.

The devices carry the thesis's names, as in `doc/study-ro-estimate.md`. Q1 is the diode
branch's unit, with its gate on the line p and its drain on q. Q3 sits over it with its gate and
drain on iin, so V(iin) is two Vgs. Q2 is out1's unit, a diode on p, and Q4 over it has its gate
on iin and its drain on out1. Q1 carries Iin, so the loop through Q4 sets p, and Q2 copies
Q1's current into out1.

`mirror_n_wilson vss iin out1 out2 out3`

| port | carries |
|---|---|
| vss | rail, bodies, ring, dummies |
| iin | Iin = 1 µA in, to Q3's gate and drain and the gate of every upper device |
| out1 | Iin in, through Q4, the Wilson's own output |
| out2, out3 | 2 ×, 4 × Iin in, through upper devices on iin |

Every device is one unit, W = 5 µm and L = 10 µm, in the unit row and in the upper row. The cell
holds 8 units (1 + 1 + 2 + 4, common centroid) with their gates on p, 8 upper devices over them,
and dummies at the row ends and in a row below and above, 40 devices in all. The units of out2
and out3 have their drains on nodes of their own (x1, x2, x3, x6, x7, x8), each under its upper
device.

## Upper devices of the further outputs

Every upper device has its gate on iin, the top of the Wilson's input stack. No bias input or
extra current is needed. An upper device that carries one unit's current puts its source one
Vgs below iin, which is where Q3 puts q. Every unit under it thus sits at the Vds of Q1 and Q2,
one Vgs. At VDD/2 (tt, 3.3 V, run below) p is 0.7716 V, q 0.7717 V and the drain of an out2
unit 0.7716 V. That is why the ratio error stays below 0.0003 % at every corner. The further
outputs lie outside the loop and follow p.

`doc/adc8.md` biases the ladder's cascodes from the same node of its Wilson, which it calls x.
There, cascode gates moved to an ideal line at x's DC value made the Wilson oscillate
(`benches/study/wilson_bias_step.sp`, `online=0`).

The shared gate line gives the further outputs a wider window than out1 (see below). Q4's source
is p, one Vgs above vss, so out1 cannot go below it. The further outputs' uppers have their
sources on the units' drains, and those can fall well below one Vgs before the units lose current.

## Sizes

The unit size follows the n basic, 5/10 (`doc/cells/mirror_n_basic.md`). Its pair σ is 1.140 %
over seeds 1…400 against 1.201 % for 3/10. We ran two alternatives with the window deck
(`mirror_window_styles.sp`, below) and the bench on the schematic
(`signoff sim signoff/mirrors.toml mirror_n_wilson --corner tt,ss,ff,sf,fs --schematic --samples 0`):

- every device 3/10 (the drawn netlist with W = 3 µm, window runs 2026-12-24 04:33 UTC),
- 5/10 units under 3/1 upper devices (W = 3 µm and L = 1 µm in the upper row and the dummy row
  above it, window runs 04:40 UTC, bench 04:41 UTC, beside the drawn schematic at 04:41 UTC).

| figure | 3/10 throughout | 5/10 under 3/1 | 5/10 throughout (drawn) |
|---|---|---|---|
| V(iin) at VDD/2, tt / ss, 3.3 V | 1.921 / 2.044 V | 1.618 / 1.731 V | 1.758 / 1.876 V |
| out1 window bottom, tt / ss | 0.871 / 0.923 V | 0.775 / 0.824 V | 0.790 / 0.840 V |
| out2 window bottom, tt / ss | 0.539 / 0.563 V | 0.466 / 0.492 V | 0.488 / 0.514 V |
| rout_mohm, least of five corners | not run | 9 457 MΩ (ff) | 66 852 MΩ (ff) |
| ratio_err_pct, worst of five corners | not run | 0.0016 % (ff) | 0.00029 % (ss) |

The 5/10 unit lowers the stack by 0.16 V against 3/10 and moves out1's bottom down by 81 mV. The
3/1 upper device would give 15 mV more window and 0.14 V more room for the source on iin, at a
seventh of the rout. The rout row (≥ 1000 MΩ, stretch) would still be met. The long upper
device thus keeps the rout for the price of 15 mV of window.

## Headroom by hand

From the operating point at VDD/2 (`mirror_window_styles.sp`, tt, 3.3 V, 2026-12-24 04:43 UTC),
Q2's Vgs is V(p) = 0.772 V, with Vov = 0.220 V and
Vdsat = 0.212 V. Q4 has Vgs = 0.986 V (its source at p), Vds = 0.878 V and Vdsat = 0.218 V, and
V(iin) = 1.758 V.

The usual hand estimate puts the bottom of out1 where Q4 leaves saturation, at V(p) + Vdsat(Q4)
= 0.99 V. The measured edge lies lower, at 0.79 V. When Q4 enters triode, Q1 still has to carry
Iin, so the loop raises q and iin until Q4 again carries Q2's current. I1 then falls only through
Q1's output conductance as q rises. At the edge iin has risen to 2.36 V and Q4's Vds is about 18 mV.
Below the edge iin climbs steeply and reaches VDD = 3.0 V only 9 mV lower in out1. A real source
on iin that stops a few tenths of a volt under VDD moves the edge by less than that.

An out2 upper device leaves saturation at the same 0.99 V. Its unit, however, has 0.77 V of Vds
against a Vdsat of 0.21 V, and loses current only through its output conductance while the upper
device in triode pulls its drain down. An ad hoc sweep of out2 (tt, 3.3 V, not committed) shows
that drain at 0.47 V with out2 at 0.50 V, where I2 is 0.48 % low.

The source that feeds iin must hold 1 µA with its node at V(iin), which leaves it
VDD − 1.88 V = 1.12 V at ss and 3.0 V.

## DC runs of the schematic

We ran `benches/study/mirror_window_styles.sp` at ss (2026-12-24 04:33 UTC) and tt (04:43 UTC)
with Iin = 1 µA, the other outputs at VDD/2 and one output swept over 0 … VDD in 1 mV steps. A
window's bottom is the lowest voltage with the output's current within 0.5 % of its value at
VDD/2, as in `mirror_window.sp`. Both outputs stay within 0.5 % up to VDD. "Above" is out1's
largest |I1/I1(VDD/2) − 1| from VDD/2 up to VDD. The deck's iin source is ideal, so it follows
iin above VDD. The column "iin at VDD" gives the out1 voltage at which iin reaches VDD. The
other node voltages are taken at VDD/2.

| corner | VDD | out1 bottom | iin at VDD | out2 bottom | above | V(iin) | iin at out1's edge | Q4 Vds − Vdsat | I1 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 0.840 V | 0.833 V | 0.514 V | 0.011 % | 1.877 V | 2.511 V | 458 mV | 1.00000 µA |
| ss | 3.3 V | 0.840 V | 0.831 V | 0.514 V | 0.052 % | 1.876 V | 2.511 V | 608 mV | 1.00000 µA |
| tt | 3.0 V | 0.790 V | 0.781 V | 0.488 V | 0.016 % | 1.758 V | 2.360 V | 511 mV | 1.00000 µA |
| tt | 3.3 V | 0.790 V | 0.780 V | 0.488 V | 0.068 % | 1.758 V | 2.360 V | 661 mV | 1.00000 µA |

The bottoms do not move with VDD, and VDD/2 stays at least 0.66 V above out1's (ss, 3.0 V) and
0.98 V above out2's.

## Sign-off simulation on the extracted netlist

`signoff run signoff/mirrors.toml` ran in a clone of commit 93470bf after `make views`
(2026-12-24 04:22 UTC) and ended `SIGNOFF PASS`. The figures are from its
`build/signoff/mirrors/spec/table.md` and `values.csv`. The 40 mismatch samples run at tt.

| row | limit | tt | ss | ff | sf | fs | 40 samples | margin |
|---|---|---|---|---|---|---|---|---|
| n_wilson_ratio | ≤ 0.5 % | 0.00015 % | 0.00029 % | 0.00002 % | 0.00022 % | 0.00007 % | | 1700 × under (ss) |
| n_wilson_mc | σ ≤ 1.5 % | | | | | | σ 0.907 % | 40 % under |
| n_wilson_rout (stretch) | ≥ 1000 MΩ | 68 194 MΩ | 68 929 MΩ | 66 852 MΩ | 68 640 MΩ | 67 603 MΩ | | 67 × (ff) |

At tt the ratio error is only 15 to 30 times the bench's resolution
(`doc/study-ro-estimate.md`), and at ff it is smaller still, so the order of the corners means
little.

## IREF step

`benches/mirror_n_wilson_step.sp` steps iin from 1.00 to 1.02 µA at 1 µs (1 ns edge) with out1
held at VDD/2, and `benches/measure/step.ctl` reads the overshoot and the 1 % settling time of
I1 (`benches/README.md`). The rows are our own, in `signoff/mirrors.toml`. The figures are from
`signoff run signoff/mirrors.toml` in a clone of commit 93470bf with the working tree of
2026-12-24 05:07 UTC after `make views` (run 05:08 UTC, `SIGNOFF PASS`), on the extracted
netlist. `signoff sim signoff/mirrors.toml mirror_n_wilson_step --corner tt` in the same clone
(05:10 UTC) gave the same tt figures.

| row | limit | tt | ss | ff | sf | fs | margin |
|---|---|---|---|---|---|---|---|
| n_wilson_step_overshoot | ≤ 10 % | 1.477 % | 1.384 % | 1.566 % | 1.431 % | 1.523 % | 6.4 × under (ff) |
| n_wilson_step_settle | ≤ 2 µs | 0.482 µs | 0.476 µs | 0.488 µs | 0.479 µs | 0.485 µs | 4.1 × under (ff) |

The response is slightly underdamped at every corner and spreads by only 2.6 % in settling time.
The cell has no capacitor, so the gates of the eight 5/10 upper devices (400 µm² on iin) are
the loop's compensation. The p Wilson needed 6/7 upper devices to meet the same rows
(`doc/cells/mirror_p_wilson.md`).

## Mismatch over 400 samples

`bash tools/mc.sh signoff/mirrors.toml mirror_n_wilson 400 1 4` ran in the same clone
(2026-12-24 04:23:54 to 04:24:29 UTC), with sample k on seed k on the extracted netlist at tt and
σ taken with N − 1. The blocks are seeds 1…40 up to 361…400 of
`build/mc/mirror_n_wilson/values.txt`.

| σ, seeds 1…40 | σ, seeds 1…400 | σ of the ten 40-seed blocks | mean |
|---|---|---|---|
| 0.907 % | 1.085 % | 0.907 … 1.228 % | −0.069 % |

Seeds 1…40 give the sign-off's own figure, and they are the lowest of the ten blocks, 16 % under
the 400-sample σ. The cell's error compares Q2 with Q1, so its σ should be that of a 5/10 pair,
1.141 % over N − 1. The 400-sample σ lies 5 % under it, about one standard error of the
difference of two 400-sample figures, and we read no circuit effect into that. The highest block leaves the row 18 % to spare.

## How to rerun

From the project's root after `make views`, with `SPICE_USERINIT_DIR` as in the n basic cell's
note:

```
signoff run signoff/mirrors.toml
signoff sim signoff/mirrors.toml mirror_n_wilson_step --corner tt
bash tools/mc.sh signoff/mirrors.toml mirror_n_wilson 400 1 4
for c in ss tt; do sed "s/ mos_tt\$/ mos_$c/" benches/study/mirror_window_styles.sp | ngspice -b \
  | grep -E '^n_wilson_|^MISS' | sed "s/^/$c /"; done
mkdir -p build/study
sed 's/ w=5u / w=3u /' build/views/mirror_n_wilson.spice > build/study/mirror_n_wilson_w3.spice
sed -E '/^XM(2[1-9]|3[0-9]|40) /s/ w=5u l=10u / w=3u l=1u /' build/views/mirror_n_wilson.spice \
  > build/study/mirror_n_wilson_up31.spice
for n in w3 up31; do for c in ss tt; do
  sed -e "s/ mos_tt\$/ mos_$c/" -e "s|build/views/mirror_n_wilson.spice|build/study/mirror_n_wilson_$n.spice|" \
    benches/study/mirror_window_styles.sp | ngspice -b | grep -E '^n_wilson_|^MISS' | sed "s/^/$n $c /"
done; done
signoff sim -j 3 signoff/mirrors.toml mirror_n_wilson --corner tt,ss,ff,sf,fs --schematic --samples 0
cp build/study/mirror_n_wilson_up31.spice build/views/mirror_n_wilson.spice
signoff sim -j 3 signoff/mirrors.toml mirror_n_wilson --corner tt,ss,ff,sf,fs --schematic --samples 0
make views
```

The awk line of the n basic cell's note gives the blocks with its file name changed to
`mirror_n_wilson`. XM21 … XM40 of the netlist are the upper row and the dummy row above it. The
3/10 window runs were made with the p Wilson's and the n basic's alternatives in the same deck,
which share no node with this cell but vdd.

Not run: the sf and fs corners of the window, other temperatures and VDD = 3.6 V, the window on
the extracted netlist, mismatch on the window and at corners other than tt, a window with a real
source on iin, and out3's window. The step ran only at 3.3 V without mismatch, on out1, and for
the one step size of 2 %.
