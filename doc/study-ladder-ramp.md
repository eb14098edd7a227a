# Study: the whole-ladder ramp bench

We built the converter's whole ladder at schematic level in each of the three mirror styles and
ran it on the 0.9 µA/µs ramp against its own DC sweep. Every deck holds all eight levels, the
real bias network (nothing ideal but IREF and IIN), one input gate line, the comparator cells as
drawn and the wiring capacitance of a drawn placement. The budget is 0.3 LSB of lag at every
level, at tt, ss and ff and at 3.0 and 3.3 V.

The design carries a keep-alive current in its input path, so the path never rests at zero
current, and the Wilson's x carries a 20 µm × 20 µm MIM capacitor. With both (run K):

- `cascode` and `wilson` meet the budget at every level, corner and supply, with 0.21 … 0.27 LSB
  and 0.272 LSB at worst (level 8 of `wilson`, ff, 3.3 V).
- `basic` misses at every level with 0.34 … 0.47 LSB. Its unit drains are the nodes, so the
  drawn array's long output tracks land on them, about 154 … 186 fF a node. Three attempts are
  listed under Attempts, and none brings it under 0.3 LSB.
- The keep-alive current moves every threshold by −14 … −16 nA alike (−0.015 LSB), which the
  trim and the absolute INL budget must carry. It adds 0.46 … 0.48 µA to the supply in `cascode`
  and `wilson` (1.47 µA in `basic`, see The circuit).
- The Wilson's IREF step overshoots 7.8 … 9.0 % and settles in 1.23 … 1.36 µs. At the kit's low
  capacitor corner it overshoots 9.96 % at ff, 0.04 points inside the 10 % limit.

## The circuit

`benches/ladder_gen.tcl` writes every deck from one description. The decks say that they are
generated, and they are not edited by hand. Sizes are W/L in µm.

| part | `basic` | `cascode` | `wilson` |
|---|---|---|---|
| reference | one 3/10 diode on p | a 3/10 unit under a 3/1 cascode, IREF into p | improved Wilson: Q1, Q2 3/10, Q3, Q4 3/1, IREF into x |
| level k sink | k units 3/10 on p, drains on Nk | k units 3/10 on p, each under its own 3/1 cascode beside the comparator | as `cascode` |
| cascode gate line | none | `cas`, six devices in series as the library draws a bias stack (3/1 over 3/10, three times), fed 1 µA | x |
| input path | n diode and n output 10/4, p diode and eight p copies of 20/2 | the same with wide-swing cascodes: n 10/1 on `vbn`, p 20/1 on `vbp` | as `cascode` |
| input cascode lines | none | `vbn` from six 3/10 n units in series fed 1 µA, `vbp` from two 3/10 p units in series sunk by a unit output | as `cascode` |
| keep-alive | three 0.44/10 p in series from VDD into the input pin, gates on the p bias diode pb. Three 0.44/10 n in series from every Nk to VSS, gates on p | as `basic` | as `basic` |
| comparators | eight `comparator` cells and one `comparator_bias` | the same | the same |
| comparator bias feed | a plain unit output into vlim | a cascoded unit output into vlim | a cascoded unit output into vlim |
| compensation | none | none | `cap_cmim` 20 × 20 µm from x to VSS |

Each 20/2 input device is written as four 5/2 units, and each 20/1 cascode as four 5/1 units,
because the library draws W up to 10 µm and a row of 10 µm units puts its middle devices 24.6 µm
from the ring, past the kit's 20 µm latch-up distance. A p diode of 3/10, fed by a plain unit
output, gives the 1 µA copies for `cas` and `vbn`. It is fed from a unit output without a
cascode, because in `cascode` a cascoded feed would make `cas` depend on itself, and such a loop
also has an operating point at zero current. The comparator cells are the xschem netlists of
`build/views/comparator.spice` and `comparator_bias.spice`, as the library draws them, with 30
follower replicas in the bias cell. Level k's devices are k instances of their own, each with
`m=1`. The zero-volt sources `vmsk` and `vmck` carry level k's sink and copy currents and change
nothing else. The keep-alive stack on Nk lies outside both.

The p keep-alive stack pushes 57.9 … 58.7 nA into the input pin, and each n stack takes
42.7 … 44.0 nA off its node (operating points at Iin = 0 over the six corner and supply runs, run
O), up to 44.3 nA once the node has tripped. Every p copy then carries Iin plus about 58 nA, so
the input path is awake at the ramp's start, and the 14 … 16 nA between source and sink moves
every threshold down. The n stacks put 24 more
gates on p. `basic` has no input cascode lines, so the p bias diode and its unit output are there
for the keep-alive alone and add 1 µA of their own to its supply.

