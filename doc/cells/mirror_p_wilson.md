# mirror_p_wilson

`mirror_p_wilson` is an improved Wilson current mirror of `sg13_hv_pmos` units, ratio {1 1 2 4}, in
an ntap ring. It is the mirror image of `mirror_n_wilson` (`doc/cells/mirror_n_wilson.md`), with
wider and shorter upper devices (6/7 against the n cell's 5/10). It sources, so the input and the
outputs push current out. The ring cell holds `mirror_p_wilson_core`. Both are drawn by
`cells/mirrors.tcl` (`make views`), and the topology is in `lib/gastrostim/mirror.tcl`. The device
names Q1 … Q4 and the nodes p and q are those of the n cell's note.

`mirror_p_wilson vdd iin out1 out2 out3`

| port | carries |
|---|---|
| vdd | rail, bodies (n-well), ring, dummies |
| iin | Iin = 1 µA out, from Q3's gate and drain and the gate of every upper device |
| out1 | Iin out, through Q4, the Wilson's own output |
| out2, out3 | 2 ×, 4 × Iin out, through upper devices on iin |

The units are W = 3 µm and L = 10 µm, the unit of the cascode cells. The upper devices are
W = 6 µm and L = 7 µm (`-wc 6 -lc 7`). The cell holds 8 units (1 + 1 + 2 + 4, common centroid)
with their gates on p, 8 upper devices under them and dummies at the row ends and in a row above
and below, 40 devices in all. The upper row and the dummy row beside it are 6/7, the other two
rows 3/10. The extracted cell measures 5165 µm².

Every upper device has its gate on iin, as in the n cell, so every unit sits at one Vsg. At
VDD/2 (tt, 3.3 V, run below) p lies 1.1500 V below VDD, q 1.1504 V and the drain of an out2 unit
1.1500 V.

## Upper device size

The gates of all eight upper devices hang on iin, the node on which the loop closes (x in
`doc/adc8.md`). The cell has no capacitor, so their gate capacitance is the loop's compensation.
With the 3/1 upper devices drawn before, out1 overshot by 334 % at ff and 320 % at ss on the
IREF step of `benches/mirror_p_wilson_step.sp` (1.00 to 1.02 µA), against at most 10 % in the row
`p_wilson_step_overshoot`.

We drew the cell with each upper size below by changing `-wc` and `-lc` in `cells/mirrors.tcl`,
and ran the step bench on the extracted cell at ff and ss, the DC bench on it at ss, and
`benches/study/mirror_window_styles.sp` at ss on the schematic (2026-12-24, 05:19 to 05:33 UTC,
loop under "How to rerun"). The window figures are at VDD = 3.0 V. "iin at 0 V" is the out1
voltage at which iin reaches ground, which sets out1's usable top (next section). The gate area is
that of the eight devices on iin.

| upper W/L | gate on iin | overshoot ff / ss | settle ff / ss | rout, ss | out1 top | iin at 0 V | Q4 Vsd − Vsdsat |
|---|---|---|---|---|---|---|---|
| 3/1 (drawn before) | 24 µm² | 334 / 320 % | 0.89 / 0.89 µs | 184 GΩ | 1.786 V | 1.773 V | +126 mV |
| 3/4 | 96 µm² | 73 / 70 % | 0.68 / 0.68 µs | 195 GΩ | 1.774 V | 1.713 V | +25 mV |
| 6/2 | 96 µm² | 120 / 115 % | 0.64 / 0.62 µs | 430 GΩ | 1.786 V | 1.772 V | +123 mV |
| 3/7 | 168 µm² | 17.6 / 16.0 % | 0.72 / 0.73 µs | 50.8 GΩ | 1.764 V | 1.640 V | −49 mV |
| 4/6 | 192 µm² | 17.6 / 16.2 % | 0.69 / 0.70 µs | 196 GΩ | 1.773 V | 1.700 V | +10 mV |
| 6/5 | 240 µm² | 13.4 / 12.0 % | 0.70 / 0.69 µs | 422 GΩ | 1.780 V | 1.742 V | +65 mV |
| 6/7 (drawn) | 336 µm² | 8.5e-6 / 8.7e-6 % | 0.71 / 0.76 µs | 343 GΩ | 1.776 V | 1.721 V | +35 mV |
| 6/8 | 384 µm² | 4.0e-6 / 5.4e-6 % | 1.14 / 1.17 µs | 294 GΩ | 1.774 V | 1.710 V | +21 mV |
| 3/10 | 240 µm² | 0.095 / 2.8e-5 % | 0.53 / 0.72 µs | 11.9 GΩ | 1.753 V | 1.540 V | −118 mV |

More gate on iin calms the loop, and so does less g_m in the upper devices. At the same 240 µm², 6/5
overshoots by 12 to 13 % and the weaker 3/10 hardly at all. Of the sizes run, 6/7, 6/8 and 3/10 meet
the overshoot row, and 6/7 keeps the most rout and window of the three. Every size meets the
settling row. With 6/7 and 6/8, I1 does not overshoot at all. Their figure of about 1e-5 % of the
20 nA step is 2e-15 A, at the transient's abstol of 1e-15 A. 6/8 settles about 55 % slower than 6/7.
3/7 and 3/10 put Q4 in triode at VDD/2 on a 3.0 V supply at ss, and cut the rout to 51 and 12 GΩ.
Sizes between 6/5 and 6/7 were not run.

An ad hoc operating point (tt, 3.3 V, cgg summed over XM22 … XM29 of the schematic netlist, and of
the same netlist with the upper rows set to 3/1, not committed) gives 1.05 pF of gate on iin with
6/7 and 66 fF with 3/1. In another run, with the 3/1 upper devices and an ideal capacitor from iin
to vdd, both step rows held from about 0.47 to 1.14 pF. A capacitor of 0.7 pF in the kit's MIM
(1.5 fF/µm²) would take about 465 µm², but the library cannot draw a capacitor yet.

Wider upper devices cannot be drawn. With 8/4 or 10/1, `gastrostim::ring` refuses the cell, because
the deepest pmos then lies 21.28 µm or 23.28 µm inside the ntap ring, past the kit's 20.0 µm to a
tie (LU.a). A 7/7 row is refused at 20.28 µm and a 6.5/7 row is drawn (`make views` alone,
05:34 UTC), so the ring allows upper devices between 6.5 and 7 µm wide at most.

The 6/7 devices cost 751 µm² (17 %) against the 4414.2 µm² of the 3/1 cell. At ss and 3.0 V they
lower out1's usable top from 1.773 to 1.721 V and leave the sink on iin 0.29 V above ground
instead of 0.48 V. The rout at ss rises from 184 to 343 GΩ.

## Headroom by hand

From the operating point at VDD/2 (`mirror_window_styles.sp`, tt, 3.3 V, 2026-12-24 05:10 UTC),
Q2's Vsg is 1.150 V, with Vov = 0.468 V and Vsdsat = 0.339 V. Q4 has Vsg = 1.405 V,
Vsd = 0.500 V and Vsdsat = 0.250 V, and VDD − V(iin) is 2.555 V.

The usual hand estimate puts the top of out1 where Q4 leaves saturation, at
VDD − (Vsg(Q2) + Vsdsat(Q4)) = 3.3 − 1.400 = 1.90 V. The measured 0.5 % edge lies higher, at
2.138 V, for the reason given in the n cell's note. The loop drives iin down until Q4 carries
Q2's current in triode. Here, however, iin passes ground first, at out1 = 2.115 V, so the sink
on iin sets the top. The deck's ideal source follows iin to 2.55 V below ground at the edge (tt,
3.3 V). The top is thus VDD − 1.19 … 1.20 V at tt and VDD − 1.25 … 1.28 V at ss.

