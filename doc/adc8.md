# adc8

adc8 is the eight-level clockless current-multiplication converter that digitises the
slow-wave signal in the gastric pacing implant. It runs at 3.3 V on thick-oxide `sg13_hv_nmos`
and `sg13_hv_pmos`. An input current of 0 … 9 µA is compared at once with eight multiples of a
1 µA unit current, and the eight comparators give a thermometer code D1 … D8, with Dk = 1 when
Iin > k · Iu. The circuit follows the multiplication converter of *Current Mode Analog to
Digital Converters Based on Current Multiplication and Division Technique* (M.Sc. thesis,
Dokuz Eylül University, 2007), Chapter 3.

adc8 is not built yet. The library call `gastrostim::adc8` exists but stops with "not written
yet", and there is no cell, schematic or layout of the converter. Its comparator and comparator
bias cells are drawn (`doc/cells/comparator.md`), and its whole ladder runs at schematic level in
the ladder decks `benches/ladder_{ramp,window,step}_<style>.sp`, which `benches/ladder_gen.tcl`
writes. The ladder's results are in full in `doc/study-ladder-ramp.md`, and an earlier study of
level 8 in `doc/study-case1-cascode-charge.md`.

## How it works

```
            VDD ────────────────┬──────────────┬─────────── ... ──┐
                                │              │                  │
   IIN ─►[n diode]──►[n out]──►[p diode]  [p copy 1]  ...    [p copy 8]     input path
                                               │ Iin              │ Iin
                                         N1 ───┤            N8 ───┤
                                               │ 1·Iu             │ 8·Iu    reference ladder
   IREF ─►[n diode + trim]════════════►[1 unit]   ...        [8 units]
            TRIM[3:0]                          │                  │
            VSS ───────────────────────────────┴──────── ... ─────┘
   Nk ─► current-limited inverter ─► inverters ─► Dk
```

- **Reference ladder.** IREF enters a diode of unit devices. Level k takes k units of the same
  common-centroid array as its current sink. Every multiple passes through one mirror stage, so
  the error of level k is the mean of k unit errors rather than a sum of chained stage errors.
  The thesis (section 3.2) builds each multiple from a copy of the level below. The call will
  take that form as `-ladder chain`, for a measured comparison only.
- **Input path.** IIN enters an n diode, and one n output feeds a p diode whose p copies give
  each level its own copy of Iin. The two stages are common to all levels, so their error is a
  gain error, which the trim removes. At its own threshold the level-k copy carries k µA, and
  the path carries up to 9 µA. The input path therefore has its own devices sized for 9 µA, not
  the 1 µA ladder unit (see Headroom).
- **Keep-alive.** A stack of three 0.44/10 p devices on the p bias diode pushes about 58 nA into
  IIN, and a stack of three 0.44/10 n devices on the unit gate line takes about 43 nA off every
  node. The input path then never rests at zero current, which would make level 1 lag past its
  budget on a ramp that starts from rest (see Speed).
- **Comparator node.** Node Nk is the drain of the p copy and of the k-unit sink, as in the
  bit cell of the thesis (section 3.2, Figure 3.3). Below threshold the sink wins and Nk sits
  low. Above it the copy wins and Nk rises. An inverter chain squares it up. There is no clock
  and no hysteresis. The first inverter is current-limited (a 1 µA p limiter); the second is
  not. Its trip point, its sizes, the bias cell that sets both, and what the second inverter
  draws while Nk rests at its trip point are in `doc/cells/comparator.md`.
- **Clamp.** Each Nk is clamped from below by an n source follower from VDD whose gate is on a
  bias line, `vclamp`, from the comparator bias cell. The node then moves a few tenths of a volt
  around its threshold instead of swinging to the rail, and the sink's cascodes stay saturated
  (see The clamp).
- **Trim.** A 4-bit binary trim scales the unit current on the reference diode side, so that
  T8 lands on 8 µA whatever IREF and the converter's own gain error make of it (see Trim).

