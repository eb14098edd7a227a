# Study: cascode channel charge and the ramp lag at level 8

This study backs review row R4.1 in `doc/design_review.rst`. On the sawtooth's ramp
(s = 0.9 µA/µs), we asked whether level 8 of the default Wilson ladder, as first sized, lags its
DC threshold by more than `tran_vs_dc` allows (0.5 LSB). Our first speed budget counted only the
node's capacitance, not the channel charge of the eight cascode units, which then had the
ladder unit's size (W/L = 3/10). Those units sit in deep triode below the threshold and must
come out of it before the node can trip.

**Result: the lag is far past the limit, and larger than we first estimated.**

- With the bias lines held, level 8 lags 1.16 LSB with 3/10 cascodes (hand formula 1.20 LSB).
  Our first estimate was 0.85 LSB.
- With the improved Wilson's own bias lines, the released charge kicks the cascode gate line x.
  Through the Wilson loop it also lifts the sink gate line p. In the whole ladder this makes the
  lag grow with k, to 3.9 LSB at level 7. Level 8 does not trip before 12 µA, so on the
  0 … 9 µA sawtooth code 8 would be missing.
- A short-L cascode (3/1), the first fix we considered, is needed but not enough with the
  Wilson's lines, and level 8 lags 1.11 LSB. With 3/1 cascodes and x held it lags 0.46 LSB, and
  with x and p both held 0.43 LSB. That is still above the 0.3 LSB that the whole-ladder ramp
  bench allows a level.
- Without cascodes the lag is 0.25 LSB at every level.
- We had also expected a level-1 slice to show about 0.45 LSB and pass. With these sizes level 1
  lags 0.54 LSB with held lines and 0.64 LSB with the Wilson's, so a level-1 slice would
  already fail.

## What was run

```
SPICE_USERINIT_DIR=<folder with .spiceinit> ngspice -b benches/study/case1_level8_lag.sp
```

- Setup: ngspice-45, run from the project's root on 2026-12-24. The `.spiceinit` held
  `set num_threads=1` and `osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi`. Models
  `cornerMOShv.lib mos_tt`, 37 °C, VDD = 3.3 V.
- Time: 7.0 min wall, one thread.
- Result lines: every lag below is a `name = value` line of that run. The run ends with
  `MISS lad_c10_level8: no crossing of VDD/2 in the DC sweep or in the ramp below 12 uA` and
  `result = fail` (exit status 1). That miss is the case itself and stays in the deck.

Checks run on copies of the deck, which are not kept:
- Time step: the same deck with a 2 ns time step gave the same lags to 1e-4 LSB. An earlier
  slice-only version at 0.5 ns and reltol 1e-5 gave them to 1e-3 LSB.
- Ramp stopped at 7 µA: every level-8 slice printed `MISS` and the deck exited 1.
- Wrong model file name: ngspice stopped with a fatal error and exit status 1.

Not run: other corners (ss, ff), VDD = 3.0 V, mismatch, layout or wiring capacitance, the
wide-swing cascode input path (a basic p pair stands in), the trim network on the reference side,
the sawtooth's reset edge before the ramp (the ramp starts at rest at 0), and the inverter chain
past the first inverter and its load.

## The circuit (schematic level, plain SPICE)

- **Input:** an ideal current sink of Iin on a p diode, W/L = 20/2. It has Vsg 0.94 V at 9 µA
  at ss and 3.0 V (`benches/study/headroom_op.sp`, run the same day), so it is sized
  for the input path's 9 µA. A slice has one p copy of the same size, and a whole ladder has
  eight copies on one gate line.