The further outputs reach VDD − 0.43 V, because their units can give up Vsd below one Vsg before
they lose current. At the bottom, both hold their current down to 0 V.

The sink that draws 1 µA from iin must work with its node 2.71 V below VDD at ss, which is
0.29 V above ground on a 3.0 V supply. That leaves room for one saturated n device (the n
Wilson's 5/10 unit has a Vdsat of 0.21 V at tt) but not for a cascoded sink.

## DC runs of the schematic

We ran `benches/study/mirror_window_styles.sp` at ss and tt (2026-12-24 05:10 UTC) with
Iin = 1 µA, the other outputs at VDD/2 and one output swept over 0 … VDD in 1 mV steps. A
window's top is the highest voltage with the output's current within 0.5 % of its value at
VDD/2. "Below" is out1's largest |I1/I1(VDD/2) − 1| from 0 up to VDD/2. The column "iin at 0 V"
gives the out1 voltage at which iin reaches ground. The other node voltages are taken at VDD/2.

| corner | VDD | out1 top | iin at 0 V | out2 top | below | VDD − V(iin) | Q4 Vsd − Vsdsat | I1 |
|---|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 1.776 V | 1.721 V | 2.568 V | 0.00022 % | 2.711 V | 35 mV | 1.00000 µA |
| ss | 3.3 V | 2.076 V | 2.046 V | 2.868 V | 0.00013 % | 2.710 V | 185 mV | 1.00000 µA |
| tt | 3.0 V | 1.838 V | 1.800 V | 2.575 V | 0.00015 % | 2.556 V | 100 mV | 1.00000 µA |
| tt | 3.3 V | 2.138 V | 2.115 V | 2.875 V | 0.00012 % | 2.555 V | 250 mV | 1.00000 µA |

With iin held at or above ground, out1's top is 1.721 V at ss and 3.0 V, 0.22 V above VDD/2.
That is the thinnest window of the six mirror cells. out2's top stays 1.07 V above VDD/2.

## Sign-off simulation on the extracted netlist

`signoff run signoff/mirrors.toml` ran in a clone of commit 93470bf with the working tree of
2026-12-24 05:07 UTC, after `make views` (run 05:08 UTC), and ended `SIGNOFF PASS`. The figures
are from its `build/signoff/mirrors/spec/table.md` and `values.csv`. Every corner is at 3.3 V,
and the 40 mismatch samples run at tt.

| row | limit | tt | ss | ff | sf | fs | 40 samples | margin |
|---|---|---|---|---|---|---|---|---|
| p_wilson_ratio | ≤ 0.5 % | 0.000085 % | 0.000100 % | 0.000072 % | 0.000079 % | 0.000092 % | | 5000 × under (ss) |
| p_wilson_mc | σ ≤ 1.5 % | | | | | | σ 0.488 % | 67 % under |
| p_wilson_rout (stretch) | ≥ 1000 MΩ | 486 018 MΩ | 343 002 MΩ | 571 599 MΩ | 532 333 MΩ | 425 659 MΩ | | 343 × (ss) |
| p_wilson_step_overshoot | ≤ 10 % | 9.7e-6 % | 8.7e-6 % | 8.5e-6 % | 9.7e-6 % | 9.1e-6 % | | 10⁶ × under (tt) |
| p_wilson_step_settle | ≤ 2 µs | 0.731 µs | 0.758 µs | 0.706 µs | 0.718 µs | 0.744 µs | | 62 % under (ss) |

The overshoot figures lie at the transient's abstol, as in the size table above, so out1 does not
overshoot at any corner. The settling time spreads by 7 % over the corners.

The rout spreads by 67 % over the corners, against 19 % with the 3/1 upper devices and 3 % in the
n Wilson. It is least at ss, where Q4 also has the smaller margin over Vsdsat of the two corners
run in the window deck (185 mV against 250 mV at tt, 3.3 V). `doc/study-ro-estimate.md` shows
Q4's g_ds doubling over the bench's VDD/2 ± 0.1 V at tt. We did not look at Q4 at the other
corners.

## Mismatch over 400 samples

`bash tools/mc.sh signoff/mirrors.toml mirror_p_wilson 400 1 3` ran in the same clone
(2026-12-24 05:08:54 to 05:09:47 UTC), with sample k on seed k on the extracted netlist at tt and
σ taken with N − 1. The blocks are seeds 1…40 up to 361…400 of
`build/mc/mirror_p_wilson/values.txt`.

| σ, seeds 1…40 | σ, seeds 1…400 | σ of the ten 40-seed blocks | mean |
|---|---|---|---|
| 0.488 % | 0.486 % | 0.354 … 0.609 % | +0.028 % |

Seeds 1…40 give the sign-off's own figure, which lies in the middle of the ten blocks and within
0.3 % of the 400-sample σ. The 400-sample σ lies 3 % under the 3/10 pair's 0.503 % (over N − 1),
within one standard error of the difference, so we read no circuit effect into it. With the 3/1
upper devices the same seeds gave 0.479 % (run at 04:24 UTC). The draws change with the device
sizes, so the two figures agree within their noise. The highest block (seeds 161…200) leaves the row
59 % to spare.

## How to rerun

From the project's root after `make views`, with `SPICE_USERINIT_DIR` as in the n basic cell's
note:

```
signoff run signoff/mirrors.toml
bash tools/mc.sh signoff/mirrors.toml mirror_p_wilson 400 1 3
for c in ss tt; do sed "s/ mos_tt\$/ mos_$c/" benches/study/mirror_window_styles.sp | ngspice -b \
  | grep -E '^p_wilson_|^MISS' | sed "s/^/$c /"; done
mkdir -p build/study && cp cells/mirrors.tcl build/study/mirrors.tcl.drawn
for s in "3 1" "3 4" "6 2" "3 7" "4 6" "6 5" "6 7" "6 8" "3 10" "8 4" "10 1"; do
  set -- $s; echo "upper $1/$2"
  sed -E "/-name mirror_p_wilson_core/s/-wc [0-9.]+ -lc [0-9.]+ /-wc $1 -lc $2 /" \
    build/study/mirrors.tcl.drawn > cells/mirrors.tcl
  make views > build/study/views_$1_$2.log 2>&1 || { grep -m1 'inside the ring' build/study/views_$1_$2.log; continue; }
  signoff extract signoff/mirrors.toml mirror_p_wilson
  signoff sim -j 2 signoff/mirrors.toml mirror_p_wilson_step --corner ff,ss
  signoff sim -j 2 signoff/mirrors.toml mirror_p_wilson --corner ss --samples 0
  sed "s/ mos_tt\$/ mos_ss/" benches/study/mirror_window_styles.sp | ngspice -b | grep -E '^p_wilson_.*_vdd30 |^MISS'
done
cp build/study/mirrors.tcl.drawn cells/mirrors.tcl && make views
```

The awk line of the n basic cell's note gives the blocks with its file name changed to
`mirror_p_wilson`. The step bench exits with status 1 where a row fails, which the loop passes over.
The size runs of the table were made with the same simulation commands, and the loop as printed was
run again for 6/7 and 8/4 (05:45 UTC) with the same figures and refusal. The window runs share the
deck with the other three cells, which share no node with this cell but vdd.

Not run: the sf and fs corners of the window, other temperatures and VDD = 3.6 V, the window on
the extracted netlist, mismatch on the window and at corners other than tt, a window with a real
sink on iin, and out3's window. The step ran only at 3.3 V without mismatch, on out1, and for the
one step size of 2 %. The size attempts ran the step at ff and ss only.