The converter's own supply is vdd alone. IREF and IIN are ideal sources fed from a second supply,
so that `idd` is the converter's current.

## Lag on the ramp

The ramp starts from an operating point at Iin = 0. Lag in LSB (1 LSB = 1 µA), the worst level and
the count of levels past 0.3 LSB (`lag_over_budget`), and the Wilson's IREF step (overshoot,
1 % settling), run K:

| style | corner | VDD | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | worst (level) | past 0.3 | IREF step |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wilson | tt | 3.3 V | 0.27 | 0.24 | 0.24 | 0.24 | 0.25 | 0.25 | 0.26 | 0.27 | 0.27 (1) | 0 | 8.6 %, 1.32 µs |
| wilson | tt | 3.0 V | 0.26 | 0.23 | 0.23 | 0.23 | 0.24 | 0.24 | 0.25 | 0.25 | 0.26 (1) | 0 | 8.6 %, 1.31 µs |
| wilson | ss | 3.3 V | 0.27 | 0.24 | 0.24 | 0.24 | 0.24 | 0.25 | 0.26 | 0.26 | 0.27 (1) | 0 | 8.1 %, 1.36 µs |
| wilson | ss | 3.0 V | 0.25 | 0.22 | 0.22 | 0.22 | 0.22 | 0.23 | 0.23 | 0.23 | 0.25 (1) | 0 | 7.8 %, 1.23 µs |
| wilson | ff | 3.3 V | 0.27 | 0.25 | 0.24 | 0.25 | 0.25 | 0.26 | 0.27 | 0.27 | 0.27 (8) | 0 | 9.0 %, 1.29 µs |
| wilson | ff | 3.0 V | 0.27 | 0.24 | 0.24 | 0.24 | 0.24 | 0.25 | 0.25 | 0.26 | 0.27 (1) | 0 | 9.0 %, 1.29 µs |
| cascode | tt | 3.3 V | 0.27 | 0.24 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.27 (1) | 0 | |
| cascode | tt | 3.0 V | 0.26 | 0.23 | 0.23 | 0.22 | 0.22 | 0.22 | 0.22 | 0.22 | 0.26 (1) | 0 | |
| cascode | ss | 3.3 V | 0.26 | 0.24 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.26 (1) | 0 | |
| cascode | ss | 3.0 V | 0.24 | 0.22 | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | 0.24 (1) | 0 | |
| cascode | ff | 3.3 V | 0.27 | 0.24 | 0.24 | 0.24 | 0.23 | 0.23 | 0.24 | 0.23 | 0.27 (1) | 0 | |
| cascode | ff | 3.0 V | 0.26 | 0.24 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.26 (1) | 0 | |
| basic | tt | 3.3 V | 0.39 | 0.45 | 0.38 | 0.37 | 0.39 | 0.41 | 0.44 | 0.46 | 0.46 (8) | 8 | |
| basic | tt | 3.0 V | 0.38 | 0.42 | 0.36 | 0.35 | 0.37 | 0.39 | 0.41 | 0.43 | 0.43 (8) | 8 | |
| basic | ss | 3.3 V | 0.39 | 0.44 | 0.38 | 0.37 | 0.38 | 0.40 | 0.43 | 0.45 | 0.45 (8) | 8 | |
| basic | ss | 3.0 V | 0.37 | 0.40 | 0.35 | 0.34 | 0.35 | 0.37 | 0.39 | 0.41 | 0.41 (8) | 8 | |
| basic | ff | 3.3 V | 0.40 | 0.46 | 0.38 | 0.38 | 0.39 | 0.42 | 0.45 | 0.47 | 0.47 (8) | 8 | |
| basic | ff | 3.0 V | 0.39 | 0.43 | 0.37 | 0.36 | 0.38 | 0.40 | 0.42 | 0.44 | 0.44 (8) | 8 | |

In `wilson` at tt and 3.3 V, level 1 (0.2685 LSB) and level 8 (0.2684 LSB) differ in the fourth
digit. Level 1 still lags most in most runs, by about 0.02 LSB over level 2, because the input
gate line's term s · C_g/gm is largest where the line carries the least current (see Hand
calculation).