- **Sink:** level k has k n units, W/L = 3/10, each under its own n cascode unit: W/L = 3/10
  (the ladder unit's size), 3/1 (short L), or none.
- **Bias:** an improved Wilson on IREF = 1 µA (ideal source), as in Figure 3.12 of *Current Mode
  Analog to Digital Converters Based on Current Multiplication and Division Technique* (M.Sc.
  thesis, Dokuz Eylül University, 2007). x is the diode stack at about
  2 Vgs (1.92 V with 3/10 cascodes, 1.69 V with 3/1) on every cascode gate. p (0.845 V) is on
  every sink gate. In the level-8 slices, 28 idle cascode + sink pairs with drains at 3.0 V stand
  for the other levels. A whole ladder has all 36 units on one Wilson. "Held" means 1 µF from the
  line to VSS (whole ladders) or an ideal source at the line's DC value (slices).
- **First inverter:** a current-limited inverter. A 1 µA p limiter sits over a p input (1/0.5), and
  an n input (1/0.5) sits over a diode-connected n unit (3/10), which gives one Vgs of level
  shift. It trips at N8 = 1.76 V. The level-8 cascodes are saturated from N8 = 1.04 V, so the trip
  point is inside the node's window. A plain inverter is its load.
- **Measurement:** T_dc is the input current at which the first inverter's output falls through
  VDD/2 in a DC sweep (5 nA steps, interpolated). T_ramp is the input current at the same
  crossing on a 0.9 µA/µs ramp from an operating point at Iin = 0. The ramp goes on to 12 µA, so
  that lags past 1 LSB can be measured. lag = T_ramp − T_dc, in LSB (1 LSB = 1 µA).

## Results (tt, 37 °C, 3.3 V, the run above)

### Level 8 alone (slices)

"Kick" is the bias line at the ramp's crossing minus its DC value.

| slice | cascode unit | bias lines | T_dc µA | T_ramp µA | lag LSB | x kick mV | p kick mV |
|---|---|---|---|---|---|---|---|
| `l8_c10` | 3/10 | Wilson | 7.973 | 10.938 | **2.97** | +92.7 | +43.0 |
| `l8_c10_cx5p` | 3/10 | Wilson, 5 pF on x | 7.973 | 10.221 | 2.25 | +72.9 | +31.0 |
| `l8_c10fix` | 3/10 | x, p ideal | 7.973 | 9.132 | 1.16 | — | — |
| `l8_c1` | 3/1 | Wilson | 7.973 | 9.012 | 1.04 | +18.6 | +12.2 |
| `l8_c1_cx5p` | 3/1 | Wilson, 5 pF on x | 7.973 | 8.610 | 0.64 | +11.8 | +6.9 |
| `l8_c1_xfix` | 3/1 | x ideal, p Wilson | 7.973 | 8.387 | 0.41 | — | — |
| `l8_c1_pfix` | 3/1 | x Wilson, p ideal | 7.971 | 8.394 | 0.42 | — | — |
| `l8_c1fix` | 3/1 | x, p ideal | 7.971 | 8.387 | 0.42 | — | — |
| `l8_none` | none | Wilson (p) | 8.024 | 8.275 | 0.25 | −4.8 | +0.8 |
| `l8_nonefix` | none | p ideal | 8.024 | 8.249 | 0.23 | — | — |

With ideal lines, the channel-charge term shows in level 8's lag: 1.16 LSB (3/10) against 0.42
(3/1) and 0.23 (no cascode). The Wilson's lines add the kick: 2.97 and 1.04 LSB.

The p line sets every unit's current. At 1 µA a unit's gm/Id is 6.6 /V (tt, 37 °C: an operating point of
one 3/10 diode at 1 µA, run the same day and not kept), so 1 mV on p moves T8 by 8 µA × 0.0066 = 0.05 LSB. The 12 mV kick of `l8_c1` is
worth about 0.6 LSB, which matches 1.04 − 0.42.

### The whole ladder (all eight levels on one Wilson and one input gate line)

| ladder | cascode unit | bias lines | k=1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| `lad_c10` | 3/10 | Wilson | 0.64 | 1.01 | 1.47 | 1.99 | 2.59 | 3.23 | 3.90 | **MISS** (> 4.03) |
| `lad_c10_held` | 3/10 | x, p held | 0.54 | 0.67 | 0.78 | 0.88 | 0.97 | 1.05 | 1.12 | 1.18 |
| `lad_c1` | 3/1 | Wilson | 0.35 | 0.41 | 0.51 | 0.62 | 0.74 | 0.86 | 0.99 | 1.11 |
| `lad_c1_dec20p` | 3/1 | Wilson, 20 pF on x and on p | 0.33 | 0.35 | 0.40 | 0.46 | 0.53 | 0.61 | 0.70 | 0.80 |
| `lad_c1_xheld` | 3/1 | x held, p Wilson | 0.33 | 0.34 | 0.38 | 0.40 | 0.43 | 0.44 | 0.46 | 0.46 |
| `lad_c1_held` | 3/1 | x, p held | 0.32 | 0.32 | 0.34 | 0.36 | 0.38 | 0.40 | 0.42 | 0.43 |
| `lad_none` | none | Wilson (p) | 0.25 | 0.25 | 0.24 | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 |

(lag in LSB. DC thresholds are 0.993 … 7.973 µA with cascodes and 1.003 … 8.024 µA without.)

The level-8 slices held the other levels idle, so they miss what the whole ladder shows. With
the Wilson's lines the lag grows about in proportion to k: each level that trips pushes its
cascodes' charge into x, and the Wilson loop lifts p for all later levels. With both lines held
the lag follows √(k), as the charge formula below predicts. 20 pF of decoupling on each line halves the effect, but it is
not enough.

## Hand calculation at one point (lag = √(2·s·Q), Q = C·ΔV + k·Qch)

Level 8, cascode 3/10, lines ideal (`l8_c10fix`). The deck's operating points at
Iin = T_dc − 100 nA (node low) and at T_dc (node at the trip point) give:

- **Node:** 27 fF of fixed capacitance: the p copy's drain junction and overlap, eight cascode
  drain junctions and overlaps, and the inverter's input gates. The node moves from 0.405 V to
  1.757 V, ΔV = 1.35 V, so C·ΔV = 36.3 fC. That is within the 45 fC of our first budget.
- **Cascode channel, per unit:** Cox·W·L = 137.5 fF (the model's `lp_cox`). Below threshold
  vgt = 0.880 V in deep triode, about Cox·W·L·vgt = 121 fC. At the trip point vgt = 0.298 V in
  saturation, about ⅔·Cox·W·L·vgt = 27 fC. ΔQch = 94 fC, about twice our first estimate of 50 fC.
- **Source node, per unit:** 2.95 fF of junction and overlap. The source moves 0.374 → 0.844 V,
  which gives 1.4 fC.
- **Total:** Q = 36.3 + 8 × (94 + 1.4) = 798 fC. Lag = √(2 × 0.9 A/s × 798 fC) = 1.20 µA = 1.20 LSB.
  Simulated: 1.16 LSB (`l8_c10fix`), and 1.18 LSB at level 8 of `lad_c10_held`, which adds the
  eight-copy gate line.

The same for 3/1 cascodes (`l8_c1fix`):
- ΔQch = 13.2 fF × 0.610 V − ⅔ × 13.2 fF × 0.052 V = 7.6 fC a unit.
- Q = 36.0 + 8 × (7.6 + 1.4) = 108 fC.
- Lag = 0.44 LSB by hand, 0.42 LSB simulated.

For level 1 with 3/10 cascodes, Q = 36.3 + 94 + 1.4 = 132 fC, so 0.49 LSB by hand. The gate
line's s·C_g/gm adds to it. The line holds nine 20/2 p devices of 97 fF each (0.88 pF), and one
of them has gm = 15.6 µS at 1 µA. Both come from an operating point of one device
(`benches/study/input_gate_op.sp`, tt, 37 °C, 3.3 V, ngspice-45, 2026-12-24). The term is
0.05 LSB, and the total about 0.54 LSB. `lad_c10_held` shows 0.54.

The hand formula runs 3 … 6 % high. Part of the charge is delivered along the DC curve just
below T_dc, where the node's output resistance is finite.

## What follows for adc8

`doc/adc8.md` carries these into the converter's design.

- Cascode units need a size of their own, apart from the ladder unit, and 3/1 cuts their
  channel charge about 12×. The library takes it as `gastrostim::mirror -wc WC -lc LC`.
- The charge that the tripping levels release reaches p through the Wilson loop, so every later
  level's threshold moves up during the ramp. Taking the cascode gates off x does not cure it,
  because the Wilson then oscillates (`doc/adc8.md`, under Speed). The converter keeps the
  cascodes on x with a compensation capacitor, and clamps every comparator node so that the
  cascodes keep their charge.
- The speed budget gains k·(ΔQch + C_src·ΔV_src) and a measured bias-line term. The node share
  alone (36 fC here) fits the first budget's 45 fC.
- Even with 3/1 cascodes and both lines held, levels 7 and 8 sit at 0.42 … 0.43 LSB at tt,
  against 0.3 LSB a level. The node's swing, the p copy's drain and the cascode size still need
  work at design time.
- The comparator cell's ramp bench must run level 8 with all eight units. A whole-ladder ramp
  bench with the real bias network must show every level, because one level alone does not
  show the bias-line term.