### Mirror styles

The call will take `-style basic | cascode | wilson` for the reference ladder's mirror, with
`wilson` as the default.

- `cascode` is a wide-swing (low-voltage) cascode with its own bias branch, as in the library's
  `mirror_n_cascode`. The stacked cascode of the thesis (section 3.3, Figure 3.8) leaves no
  room at 3.0 V (see Headroom).
- `wilson` puts the improved Wilson of the thesis (section 3.4, Figure 3.12) on the reference
  diode. Its diode stack x biases the cascode of every ladder output, and its line p drives
  every unit's gate.
- The input path is basic in `basic` and a wide-swing cascode in `cascode` and `wilson`. A
  Wilson stack of two Vsg does not fit under 3.3 V at 9 µA (see Headroom), and the thesis
  (section 3.4) notes that the improved Wilson cannot serve the multi-output input network
  either.
- Cascode units have a size of their own (`gastrostim::mirror -wc WC -lc LC`). A cascode sets
  no ratio, and a short one carries far less channel charge. The ladder uses W/L = 3/1 cascodes
  under 3/10 units (see Speed).
- The ladder's cascodes stay on the Wilson's x, and x carries a MIM capacitor to VSS. With the
  cascodes elsewhere the Wilson loop oscillates, and without the capacitor it rings (see Bias
  lines under Speed).
- `basic` misses the ramp budget, because its nodes carry the unit array's long tracks (see
  Speed). It stays for comparison.

## Ports

| port | direction | carries |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 … 3.6 V for the supply shift) |
| IIN | input current | 0 … 9 µA, sunk by the converter. V(IIN) ≤ 2.3 V at 9 µA |
| IREF | input current | 1 µA ± 10 %, sunk by the converter, from the bias block |
| TRIM0 … TRIM3 | static logic input | trim code, 3.3 V levels, TRIM3 is the MSB |
| D1 … D8 | logic output | thermometer code, Dk = 1 when Iin > k · Iu |

There is no other pin and no ideal element inside the block. The limit on V(IIN) leaves room
for the front end's current source from VDD. The benches must print V(IIN), since an ideal
source would hide a starved input path.

IREF's ± 10 % is the tolerance that the bias block must meet. The bias block states none yet,
so we assume 10 % until it does. If it states another tolerance, the trim below is worked out
again by the same rule.

## Trim

The trim scales the unit current by f(c) = 1 + s · (c − 7) for code c = 0 … 15, with step
s = 3 % and f = 1 at code 7. Codes 1 … 14 give f = 0.82 … 1.21, and codes 0 and 15 give 0.79
and 1.24. A higher code gives a larger unit current and so a higher T8. The search must end on
codes 1 … 14 (`trim_headroom`) with |T8 − 8 µA| ≤ 0.25 LSB (`full_scale`).

### Range

Before the trim, the level-8 gain is off by IREF's error δI (|δI| ≤ 10 %) and by the
converter's own error δc. We take |δc| ≤ a = 7.4 %, a 3σ of 6.4 % plus 1 % between corners.
By hand, the reference diode against the mean of eight units, the input path's n pair and its
p pair, each at the 1.25 % pair rule, add to σ = 2.0 % (3σ = 6.0 %). The cascode cells' ratio
error is 0.013 % or less at tt, ss and ff (`doc/cells/mirror_n_cascode.md`), so 1 % between
corners is a generous allowance. The search needs the factor f_n = 1/((1 + δI)(1 + δc)). By hand:

| IREF tolerance | f_n | range | s ≥ range/14 |
|---|---|---|---|
| 0 | 0.931 … 1.080 | 14.9 % | 1.06 % |
| 5 % | 0.887 … 1.137 | 25.0 % | 1.79 % |
| 10 % | 0.847 … 1.200 | 35.3 % | 2.52 % |
| 15 % | 0.810 … 1.271 | 46.1 % | 3.29 % |