The DC thresholds at tt and 3.3 V are 0.984, 1.984 … 7.978 µA in `wilson`, 0.984 … 7.982 µA in
`cascode` and 0.932, 1.900 … 7.806 µA in `basic`, where the p copies' drains sit about 0.7 V
lower than the p diode's and carry 2 … 6 % more (see Headroom). Against the same decks without
the keep-alive (run A), every threshold moves by −14 … −16 nA in `cascode` and `wilson` and by
−14 … −18 nA in `basic`, at every level, corner and supply. The fine sweep's 2 nA step is the
resolution of these differences.

### Kicks on the bias lines

A kick is the line's value at a level's ramp crossing less its DC value at the same input. The
table gives the largest over the eight levels at tt and 3.3 V, with its level, and the range of
that largest kick over the six corner and supply runs (run K):

| style | p | x or `cas` | `vbp` | `vbn` | vclamp | vlim |
|---|---|---|---|---|---|---|
| wilson | +0.77 mV (8), 0.65 … 0.77 | +2.18 mV (8), 1.90 … 2.21 | +5.87 mV (2), 5.33 … 6.07 | +1.99 mV (8), 1.56 … 2.05 | +6.19 mV (1), 3.60 … 6.25 | −3.61 mV (1), −3.67 … −2.68 |
| cascode | +0.07 mV (2), 0.06 … 0.08 | +2.86 mV (8), 2.52 … 2.87 | +6.75 mV (8), 6.12 … 7.02 | −0.20 mV (1), −0.21 … −0.18 | +5.84 mV (1), 3.40 … 5.90 | −3.41 mV (1), −3.48 … −2.50 |
| basic | +5.65 mV (2), 4.59 … 5.79 | | | | +19.4 mV (2), 9.93 … 19.4 | −8.92 mV (2), −8.93 … −7.27 |

In the Wilson, p at level 8's crossing stands 0.77 mV high, which at the units' gm/Id of 6.6 /V
adds 8 µA × 6.6 /V × 0.77 mV = 0.04 LSB to level 8's lag. `cascode` takes its unit gate line
from a diode with no loop, and there p hardly moves. In `basic` the nodes are the array's output
tracks, and out1's track runs beside the gate line's track over the whole array (38.6 fF between
them), so the nodes' swing couples straight into p. At level 8's crossing p stands 2.65 mV high,
which is worth 8 µA × 6.6 /V × 2.65 mV = 0.14 LSB, and level 2's 5.65 mV is worth 0.07 LSB at
its own level. `vbp` gates the input cascodes, whose current it hardly changes. Its kick is about
half of what it is without the keep-alive (8.8 … 13.7 mV at level 1 in both styles, run A),
because the input path no longer wakes from zero current.

## The Wilson's x capacitor

IREF steps from 1.00 to 1.02 µA at 1 µs with Iin = 0, every node held by its clamp, and the unit
current is level 1's sink. Overshoot and 1 % settling (1 % of the step) with the keep-alive in
place, run B:

| cx side | area | tt 3.3 V | tt 3.0 V | ss 3.3 V | ss 3.0 V | ff 3.3 V | ff 3.0 V |
|---|---|---|---|---|---|---|---|
| 1 µm | 1 µm² | 21.4 %, 1.62 µs | 21.4 %, 1.26 µs | 21.1 %, 1.63 µs | 20.9 %, 1.17 µs | 21.8 %, 1.59 µs | 21.8 %, 1.26 µs |
| 10 µm | 100 µm² | 17.7 %, 1.59 µs | 17.7 %, 1.58 µs | 17.3 %, 1.61 µs | 17.0 %, 1.44 µs | 18.1 %, 1.58 µs | 18.1 %, 1.58 µs |
| 14 µm | 196 µm² | 14.2 %, 1.79 µs | 14.2 %, 1.78 µs | 13.7 %, 1.80 µs | 13.4 %, 0.89 µs | 14.6 %, 1.78 µs | 14.6 %, 1.78 µs |
| 17 µm | 289 µm² | 11.3 %, 1.88 µs | 11.3 %, 1.85 µs | 10.9 %, 1.89 µs | 10.5 %, 1.05 µs | 11.8 %, 1.87 µs | 11.8 %, 1.87 µs |
| 18 µm | 324 µm² | 10.4 %, 1.87 µs | 10.4 %, 1.15 µs | 9.9 %, 1.87 µs | 9.6 %, 1.10 µs | 10.9 %, 1.87 µs | 10.9 %, 1.86 µs |
| 19 µm | 361 µm² | 9.5 %, 1.23 µs | 9.5 %, 1.23 µs | 9.0 %, 1.26 µs | 8.7 %, 1.17 µs | 9.9 %, 1.21 µs | 9.9 %, 1.21 µs |
| **20 µm** | **400 µm²** | **8.6 %, 1.32 µs** | **8.6 %, 1.31 µs** | **8.1 %, 1.36 µs** | **7.8 %, 1.23 µs** | **9.0 %, 1.29 µs** | **9.0 %, 1.29 µs** |
| 21 µm | 441 µm² | 7.7 %, 1.43 µs | 7.7 %, 1.41 µs | 7.3 %, 1.47 µs | 6.9 %, 1.30 µs | 8.2 %, 1.38 µs | 8.2 %, 1.38 µs |
| 22 µm | 484 µm² | 6.9 %, 1.54 µs | 6.9 %, 1.51 µs | 6.5 %, 1.60 µs | 6.1 %, 1.37 µs | 7.3 %, 1.49 µs | 7.3 %, 1.49 µs |

