# Output resistance and ratio error by hand

We set the hand formulas of *Current Mode Analog to Digital Converters Based on Current
Multiplication and Division Technique* (M.Sc. thesis, Dokuz Eylül University, 2007, sections 2.4,
3.3 and 3.4) against the sign-off bench of the six mirror cells. Both sides use the extracted
netlists at tt, 3.3 V and 37 °C with the bench's bias (iin and ibias 1 µA, outputs at VDD/2).
What we found:

- The output resistance follows from the small-signal model once every term is kept. With gmb
  the estimate lies within 0.6 % of the bench for the basic and cascode cells and the n Wilson,
  and 5.4 % above it for the p Wilson. Against the slope of out1 at VDD/2 (± 10 mV) five cells
  lie within 0.31 % and the p Wilson within 0.73 %, so the rest is the bench's secant over
  VDD/2 ± 0.1 V.
- The short forms that the thesis ends on fall well short. Eq. 3.7's r_ds4·r_ds2·g_m4 is 23 % (n)
  and 29 % (p) below the cascode cells, mostly because it drops g_mb4. Eq. 3.9 is 60 % (n) and
  75 % (p) below the Wilson cells. A factor of two comes from its r_in = r_ds1, while the bench's
  iin is ideal. The rest is g_mb3 and, in the p Wilson, the 6/7 upper devices, whose g_m is 1.58
  times the units'.
- The ratio error at VDD/2 comes from the Vds difference between out1 and the diode branch, not
  from Eq. 2.1's R_in/R_out. Eq. 2.2 reads 89 % (n) and 58 % (p) low for the basic cells, and
  Eq. 2.6 gives 5.2 (n) and 3.8 (p) times the bench's error for the cascode cells. The Vds term
  (below) has the right sign in all six cells and reads 19 to 34 % low, except for the Wilsons,
  where it reads 5 % and 108 % high. With the mean g_ds of the diode and out1's unit the basic
  cells come within 9 % (n) and 3 % (p).
- The wide-swing cascode holds its units 45 mV (n) and 175 mV (p) above Vdsat, where r_ds2 is only
  8.9 MΩ (n) and 109 MΩ (p). Its g_m2·r_ds2 is 58 (n) and 423 (p), against 1220 for the n basic's
  unit at 1.65 V. The n cascode's rout is thus 15 % of the n Wilson's, where the thesis expects
  a cascode to have about twice a Wilson's. With the 80 MΩ of the n Wilson's Q1 as r_ds2, the full form would give the n
  cascode about 93 GΩ.

## Devices and formulas

The devices carry the thesis's names (Figures 3.8 and 3.12). Q1 is the diode branch's unit and
Q2 out1's unit. In the cascode, Q3 and Q4 are the cascodes over Q1 and Q2. In the Wilson, Q3 is
the diode branch's upper device (gate and drain on iin) and Q4 out1's upper device, and Q2 is the
diode on the gate line. The thesis draws the plain cascode, while our cells draw the wide-swing
one. The output side is the same (Q2's gate and Q4's gate held), so Eq. 3.6 holds for both.

| cell | figure | thesis's form | parameters | full form, with gmb |
|---|---|---|---|---|
| basic | rout | r_ds2 (section 3.3) | g_ds of Q2 | the same |
| basic | ΔI/I | 1/(g_m·r_o), Eq. 2.2 | g_m of Q1, g_ds of Q2 | Vds term |
| cascode | rout | r_ds4·(r_ds2·g_m4), Eq. 3.7 | g_m4, g_ds4, g_ds2 | r_ds4·[1 + r_ds2·(g_m4 + g_mb4 + g_ds4)], Eq. 3.6 with R_s = r_ds2 |
| cascode | ΔI/I | 2/(g_m·r_o)², Eq. 2.6 | g_m and g_ds of Q2 | Vds term |
| Wilson | rout | r_ds4·(g_m1·r_ds1/2), Eq. 3.9 with r_in = r_ds1 | g_ds4, g_m1, g_ds1 | r_ds4·[1 + (g_m4·(1 + A) + g_mb4 + g_ds4)/(g_m2 + g_ds2)] |
| Wilson | ΔI/I | none given | | Vds term |

The gm·ro·ro form of the Wilson is Eq. 3.9's middle term with r_in infinite, r_ds4·g_m1·r_ds1.
In the full form, A = g_m1·r_ds1·(g_m3 + g_mb3 + g_ds3)/(g_m3 + g_ds3) is the gain from the gate
line to iin. With iin ideal, Q1's current is fixed, so its drain moves by −g_m1·r_ds1 times the
gate line, and Q3, whose current is fixed too, carries that to iin with its body effect added.