Keeping the nearer of two neighbouring codes, codes 1 … 14 serve f_n from f(1) − s/2 = 0.805
to f(14) + s/2 = 1.225. That covers 0.847 … 1.200 with 4.2 % to spare below and 2.5 % above.
Code 7 rather than 8 is nominal because 1/(1 − x) lies further from 1 than 1/(1 + x).

Our first trim had a 2 % step with code 8 nominal. On codes 1 … 14 it gives f = 0.86 … 1.12,
which allows IREF only −4.4 % … +9.5 %. With IREF 10 % low and the converter 6.4 % low, the
search ends on code 15 and T8 = 8 × 0.90 × 0.936 × 1.14 = 7.68 µA, −0.32 LSB.

### Search

Every bench that measures the converter will run the same search first, from one shared
control file, and print the chosen code as `trim_code`.

1. IIN is held at 8 µA, and a 4-step successive approximation runs on TRIM, MSB first. Each
   step sets its bit and keeps it if D8 = 1 (T8 below the input, so the unit current is too
   small). This ends on the largest code c with T8 below 8 µA.
2. T8 is bisected at code c and at code c + 1, and the code whose T8 is nearer 8 µA is kept.

The search will use `alterparam` and `reset` in one ngspice run, so a Monte Carlo sample keeps its
mismatch throughout. At level 8 one step moves T8 by 8 · s · IREF · (1 + δc). That is 0.24 LSB
at nominal, 0.28 LSB at IREF 1.1 µA with the converter 7.4 % high, and 0.35 LSB if that step is
also ¼ step long. The residual r is at most half of the real step, so |r| ≤ 0.18 LSB against
± 0.25 LSB. A fixed search input (8 µA plus half a nominal step) cannot do this. At IREF
1.1 µA it can leave r as low as −0.23 LSB.

With the trim bits reversed in the circuit, the successive approximation can end only on the
physical codes 0, 1, 3, 7 and 15, and the next code it tries lies far from them. A Monte Carlo
sample that needs code 5 or 10 then misses T8 by two steps or more, so a planted fault
`trim_bits_reversed` must fail `full_scale_mc`.

### Trim DAC

A 3 % step is 30 nA. Built from 1 µA units in series, the LSB alone would take 33 units and the
four bits about 60, so the trim currents come from a scaled copy of IREF instead. A small
ratioed mirror has binary outputs, which hv MOS switches at low Vds connect into the reference
diode. TRIM0 … TRIM3 are static. The DAC must be monotonic, with every step within ± ¼ step of
nominal. With code 7 nominal most searches end on the 7→8 carry, the binary DAC's worst step,
so the σ of that step itself must be 1/12 step or less. For a binary DAC whose bit errors scale
with the square root of the weight, that asks σ(MSB) ≤ 0.06 step (by hand, σ(7→8) is
1.37 · σ(MSB)).

## The clamp

The clamp is one n follower a level, drain on VDD, gate on `vclamp`, source on Nk. It sources
the deficit k · Iu − Iin of every level above the input and nothing once the level trips. Near
its threshold, where it matters, the deficit is small and the node rests near the follower's
1 nA point. The first inverter trips just above that point, set by a replica that tracks the
clamp over corners. The drawn comparator trips at 1.53 … 1.68 V, carries 0.30 … 0.40 nA of clamp
current at its trip and clamps an 8 µA deficit at 1.08 … 1.21 V, over the five corners at 3.0
and 3.3 V (`doc/cells/comparator.md`, which also gives the bias cell and the sizes). The
follower's own operating points are under Headroom. In the ladder at level 8 (`wilson`, tt,
3.3 V) the node stands at 1.444 V when the ramp passes T8, its DC value at T8 is 1.582 V, and it
has reached 1.746 V when D8 crosses, because it keeps rising through the inverter's delay (run E
of `doc/study-ladder-ramp.md`).