The 1 µm row stands for no capacitor (about 1.7 fF). 19 µm is the smallest side that meets both
limits at the typical capacitor. At the kit's low corner (`cap_bcs`, 0.9 × the area
capacitance, 3.3 V) it overshoots 10.84 % at ff, 10.37 % at tt and 9.91 % at ss. 20 µm gives
9.96 %, 9.50 % and 9.04 % there and settles in 1.21 … 1.26 µs, and 21 µm gives 9.11 %, 8.65 % and
8.20 % (run B). We take 20 µm × 20 µm, 400 µm² and 0.60 pF (1.5 fF/µm² and 40 aF/µm of edge).
Its margin at ff and `cap_bcs` is 0.04 points. x also carries about 91 fF of estimated wiring
along the comparator row, which the extracted converter must confirm. The 24 keep-alive gates on
p cost about 1.3 points of overshoot (19 µm gives 8.2 % at tt and 3.3 V without them, run A).

The same step in the other styles, where no capacitor is sized: `cascode` 0 % and 2.81 … 2.83 µs,
`basic` 0.16 … 0.60 % and 2.26 … 2.52 µs (run K), slower than without the keep-alive
(2.57 … 2.59 µs and 2.00 … 2.23 µs, run A). In both the unit gate line, about 64 gates and
0.25 pF of wiring, hangs on one 3/10 diode of 6.6 µS. The Wilson's loop drives the line
harder. The 2 µs limit is the Wilson's, so these figures are for comparison.

## Node capacitance and wiring

The unit array and the input array were drawn with the library as committed (93470bf) by
`benches/study/ladder_wiring.tcl`:

- `gastrostim::mirror -style basic -dev sg13_hv_nmos -w 3 -l 10 -ratio {1 1 2 3 4 5 6 7 8}
  -dummies 1`, ringed, 453.2 µm × 25.6 µm,
- `gastrostim::mirror -style basic -dev sg13_hv_pmos -w 5 -l 2 -ratio {4 4 4 4 4 4 4 4 4}
  -dummies 1`, ringed, 141.0 µm × 36.8 µm.

The library reports the unit array as centroid but not common-centroid, because five of its
groups have odd sizes, with group offsets up to one pitch. That matters for mismatch, which was not
run here. Magic extracted both (`extract all`, `ext2spice cthresh 0`, coupling and ground
capacitance). `benches/study/ladder_wiring.sh` prints every capacitor between their nets into
`benches/study/ladder_wiring.txt`, and the generator puts each one into the decks between the
nodes that the net becomes in the style. The routes to the comparators come from a floorplan of
the drawn sizes: the eight comparator slots in a row along the unit array, one slot of 56.7 µm
each (the array's length over eight, more than the comparator cell's 32.1 µm), and the input
array centred over the row. A route is its length at 0.2 fF/µm, the figure of the extracted
`mirror_n_cascode`'s out1. The comparator cell's own wiring on nk is 20.5 fF, every capacitor on
nk in `build/extracted/comparator.spice` (`signoff extract signoff/comparator.toml comparator`,
2026-12-24 05:30 UTC) taken to ground. Its 3.3 fF to the cell's inner node o1 is taken to ground
too. The bias cell's replica count does not change the comparator cell, so the file was not
rewritten for run K.

Wiring in fF (the wiring file of 05:30 UTC):