The Vds term is ΔI/I ≈ (V_out1 − V_iin)/(r_out·I_in), with both voltages taken from the rail and
r_out the full form. In the basic cell this is (VDD/2 − Vgs)·g_ds2/I_in. Where Q3 and Q4 match Q1
and Q2, out1 at V(iin) would give no error, so V(iin) is the match point in every style. Eq. 2.2 is
the same term with a difference of I/g_m (0.12 V in the n basic) in place of the bench's 0.88 V.

## Results

`signoff sim signoff/mirrors.toml CELL --corner tt` gave the bench's figures, and
`benches/study/ro_estimate.sp` with `benches/study/ro_estimate.awk` the estimates. Both ran on
2026-12-24 at 05:11 UTC, as under "How to rerun", in a clone of commit 93470bf with the working
tree of 05:07 UTC (p Wilson with 6/7 upper devices). At
tt, ratio_err_pct equals |unit_err_pct| in all six cells, so out1 is the worst output or ties with
it, and we compare the signed estimates with unit_err_pct.

Output resistance, in MΩ, with each estimate's error against the bench:

| cell | bench | thesis's form | error | gm·ro·ro | error | with gmb | error |
|---|---|---|---|---|---|---|---|
| n basic | 149.2 | 149.4 (r_ds2) | +0.15 % | | | 149.4 | +0.15 % |
| p basic | 706.0 | 707.2 (r_ds2) | +0.17 % | | | 707.2 | +0.17 % |
| n cascode | 10 454 | 8 083 (Eq. 3.7) | −22.7 % | 8 083 | −22.7 % | 10 513 | +0.56 % |
| p cascode | 256 077 | 181 630 (Eq. 3.7) | −29.1 % | 181 630 | −29.1 % | 257 406 | +0.52 % |
| n Wilson | 68 194 | 27 129 (Eq. 3.9) | −60.2 % | 54 258 | −20.4 % | 68 501 | +0.45 % |
| p Wilson | 486 018 | 120 212 (Eq. 3.9) | −75.3 % | 240 423 | −50.5 % | 512 495 | +5.4 % |

The deck's slope of out1 over VDD/2 ± 10 mV is 149.4, 707.2, 10 484, 258 192, 68 304 and
516 257 MΩ in the order of the table. The full form lies within 0.31 % of it in five cells and
0.73 % below it in the p Wilson, which we did not look into. The bench's secant lies 0.15 to
0.8 % below the slope, and 5.9 % below it in the p Wilson.

The p Wilson's gap comes from Q4, whose Vsd at VDD/2 is only 0.25 V above its Vsdsat of 0.25 V.
An ad hoc sweep of out1 on the extracted cell (tt, 3.3 V, reltol 1e-7, not committed) gives a
local slope of 679 GΩ at out1 = 1.55 V and 326 GΩ at 1.75 V, while Q4's g_ds rises from 5.6 to
11.7 nS as its Vsd falls from 0.60 to 0.40 V. The bench's secant divides 0.2 V by the current
gained over that span, so it follows the mean output conductance and lies below the slope at the
centre. With the 3/1 upper devices drawn before, Q4 sat 0.34 V above its Vsdsat and the gap was
2.8 %.

Ratio error, in %:

| cell | ratio_err_pct | unit_err_pct | thesis's form | error | Vds term | error |
|---|---|---|---|---|---|---|
| n basic | 0.775 | +0.775 | 0.0825 (Eq. 2.2) | −89 % | +0.588 | −24 % |
| p basic | 0.0876 | +0.0876 | 0.0365 (Eq. 2.2) | −58 % | +0.0707 | −19 % |
| n cascode | 0.0114 | +0.0114 | 0.0590 (Eq. 2.6) | +417 % | +0.00764 | −33 % |
| p cascode | 0.000294 | +0.000294 | 0.00112 (Eq. 2.6) | +281 % | +0.000194 | −34 % |
| n Wilson | 0.000150 | −0.000150 | none | | −0.000158 | +5.4 % |
| p Wilson | 0.0000851 | −0.0000851 | none | | −0.000177 | +108 % |

The Vds term takes r_out at VDD/2, but g_ds falls as Vds rises (Q1 of the n basic has 12.5 nS at
0.77 V, Q2 6.7 nS at 1.65 V), so the term misses part of the current gained between V(iin) and
VDD/2. With the mean g_ds of Q1 and Q2 the basic cells read +0.844 % (+9.0 %) and +0.0905 %
(+3.4 %). In the n Wilson, V(iin) = 1.758 V lies close to VDD/2 and the error is tiny. The Wilson
and p cascode errors are below 0.0004 %, only 8 to 30 times the bench's resolution at reltol
1e-7. The p Wilson's error is the smallest, about 8 times that resolution, so its Vds term at
twice the bench's figure says little.