`vclamp` is a bias line that the tripping levels kick, so the ramp decks print it with x and p.
In the whole ladder it stands 3.4 … 6.3 mV high at a level's crossing in `cascode` and `wilson`
(run K of `doc/study-ladder-ramp.md`).

## Budgets

### Mismatch

A 1:1 pair of 3/10 n units at 1 µA has σ = 1.20 % over seeds 1 … 400, and a p pair 0.50 %
(`doc/cells/mirror_n_cascode.md`). One device's own σ is then σu = 1.20 %/√2 = 0.85 %. After
the trim, Tk − k = k · (εk − ε8) + (k/8) · r, where εk is the relative error of level k (the mean
of k units plus its input copy). By hand, with every input copy at σu,

    σ(T7 − 7) ≈ 7 · σu · √(1/7 + 1 + 1/8 + 1) ≈ 0.09 LSB

and the worst of 280 draws (40 samples × 7 levels) is about 3σ + (7/8) · 0.18 ≈ 0.27 + 0.16 =
0.43 LSB against 0.5. The margin is thin. The input copies count once in every level and are
the cheapest place to buy it back, because a copy's σ at k µA counts k times.

- Ladder units have at least 20 µm² of gate and a pair σ of 1.25 % or less. 3/10 (30 µm²) is
  4 % under that line, and 2/10 sits on it.
- Input-path copies are held to the same σ at 8 µA, where it counts eight times.
- The library's own cells are held to 1.5 % (`signoff/mirrors.limits.toml`).

### Headroom

Each node Nk must sit, at its threshold, where both its sink and its copy are saturated, and
that window must hold the first inverter's trip point. The window is computed at the level's
own current (k µA in the sink and in the copy), and the input path at 9 µA. 3.0 V at ss is the
tightest case.

One-device operating points at VDD = 3.0 V, from `benches/study/headroom_op.sp` (`bash
benches/rerun.sh headroom`, ngspice-45, 37 °C, 2026-12-24 between 09:10 and 09:15 UTC). The p
devices are diode-connected, and the 1/1 n follower has its gate at 2.0 V and its drain on VDD:

| corner | p 2/10, Vsg at 8 µA | p 20/2, Vsg at 9 µA | p 3/10, Vsg at 1 µA | follower source at 1 nA | follower source at 8 µA |
|---|---|---|---|---|---|
| ss | 2.54 V | 0.94 V | 1.21 V | 1.24 V | 0.80 V |
| tt | 2.45 V | 0.89 V | 1.15 V | 1.28 V | 0.85 V |
| ff | 2.36 V | 0.83 V | 1.09 V | 1.33 V | 0.91 V |

- **Ladder side, wide-swing cascode.** The n cascode cell at 1 µA holds its current within
  0.5 % down to 0.41 V at tt and ss, 3.0 and 3.3 V (`doc/cells/mirror_n_cascode.md`).
- **Stacked cascode (thesis Figure 3.8).** By hand from the unit Vgs of 0.90 V and Vsg of
  1.21 V at ss and the thresholds at tt (0.64 V and 0.90 V), the n side needs 2Vgs − Vt ≈
  1.16 V and the p side allows up to VDD − (2Vsg − |Vtp|) ≈ 1.48 V at 3.0 V. That leaves about
  0.3 V at 1 µA, less at the upper levels' currents, and no room for the trip point, so we do
  not use it.
- **Input path.** A 2/10 p unit would need 2.54 V of Vsg at 8 µA at ss, and a 20/2 p device
  needs 0.94 V at 9 µA. The input path uses short, wide devices of that kind.
- **Input compliance.** In a wide-swing cascode V(IIN) is about one Vgs of the input device.
  In the n cascode cell at 1 µA it is 0.85 V (tt) and 0.90 V (ss). At 9 µA it must stay at
  2.3 V or less, and `dc.vin_max_v` will show it at every corner and sample. In the ramp decks
  it is 0.80 … 0.91 V at tt, ss and ff, 3.0 and 3.3 V, in every style (run K).