| level | unit array track | route to the row | input array track | route to the row | node's own wire | comparator | on Nk in `basic` | on Nk in `cascode`, `wilson` |
|---|---|---|---|---|---|---|---|---|
| 1 | 80.4 | 7.8 | 34.4 | 34.5 | 8.5 | 20.5 | 186.0 | 29.0 |
| 2 | 80.7 | 7.8 | 33.9 | 23.2 | 8.5 | 20.5 | 174.5 | 29.0 |
| 3 | 81.7 | 7.8 | 33.5 | 11.8 | 8.5 | 20.5 | 163.8 | 29.0 |
| 4 | 82.7 | 7.8 | 33.1 | 8.9 | 8.5 | 20.5 | 161.5 | 29.0 |
| 5 | 83.8 | 7.8 | 32.7 | 8.9 | 8.5 | 20.5 | 162.2 | 29.0 |
| 6 | 84.6 | 7.8 | 32.3 | 11.8 | 8.5 | 20.5 | 165.5 | 29.0 |
| 7 | 85.3 | 7.8 | 31.9 | 23.2 | 8.5 | 20.5 | 177.1 | 29.0 |
| 8 | 59.1 | 7.8 | 24.1 | 34.5 | 8.5 | 20.5 | 154.4 | 29.0 |

A track's figure is its ground capacitance plus its coupling to every other net. About 37 fF of
each unit-array track is coupling to the next track (11 fF in the input array), and out1 has
38.6 fF to the gate line. In `cascode` and `wilson` the unit tracks land on the cascode sources
(67 … 93 fF each) and the input tracks on the input cascodes' sources (42 … 69 fF), which both stay
still, and Nk carries 29.0 fF, just inside the 30 fF rule. The keep-alive stack's top drain adds
0.26 … 0.28 fF of device capacitance to a node (run E). The unit gate line p carries the array's
246 fF, the input gate line 102 fF, and vclamp, vlim, x, `cas` and `vbp` 90.6 fF each for the row.

## Headroom

The node window at each level's own current: Iin = k µA, so copy k and level k's sink both carry
k µA, with every node forced and swept 0 … VDD in 5 mV steps. The window's edges are the node
voltages, below and above the trip, at which the sink's or the copy's current leaves 0.5 % of its
value at the trip (the definition of `mirror_window.sp`). The trip is the node voltage at which
Dk rises through VDD/2. ss, run K:

| style | VDD | bottom | top | trip | least margin (level) | copy error | copy error less 58 nA/k | sink error |
|---|---|---|---|---|---|---|---|---|
| wilson | 3.0 V | 0.524 V | 2.699 … 2.781 V | 1.663 V | 1.037 V (8) | +5.84 … +0.77 % | +0.048 … +0.055 % | −0.001 % |
| wilson | 3.3 V | 0.523 V | 2.999 … 3.081 V | 1.678 V | 1.155 V (1) | +5.87 … +0.79 % | +0.064 … +0.077 % | −0.001 % |
| cascode | 3.0 V | 0.322 V | 2.699 … 2.781 V | 1.663 V | 1.037 V (8) | +5.90 … +0.78 % | +0.048 … +0.055 % | +0.033 % |
| cascode | 3.3 V | 0.322 V | 2.999 … 3.081 V | 1.678 V | 1.321 V (8) | +5.93 … +0.80 % | +0.063 … +0.076 % | +0.033 % |
| basic | 3.0 V | 0.975 V | 2.408 … 2.437 V | 1.663 V | 0.688 V (1) | +10.57 … +2.79 % | +2.07 … +4.78 % | +0.58 % |
| basic | 3.3 V | 0.987 V | 2.550 … 2.614 V | 1.683 V | 0.695 V (1) | +11.50 … +3.30 % | +2.58 … +5.71 % | +0.59 % |