![rout estimated against rout from the bench, log scale](ro-estimate.png)

The plot is `gnuplot doc/ro-estimate.gp` (gnuplot 6.0, 2026-12-24 05:30 UTC) on the figures of
the rout table, from the run of 05:11 UTC.

## Operating point

From `benches/study/ro_estimate.sp` at tt, 3.3 V, 37 °C, in the device's own sense:

| cell | device | g_m (µS) | g_mb (µS) | g_ds (nS) | Vgs (V) | Vds (V) | Vdsat (V) |
|---|---|---|---|---|---|---|---|
| n basic | Q1 | 8.113 | 2.652 | 12.53 | 0.772 | 0.772 | 0.212 |
| n basic | Q2 | 8.161 | 2.667 | 6.692 | 0.772 | 1.650 | 0.212 |
| n cascode | Q2 | 6.528 | 2.117 | 112.1 | 0.847 | 0.299 | 0.253 |
| n cascode | Q4 | 6.639 | 1.876 | 7.326 | 0.935 | 1.351 | 0.256 |
| n Wilson | Q1 | 8.113 | 2.652 | 12.53 | 0.772 | 0.772 | 0.212 |
| n Wilson | Q2 | 8.113 | 2.652 | 12.53 | 0.772 | 0.772 | 0.212 |
| n Wilson | Q3 | 8.227 | 2.008 | 10.79 | 0.986 | 0.986 | 0.218 |
| n Wilson | Q4 | 8.225 | 2.007 | 11.93 | 0.986 | 0.878 | 0.218 |
| p basic | Q1 | 3.873 | 1.926 | 2.206 | 1.150 | 1.150 | 0.339 |
| p basic | Q2 | 3.876 | 1.927 | 1.414 | 1.150 | 1.650 | 0.339 |
| p cascode | Q2 | 3.864 | 1.921 | 9.144 | 1.151 | 0.515 | 0.340 |
| p cascode | Q4 | 3.829 | 1.586 | 2.305 | 1.382 | 1.135 | 0.360 |
| p Wilson | Q1 | 3.873 | 1.926 | 2.205 | 1.150 | 1.150 | 0.339 |
| p Wilson | Q2 | 3.873 | 1.926 | 2.206 | 1.150 | 1.150 | 0.339 |
| p Wilson | Q3 | 6.121 | 2.148 | 1.982 | 1.405 | 1.405 | 0.250 |
| p Wilson | Q4 | 6.109 | 2.144 | 7.306 | 1.405 | 0.500 | 0.250 |

The deck also prints Q1 and Q3 of the cascode cells. V(iin) from the rail is 0.772, 0.847 and
1.758 V in the n cells and 1.150, 1.151 and 2.555 V in the p cells (basic, cascode, Wilson).

## How to rerun

From the project's root after `make views`, with `SPICE_USERINIT_DIR` as in `benches/README.md`:

```
signoff extract signoff/mirrors.toml mirror_n_basic mirror_n_cascode mirror_n_wilson \
  mirror_p_basic mirror_p_cascode mirror_p_wilson
bash benches/study/ro_estimate_cells.sh build/study/ro_cells.sp
ngspice -b benches/study/ro_estimate.sp | grep -E '^[a-z0-9_]+ = |^MISS' > build/study/ro_op.txt
for c in n_basic n_cascode n_wilson p_basic p_cascode p_wilson; do
  signoff sim -j 2 signoff/mirrors.toml mirror_$c --corner tt | grep ' tt: '; done > build/study/ro_sim.txt
awk -v compare=1 -f benches/study/ro_estimate.awk build/study/ro_op.txt build/study/ro_sim.txt
gnuplot doc/ro-estimate.gp
```

`ro_estimate_cells.sh` finds each device from the cell's ports (Q4 by its gate and its channel end
on out1, Q2 under Q4, and so on) and stops unless exactly one device fits each place. A repeat of
the block at 05:38 UTC gave the same figures and took 67 s, of which the six `signoff sim` runs
(each with its 40 mismatch samples) took 60 s and the deck 4 s. `bash tests/study/run.sh` checks the estimates against hand-worked figures, the
device search on a stand-in netlist and the deck on that stand-in.

Not run: corners other than tt, mismatch of the estimates, other supplies and temperatures, the
schematic netlists, and the outputs out2 and out3.