- **Trip point.** The drawn comparator trips at 1.66 … 1.68 V at ss. In the window decks at ss
  (each node forced, Iin = k µA) the window runs from 0.32 V (`cascode`) or 0.52 V (`wilson`) up
  to 2.70 … 2.78 V at 3.0 V, so the trip lies 1.04 V or more inside it. In `basic` the window is
  0.98 … 2.41 V, 0.69 V either side at least (run K).

Each style's window is computed by hand and checked by a DC run of the cell before its layout
is drawn, and the numbers go in the cell's note.

### Supply

By hand at IIN = 8.5 µA, counting every branch as if it were fed from VDD:

| branch | current |
|---|---|
| ladder (each level draws k · Iu, from its copy or through its clamp) | 36 µA |
| input path, two diodes at Iin | 17 µA |
| IREF branch | 1 µA |
| cascode, Wilson and clamp bias | 10 µA or less |
| first inverters, 8 × 1 µA limiter | 8 µA or less |
| keep-alive, into IIN and again in each of the eight copies | about 0.5 µA |
| later inverters at rest | about 0 |
| total | about 72 µA |

We aim at 80 µA or less, against the 150 µA of the `supply` row in `signoff/adc8.limits.toml`,
to leave room for the Monte Carlo spread. The ramp decks measure the current into VDD alone,
with IREF and IIN fed from outside, at Iin = k + ½ µA. The largest over tt, ss and ff at 3.0 and
3.3 V is 51.1 µA in `wilson` and 51.3 µA in `cascode` (49.1 µA in `basic`, run K). The decks
leave out the n diode's Iin, which the front end supplies, and the trim DAC, which is not
designed yet.

### Speed

The sawtooth climbs at s = 0.9 µA/µs. Past a threshold, the node's net current starts at zero
and grows as s · t, so node Nk lags by the time it needs to gather the charge Q_k that takes it
to the trip point. The input gate line and the bias lines add their own terms:

    lag_k = √(2 · s · Q_k) + s · C_g / gm + (bias-line term)
    Q_k   = C_node · ΔV_node + k · (ΔQ_ch + C_src · ΔV_src)

ΔQ_ch is what one cascode unit gives up between its state below threshold and the trip point.
The bias-line term has no formula here and is measured. The ramp decks hold every level to
0.3 LSB or less, which leaves part of `tran_vs_dc`'s 0.5 LSB for mismatch and the extracted
wiring.

- **Cascode charge.** In a level-8 slice, unclamped and with ideal bias lines, the node carries
  27 fF, a 3/10 cascode unit gives up 94 fC and a 3/1 unit 7.6 fC. Level 8 lags 1.16 LSB with
  3/10 cascodes and 0.42 LSB with 3/1 (`doc/study-case1-cascode-charge.md`).
- **Input gate line.** The line holds nine 20/2 p devices of 97 fF each, with gm = 15.6 µS at
  1 µA (`benches/study/input_gate_op.sp`, tt, 3.3 V, ngspice-45, 37 °C, 2026-12-24). The term
  is 0.05 LSB at level 1 and smaller above, where the line carries more current.
- **Bias lines.** With the Wilson's own lines, each level that trips pushes its cascodes' charge
  into x, and the Wilson loop lifts p for every later level. 1 mV on p moves T8 by about
  0.05 LSB.
- **Clamp.** Clamped, the cascodes keep their charge and the node moves from near the clamp's
  1 nA point to the trip point. With the study's inverter that is about 0.48 V, so Q ≈ 27 fF ×
  0.48 V ≈ 13 fC and √(2 · s · Q) ≈ 0.15 LSB by hand. A trip point just above the clamp's 1 nA
  point cuts the swing to 0.15 … 0.2 V.