The copy error is I(copy k)/(k µA) − 1 at the trip, from level 1 to level 8, and the sink error
I(sink k)/(k · IREF) − 1. Copy k carries the keep-alive current as well as Iin, so its error
holds 58 nA/k, which the level's n stack meets with 43 nA. The next column takes the p stack's
current at the same corner and supply (run O) out of it. In `cascode` and `wilson` the top edge
falls from level 1 to level 8. In `basic` the copy error falls from level 1 to level 8 (4.78 % to
2.07 % at 3.0 V), so it is not a pure gain error. The bottom edge measures current, so it lies
below the point where the sink's cascode leaves saturation. The clamp holds a node with an 8 µA
deficit at 1.077 V or more (the comparator's `clamp_v` at ff and 3.0 V), and a node near its
threshold rests higher. At Iin = 0.5 µA and 3.0 V level 8 rests at 1.086 … 1.203 V (ff … ss), and
its cascodes sit 0.63 … 0.73 V above their Vdsat in `cascode` and 0.18 … 0.19 V in `wilson`
(run O). The units sit 77 … 84 mV above theirs in `cascode`, whose six-device stack holds them at
0.33 … 0.34 V, and 0.53 … 0.63 V in `wilson`, where x puts them one Vgs up.

V(IIN) at 9 µA (run K), against 2.3 V:

| style | tt 3.3 V | tt 3.0 V | ss 3.3 V | ss 3.0 V | ff 3.3 V | ff 3.0 V |
|---|---|---|---|---|---|---|
| wilson, cascode | 0.858 V | 0.858 V | 0.909 V | 0.909 V | 0.804 V | 0.804 V |
| basic | 0.856 V | 0.856 V | 0.907 V | 0.907 V | 0.802 V | 0.802 V |

The keep-alive raises V(IIN) by about 1 mV.

## Hand calculation at one point

Level 8 of `wilson` at tt and 3.3 V, from the operating point at Iin = T8 = 7.978 µA and the
ramp of the same deck (run E):

- **Node capacitance.** The eight 3/1 cascode drains give 15.5 fF, the four p cascode drains
  8.3 fF, the follower's source 0.7 fF, the first inverter's three gates 31.6 fF, the keep-alive
  stack's drain 0.3 fF and the wiring 29.0 fF, so C = 85.3 fF.
- **Move.** When the ramp passes T8 the node stands at 1.444 V, and when D8 crosses VDD/2 it
  stands at 1.746 V, so ΔV = 0.302 V and Q = 85.3 fF × 0.302 V = 25.7 fC.
- **Charge term.** √(2 × 0.9 A/s × 25.7 fC) = 0.215 µA = 0.215 LSB.
- **Gate line.** The input line holds 1297 fF of gates and the p diode has gm = 60.4 µS at 8 µA,
  so s · C_g/gm = 0.9 A/s × 21.5 ns = 0.019 LSB.
- **Bias line.** p stands 0.77 mV high at the crossing (run K), and the units' gm/Id is 6.60 /V,
  so the sink carries 8 µA × 6.60 /V × 0.77 mV = 0.040 µA more, 0.040 LSB.

The bench gives 0.268 LSB. The charge term alone is 20 % low. With the gate-line term it is
0.234 LSB (−13 %), and with the measured bias-line term as well 0.275 LSB (+2 %). The inverter's
own delay is inside ΔV here, because the move is taken to the node's value at D8's crossing. The
node passes its DC value at T8 (1.582 V) 95 ns before D8 crosses. Level 2 by the same terms gives
0.203 + 0.035 + 0.005 = 0.243 LSB against 0.244 LSB on the bench (C = 79.2 fF, ΔV = 0.288 V).

## Step response and supply

The stretch row `settle` (`step.settle_ns` ≤ 500 ns) by a first estimate from the same netlist:
Iin steps by 1 LSB from k − ½ to k + ½ µA and back, with a 1 ns edge, and the delay runs from the
step to Dk past VDD/2. Delay in ns at tt and 3.3 V, run K:

| style | edge | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | `settle_ns` |
|---|---|---|---|---|---|---|---|---|---|---|
| wilson | rising | 184 | 150 | 138 | 132 | 129 | 127 | 126 | 125 | 665 (level 1, falling) |
| wilson | falling | 665 | 581 | 552 | 544 | 547 | 559 | 583 | 608 | |
| cascode | rising | 184 | 150 | 137 | 131 | 128 | 126 | 125 | 124 | 658 (level 1, falling) |
| cascode | falling | 658 | 566 | 527 | 506 | 493 | 485 | 483 | 479 | |
| basic | rising | 250 | 206 | 181 | 172 | 166 | 164 | 166 | 160 | 1386 (level 8, falling) |
| basic | falling | 1166 | 1044 | 1039 | 1072 | 1122 | 1189 | 1299 | 1386 | |

Every style misses the stretch row on the falling edge. Past its trip a node climbs until its p
copy and cascode leave saturation, about 3.1 V at 3.3 V (the window's top), and a falling step
must bring it some 1.35 V back with ½ µA. By hand the node's own 85 fF (level 8 of `wilson`)
takes 230 ns of that level's 608 ns. We take the rest to be the p devices coming out of triode,
which was not measured apart. The clamp bounds the node only from below.

The supply current in µA, into vdd alone, with Iin at k + ½ µA for k = 0 … 8, tt, 3.3 V, run K:

| style | k = 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | largest over all corners and supplies |
|---|---|---|---|---|---|---|---|---|---|---|
| wilson | 46.4 | 47.1 | 47.8 | 48.4 | 49.0 | 49.6 | 50.2 | 50.7 | 51.0 | 51.1 µA |
| cascode | 46.5 | 47.2 | 47.9 | 48.5 | 49.2 | 49.8 | 50.3 | 50.9 | 51.3 | 51.3 µA |
| basic | 43.6 | 44.4 | 45.2 | 45.9 | 46.6 | 47.3 | 48.0 | 48.6 | 49.1 | 49.1 µA |

Every level draws k µA from its copy or through its clamp, 36 µA in all, and the p diode
carries Iin. The hand budget's 72 µA counted the n diode's Iin from VDD too, which the front end
supplies. Against run A the keep-alive adds 0.46 … 0.48 µA at every point in `cascode` and
`wilson` and 1.47 … 1.48 µA in `basic`.

## Attempts

These runs led to the design above or were tried on the way. Unless a line says otherwise they
use the decks of `tclsh benches/ladder_gen.tcl -size keep=0 -size cx_w=19 -size cx_l=19`, the
earlier design without the keep-alive and with a 19 µm capacitor, on the same comparator views
as run K.

- **No keep-alive (run A).** Levels 2 … 8 lag 0.22 … 0.27 LSB in `wilson` and 0.21 … 0.24 LSB in
  `cascode`, but level 1 lags 0.37 … 0.40 and 0.36 … 0.39 LSB, one level past the budget in each
  of the 12 runs. `basic` lags 0.34 … 0.47 LSB, all eight levels past. The Wilson's IREF step with
  19 µm gives 7.4 … 8.6 % and 1.15 … 1.81 µs, and the largest supply current is 50.6 µA (`wilson`)
  and 50.8 µA (`cascode`).
- **Ramp from 0.5 µA (run D).** With the operating point at Iin = 0.5 µA (`ramp_from_ua = 0.5`),
  level 1 lags 0.27 LSB in both `wilson` and `cascode` at tt and 3.3 V, and the other levels
  hardly move. Level 1's excess in run A is the input path waking from zero current at the ramp's
  start. At zero current the input diode's gate sits near 0 V and the p gate line near VDD, and
  both must charge to their thresholds before the copies carry the input.
- **Sawtooth start (run F).** A copy of the Wilson's ramp deck whose ramp is replaced by an
  operating point at 9 µA, a 10 ns fall to 0 and the 0.9 µA/µs ramp, the start of the saw bench.
  Level 1 lags 0.28 LSB without the keep-alive and 0.28 LSB with it (tt, 3.3 V). The reset leaves
  the input path awake, so the ramp from a resting zero input is the harder case. We keep that
  case in the bench, because an input that rests at zero before it rises is a real case of the
  converter's use.
- **Shorter first-inverter stack (run G).** The first inverter's gates, mostly its n stack of two
  0.44/10 devices, are 31.6 fF of level 8's 85.3 fF. With both stacks of both cells at 0.44/5,
  `wilson` at tt and 3.3 V lags 0.37 LSB at level 1 and 0.22 … 0.24 LSB above, and its IREF step
  then overshoots 6.9 % but settles in 2.71 µs, past the 2 µs limit. `basic` lags 0.36 … 0.47 LSB
  without and with the keep-alive. We do not take it.

### `basic`

Its wiring sits on the nodes by topology, and the style has no cascode or x capacitor to change.
Three attempts, each at tt, ss and ff, 3.0 and 3.3 V:

| attempt | run | every level | worst per run | past 0.3 |
|---|---|---|---|---|
| as is, no keep-alive | A | 0.34 … 0.47 LSB | 0.43 … 0.47 LSB | 8 in every run |
| keep-alive, the design | K | 0.34 … 0.47 LSB | 0.41 … 0.47 LSB | 8 in every run |
| keep-alive, every input route as short as the shortest (8.9 fF) | H | 0.34 … 0.46 LSB | 0.39 … 0.46 LSB | 8 in every run |

The keep-alive takes level 1 from 0.43 … 0.45 to 0.37 … 0.40 LSB and leaves the others. The short
routes stand for a floorplan, not drawn, in which every copy's track reaches its comparator as
directly as levels 4 and 5 do. They take up to 25.6 fF off a node, and the best run still lags
0.39 LSB. The unit array's own tracks (59 … 85 fF) and the input array's (24 … 34 fF) stay on the
nodes in any floorplan, and out1's 38.6 fF to p kicks the gate line. A narrower or shielded
track would change the drawn arrays, which the generator takes as extracted, so it was not
tried. `basic`'s best figure is 0.34 … 0.46 LSB (run H).

## What was run

From the project's root, ngspice-45, 37 °C, with a `.spiceinit` of `set num_threads=1` and the
PSP model, at most three runs at a time, on 2026-12-24, by the run loops that are now the parts
`wiring`, `ramp`, `window`, `step`, `cx`, `cx_bcs` and `hand` of `benches/rerun.sh`:

- **Wiring.** `LADDER_WIRING_LIB=<copy of lib/ at 93470bf> bash benches/study/ladder_wiring.sh
  benches/study/ladder_wiring.txt` at 05:30 UTC, after `signoff extract signoff/comparator.toml
  comparator` at 05:30 UTC. lib/ was being edited at the time, so the arrays were drawn with the
  committed library. `bash benches/study/ladder_wiring.sh` with the library as committed with
  this note, after a new `make views` and `signoff extract`, wrote the same file apart from its
  date line (06:47 UTC).
- **Views.** `make views` at 06:08 UTC. Every run's includes of `build/views/comparator.spice`
  and `comparator_bias.spice` were pointed at copies of those two files taken at 06:08 UTC, because
  `make views` empties build/views while it runs.
- **Decks.** `tclsh benches/ladder_gen.tcl`, and for the attempts
  `tclsh benches/ladder_gen.tcl -out DIR -size keep=0 -size cx_w=19 -size cx_l=19`.
- **Run K.** The committed decks: the 18 ramp runs (06:12 … 06:16 UTC, 19 … 44 s a run), the 6
  window runs at ss (06:16 … 06:17 UTC, 15 … 31 s) and the 3 step runs at tt and 3.3 V
  (06:11 … 06:13 UTC, 50 … 87 s).
- **Run B.** The x capacitor loop on `benches/ladder_ramp_wilson.sp` with its DC and ramp includes
  taken out, 06:17 … 06:21 UTC for 1 … 22 µm without 21, and 06:28 UTC for 21 µm, 10 … 24 s a run.
  The `cap_bcs` runs at 3.3 V by the same loop with `cap_typ` replaced, 06:21 … 06:22 UTC for
  18 … 20 µm and 06:28 UTC for 21 µm.
- **Run E.** The hand-calculation run (`benches/rerun.sh hand`) with `hand_level = 8` and `2`,
  06:28 … 06:29 UTC.
- **Run O.** Operating points of the committed ramp decks at every corner and supply, with the
  control files replaced by a block that reads the keep-alive devices' currents at Iin = 0 and
  4 µA and, in `cascode` and `wilson`, the node, cascode and unit of levels 1 and 8 at Iin =
  0.5 µA, 06:28 … 06:29 UTC. The block is not kept.
- **Run A.** The 18 ramp runs on the decks without the keep-alive, 06:21 … 06:25 UTC.
- **Run D.** The tt 3.3 V ramp runs of `wilson` and `cascode` from run A's decks with
  `.csparam ramp_from_ua = 0.5`, 06:25 … 06:26 UTC.
- **Run F.** The tt 3.3 V ramp run of `wilson`, from run A's deck and from the committed deck,
  with a copy of `ladder_ramp.ctl` whose waveform is `pwl(0 9 10n 0 T 11)` with T = 10 ns +
  11 µA / 0.9 µA/µs, 06:25 … 06:26 UTC. The copy is not kept.
- **Run G.** The tt 3.3 V ramp runs of `wilson` and `basic` from run A's decks and of `basic`
  from the committed deck, with XM1, XM2 of `comparator_core` and XM31, XM32 of
  `comparator_bias_core` at L = 5 µm in the copied views, 06:26 … 06:27 UTC. The edited netlists
  are not kept.
- **Run H.** `tclsh benches/ladder_gen.tcl -out DIR -wiring FILE`, where FILE is the wiring file
  with every `route p` line set to 44.6 µm and 8.93 fF, and the six ramp runs of
  `ladder_ramp_basic.sp` from it, 06:26 … 06:27 UTC.
- **Tests.** `bash tests/bench/ladder.sh`, 53 cases, all passed (06:34 UTC).

## What was not run

- Mismatch, the sf and fs corners, other temperatures and VDD = 3.6 V.
- The converter's layout or its extracted netlist. The routes and the row's bias lines are
  estimates from drawn sizes, and the comparator's coupling to its own inner node is taken to
  ground.
- The trim network on the reference side, the inverter chain's load on Dk, and the MIM capacitor's
  corners other than `cap_typ`, except in the capacitor's sizing.
- The keep-alive stacks as drawn parts, their mismatch, and their spread over the five corners
  beyond tt, ss and ff. The stacks' 0.44/10 devices are the smallest of the kit, so their
  current spreads the most, and the threshold shift follows the difference of the two stacks.
- The saw bench's reset and its after-effects, except in run F.