`benches/study/clamp_probe.sp` adds one 1/1 n follower a level from VDD, gate on an ideal 2.0 V
line, to the whole ladder of the level-8 study. It keeps the Wilson's own x and p, with no
decoupling and no wiring. Lag in LSB (tt, 3.3 V, ngspice-45, 37 °C, 2026-12-24, 46 s):

| ladder | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 3/1 cascodes, unclamped | 0.35 | 0.41 | 0.51 | 0.62 | 0.74 | 0.86 | 0.99 | 1.11 |
| 3/1 cascodes, clamped | 0.22 | 0.20 | 0.21 | 0.23 | 0.25 | 0.28 | 0.31 | 0.33 |
| 3/10 cascodes, clamped | 0.24 | 0.29 | 0.36 | 0.43 | 0.47 | 0.49 | 0.47 | 0.41 |

The unclamped row repeats the level-8 study's figures to the digit, and the clamp left every DC
threshold in place to 0.02 nA. With no input the clamped nodes rest at 1.06 V (level 1) down to
0.86 V (level 8). In the level-8 slice the cascodes are saturated from N8 = 1.04 V, so at the
threshold every cascode of the sink is saturated. The probe's inverter is the study's, which
trips at 1.76 V, so the node moves about 0.5 V there. In the clamped 3/1 ladder, x is kicked by
6 mV and p by 3.6 mV at level 8's crossing, so the bias-line term still grows with k, and levels
7 and 8 sit above 0.3 LSB. The whole ladder below has the drawn comparator's lower trip point
and the x capacitor, and meets the budget.

**Whole ladder.** The ramp decks hold all eight levels, the real bias network, one input gate
line, the drawn comparator cells and the wiring of the drawn unit and input arrays. With the
keep-alive current and the x capacitor every level lags 0.21 … 0.27 LSB in `cascode` and
`wilson` at tt, ss and ff, 3.0 and 3.3 V, and `basic` lags 0.34 … 0.47 LSB (run K). At level 8
of `wilson` (tt, 3.3 V) the formula gives 0.275 LSB against 0.268 LSB on the bench (run E, under
Hand calculation in `doc/study-ladder-ramp.md`).

**Keep-alive.** Without it, level 1 lags 0.36 … 0.40 LSB in `cascode` and `wilson` while levels
2 … 8 stay at 0.27 LSB or less (run A). On a ramp that starts from rest at Iin = 0 the input
diode's gate sits near 0 V and the p gate line near VDD, and both must charge before the copies
carry the input. The same ramp from 0.5 µA gives level 1 0.27 LSB (run D). Its cost is a shift
of every threshold by −14 … −16 nA alike (−0.015 LSB), which the trim and the absolute INL budget
carry, its share of the supply (see Supply), and about 1.3 points more overshoot of the Wilson's
IREF step from the 24 gates it puts on p.

**Bias lines.** Our first answer to the kick was a cascode gate line of its own, held stiff,
off the Wilson's x. That makes the Wilson oscillate. `benches/study/wilson_bias_step.sp` steps
IREF from 1.00 µA to 1.02 µA on the Wilson with 3/10 units, 3/1 top devices and 36 units on p
(tt, ss and ff, 3.3 V, ngspice-45, 37 °C, 2026-12-24):

| cascode gates | x to VSS | unit current after the step |
|---|---|---|
| ideal line (`online=0`) | none | oscillates between 0.85 and 1.25 µA with a period of 231 … 243 ns and does not die out |
| on x (`online=1`) | none | overshoots by 97 … 100 % and still rings 9 µs later |
| on x (`online=1`) | 1 pF (`cx=1p`) | overshoots by 4.1 … 5.2 % and settles within 1 % in 1.1 µs |

So the cascodes stay on x, and x gets a capacitor sized by the IREF step for 10 % overshoot or
less and 1 % settling within 2 µs at tt, ss and ff. In the whole ladder with the keep-alive, a
`cap_cmim` of 20 µm × 20 µm (400 µm², 0.60 pF) gives 7.8 … 9.0 % and 1.23 … 1.36 µs at tt, ss
and ff, 3.0 and 3.3 V, and 9.04 … 9.96 % at the kit's low capacitor corner (`cap_bcs`, 3.3 V).
19 µm meets both limits at the typical capacitor but overshoots 10.84 % at `cap_bcs` and ff
(run B of `doc/study-ladder-ramp.md`, with the other sizes).

**Wiring.** Out1 of the extracted `mirror_n_cascode` carries 27 fF over a cell 157 µm long,
about 0.2 fF a µm (a Magic `extract all` of the cell drawn by `cells/mirrors.tcl`,
2026-12-24, not kept). A ladder of about 160 slots under LU.b's 20 µm tie distance is about
400 µm long, so a node that spans it would carry 80 … 100 fF and lag about 0.5 LSB at level 8
by hand. Two layout rules follow.

- The cascodes of level k are placed beside its comparator, not in the unit array. The long
  wires from the units then land on the cascode sources, which the clamp keeps still.
- Nk carries 30 fF of wiring or less.

The unit and input arrays drawn by the library and extracted by Magic, with routes estimated
from a floorplan of the drawn sizes, bear this out (`benches/study/ladder_wiring.txt`). In
`cascode` and `wilson` the long tracks land on the cascode sources and Nk carries 29.0 fF, of
which 20.5 fF is the comparator cell's own extracted wiring. In `basic` the same tracks land on
the nodes, 154 … 186 fF a node (Node capacitance and wiring in `doc/study-ladder-ramp.md`).

The stretch row `settle` (a fixed ½ LSB overdrive) needs Q/0.5 µA + C_g/gm ≤ 500 ns. With
13 fC and 56 ns that is about 80 ns by hand, but the hand figure counts only the rising edge. The
step decks (tt, 3.3 V, run K) give 124 … 184 ns on the rising edge in `cascode` and `wilson`, and
479 … 665 ns on the falling edge, so `settle` is missed. Past its trip a node climbs until its p
copy and cascode leave saturation, about 3.1 V at 3.3 V, and a falling step must bring it some
1.35 V back with ½ µA. The node's own 85 fF accounts for about 230 ns of that, and we take the
rest to be the p devices coming out of triode.

### Area

`mirror_n_cascode` as drawn by `cells/mirrors.tcl` is 156.9 µm × 30.7 µm = 4,811 µm² with its
ring, for 52 device slots (8 units, 8 cascodes, 6 bias units and dummies), about 90 µm² a slot
(`mirror_n_cascode.area_um2` of `signoff run signoff/mirrors.toml`, 2026-12-24).
`mirror_p_cascode` is 159.6 µm × 36.1 µm = 5,757 µm² (`mirror_p_cascode.area_um2`). The
ladder needs 36 units, 36 short cascodes, the reference, trim and bias devices (about 60) and
dummies, about 160 slots or 0.015 mm² at that density. We aim at 0.03 mm² or less against the
0.05 mm² of the `area` row, and the ladder's slot count is the lever.

The parts drawn so far already pass that aim. Each figure includes its ring.

| part | size | area | from |
|---|---|---|---|
| unit array, 36 units and the reference with dummies | 453.2 µm × 25.6 µm | 11,589 µm² | `benches/study/ladder_wiring.txt` |
| input array, nine 20/2 p devices with dummies | 141.0 µm × 36.8 µm | 5,193 µm² | `benches/study/ladder_wiring.txt` |
| eight `comparator` cells | 32.1 µm × 42.5 µm each | 10,908 µm² | `benches/study/ladder_wiring.txt` |
| `comparator_bias` | | 4,129 µm² | `doc/cells/comparator.md` |
| x capacitor | 20 µm × 20 µm | 400 µm² | `doc/study-ladder-ramp.md` |
| total | | 32,219 µm² | |

The ladder's 36 cascodes, the input cascodes and n pair, the bias stacks, the keep-alive stacks,
the trim DAC and the routing come on top, so the converter will lie above 0.03 mm². The eight
comparators and their bias cell together take more than the unit array.

### Flow time

One full adc8 sign-off will run these benches (counts from `signoff/adc8.limits.toml`):

| bench | runs | what the runs are |
|---|---|---|
| dc | 90 | 5 corners, 40 samples, 5 for the order fault, 40 for the trim fault |
| dc at IREF 0.9 and 1.1 µA | 90 | the trim search and a bisection of T8 only, about 20 operating points each |
| saw | 50 | 5 corners, 40 samples, 5 for the open-unit fault |
| supply | 45 | 5 corners, 40 samples |
| vdd | 15 | 5 corners × 3 supplies |
| step | 5 | 5 corners |

No run time of adc8 is measured, since it does not exist. The short forms are sized so that a
DC run (a 50 nA sweep with bisection, about 250 operating points) takes 8 s or less and a saw
run (one reset and one 11 µs ramp) 40 s or less. At 40 s the saw runs alone take 33
CPU-minutes, so the saw bench will be timed on the first extracted netlist before its 50 runs
enter CI. We aim at 50 CPU-minutes or less for adc8 and 5 for the mirrors, which use under one
(`doc/flow-times.md`), so that CI on two cores ends within 40 minutes, inside its 60-minute
limit. CI will sign off the default style (`wilson`) fully, and the other styles outside CI
unless the measured times let CI carry them too.

## Benches that must run

Of these, only the whole-ladder ramp and the IREF step of the Wilson bias exist, at schematic
level and without the trim, in `benches/ladder_ramp_<style>.sp` (`doc/study-ladder-ramp.md`).
Thresholds are taken on a rising input, Tk being the input current at which Dk crosses VDD/2,
and every figure uses the code that the trim search chose for that run.

| bench | what it shows | where it runs |
|---|---|---|
| DC with trim search | T1 … T8 from a 50 nA sweep, each crossing bisected to 5 nA or better. Prints dnl, inl, order errors, `t8_err_lsb`, `trim_code`, `vin_max_v` | IREF 1.0 µA at 5 corners and 40 samples. IREF 0.9 and 1.1 µA (search and T8 only) at 5 corners and 40 samples |
| saw | codes 0 … 8 each held for 100 ns or more on the rising ramp of a 100 kHz sawtooth 0 → 9 µA, started from an operating point at 9 µA so that the reset edge comes first. Largest difference between each threshold on the ramp and in DC, in the same run | extracted netlist, 5 corners and 40 samples |
| supply | current into VDD alone with IIN at (k + ½) µA, k = 0 … 8 | 5 corners and 40 samples |
| step | time from a 1-LSB step across Tk, rising and falling, to Dk past VDD/2 | 5 corners (stretch) |
| vdd | spread of each Tk at VDD 3.0, 3.3 and 3.6 V, trim fixed at its 3.3 V code | 5 corners (stretch) |
| whole-ladder ramp | every level's lag on a 0.9 µA/µs ramp against the DC sweep of the same netlist, and the kicks on x, p and `vclamp`. All eight levels, the real bias network, one input gate line, the wiring capacitance of a drawn placement. Every level 0.3 LSB or less | schematic, tt, ss and ff, 3.0 and 3.3 V, before the converter's layout is drawn |
| trim DAC | every step and monotonicity, worst step within ± ¼ step, σ of the 7→8 step 1/12 step or less | tt and 40 samples |
| IREF step of the Wilson bias | IREF 1.00 → 1.02 µA with the ladder's load on p and x. Overshoot 10 % or less, 1 % settling within 2 µs | tt, ss and ff, schematic and extracted |

The decks are plain ngspice with `.control` scripts that print `name = value`, and each
measurement lives once, in a control file under `benches/measure/`.
