# comparator

`comparator` is the comparator of one converter level, and `comparator_bias` makes its two bias
lines. Node nk is the drain of the level's p input copy and of its k-unit n sink. Below the
threshold the sink wins and nk sits low, above it the copy wins and nk rises, and dk goes high
once nk passes the trip point. Both cells are drawn by `cells/comparator.tcl` (`make views`),
each as a core in a ptap ring.

    comparator vdd vss vclamp vlim nk dk
    comparator_bias vdd vss vlim vclamp

## How it works

The comparator holds three parts:

- **Clamp.** An n follower (drain on vdd, gate on vclamp, source on nk) sources the level's
  deficit while the input is under the threshold. The node then rests about one follower Vgs
  under vclamp instead of falling to the rail, and the sink's cascodes stay saturated.
- **First inverter.** A p limiter on vlim feeds the inverter's p device, so the inverter can
  never draw more than the limit current (1 µA). Its n side is a stack of two long devices, so
  the inverter trips where the stack carries the limit current.
- **Second inverter.** A small inverter squares the first inverter's output, o1, up into dk.
  It has no limiter, so while nk rests at the trip point, o1 sits at its switching point and
  the comparator also draws this inverter's crossover current.

The bias cell takes the 1 µA that the converter sinks from vlim (a copy of IREF) through a p
diode, and builds two replicas:

- **Trip replica.** A copy of the limiter, a copy of the inverter's p device and a copy of the
  n stack, diode-connected at node a. Node a sits where the stack carries the limit current,
  which is the trip point.
- **Follower replica.** Thirty 10/1 n devices, diode-connected from vclamp down to a, fed by
  two narrow p copies in series on vlim. Their W/L is 1/40 of the vlim diode's, and they carry
  30.6 … 30.7 nA over tt, ss and ff, about 1/33 of the 1 µA limit current. vclamp is then a plus
  the follower Vgs at 1.0 nA per 10 µm device.

So vclamp minus the trip point is the Vgs at which the comparator's 1/1 follower carries a
fraction of a nA, at every corner. The trip point follows a, and the clamp follows the trip
point, so the clamp current at the trip (0.30 … 0.40 nA) and the clamp's distance under it
(0.45 … 0.47 V) barely move over corners and supplies, while the trip point itself moves by
0.15 V.

## Ports

`comparator`:

| port | carries |
|---|---|
| vdd | supply, the follower's drain and the limiter's source |
| vss | rail, n bodies and ring |
| vclamp | the follower's gate, from `comparator_bias` |
| vlim | the limiter's gate, from `comparator_bias` |
| nk | the level's node: the follower's source and the first inverter's gates |
| dk | output, high when nk is above the trip point |

`comparator_bias`:

| port | carries |
|---|---|
| vdd | supply |
| vss | rail, n bodies and ring |
| vlim | the p diode, from which the converter sinks 1 µA. Line to every comparator's limiter |
| vclamp | line to every comparator's follower gate |

## Sizes

| cell | device | W/L (µm) | sets |
|---|---|---|---|
| comparator | follower | n 1/1 | the clamp level, vclamp minus its Vgs at 8 µA |
| comparator | limiter | p 8.8/10 | the limit current, a 1:1 copy of the vlim diode |
| comparator | inverter p | p 0.44/1 | |
| comparator | inverter n stack | 2 × n 0.44/10 in series | the trip point, where the stack carries 1 µA |
| comparator | second inverter | n and p 0.44/0.64 | |
| comparator_bias | vlim diode | p 8.8/10 | |
| comparator_bias | trip replica | p 8.8/10, p 0.44/1 diode, 2 × n 0.44/10 diode | node a, the trip point |
| comparator_bias | follower replica feed | 2 × p 0.44/10 in series on vlim | the replicas' current, 30.7 nA at tt 3.3 V (about 1/33 of the limit current) |
| comparator_bias | follower replica | 30 × n 10/1, diode-connected | vclamp − a, the follower Vgs at a low current |

We checked the sizes with the hand figures below at ss and ff, 3.0 and 3.3 V.

### Follower replica count

The replica's count N sets the clamp current at the trip. The feed is fixed, so each replica
device carries 30.7 nA / N, and vclamp settles lower the more devices share it. The follower
sees that step on its gate with its source held at the trip, so the clamp current goes as 1/N.
The clamp level at 8 µA falls too, by about kT/q times ln of the ratio of counts (18.2, 10.7
and 7.6 mV from one count to the next at ff 3.0 V). We drew the bias cell with 10, 20, 30 and 40 replicas and ran the whole sign-off on each
(loop under "How to rerun"):

| N | `comparator_bias` area | `leak_na` at the corners | `leak_na` over 40 samples, 3.0 V / 3.3 V | samples over 1 nA | `clamp_v` at ff 3.0 V | `delay_ns` at ff 3.3 V |
|---|---|---|---|---|---|---|
| 10 | 1817.4 µm² | 0.901 … 1.195 nA | ≤ 1.685 / 1.866 nA | 23 / 30 | 1.1054 V | 115.1 ns |
| 20 | 2973.1 µm² | 0.452 … 0.600 nA | ≤ 0.982 / 1.085 nA | 0 / 2 | 1.0872 V | 118.6 ns |
| 30 | 4128.8 µm² | 0.302 … 0.401 nA | ≤ 0.762 / 0.847 nA | 0 / 0 | 1.0765 V | 120.6 ns |
| 40 | 5284.4 µm² | 0.227 … 0.301 nA | ≤ 0.467 / 0.517 nA | 0 / 0 | 1.0689 V | 122.0 ns |

The 30 row is the sign-off run under "Rows". The others are `signoff run
signoff/comparator.toml -j 2 --out build/signoff/comparator.rN` in a clone whose
`cells/comparator.tcl` gave `-replicas N`, on 2026-12-24 from 05:15:35 (10), 05:16:39 (20) and
05:17:52 UTC (40). The runs of 10 and 20 ended `SIGNOFF FAIL` on their spec rows (10 on `leak`
and `leak_mc`, 20 on `leak_mc`), the run of 40 ended `SIGNOFF PASS`.

We use 30. It is the smallest count of the four that holds `leak_mc`, with 0.15 nA to spare at
tt 3.3 V. Going to 40 would add 0.33 nA to that margin, but it costs 1156 µm² of bias cell
and takes 7.6 mV from the `clamp` row at ff 3.0 V, which is already the tightest corner row
(26.5 mV at 30, 18.9 mV at 40). Each step of 10 also adds 1.4 … 3.5 ns to the delay at ff
3.3 V, because nk rests lower under a lower vclamp.

## Rows

`signoff/comparator.toml` holds eight rows of our own, all on the extracted netlists at 37 °C.
The first five hold at VDD = 3.0 and 3.3 V at all five corners. The three mismatch rows repeat
three of them at tt over 40 samples at each supply, and every sample must hold.

| row | figure | limit | reason |
|---|---|---|---|
| `trip` | `comparator_dc.trip_v` | ≤ 2.0 V | the level's p input copy leaves saturation about 0.8 V under VDD at 3.0 V, and 0.2 V is kept for it |
| `clamp` | `comparator_dc.clamp_v` | ≥ 1.05 V | the level-8 cascodes of the Wilson ladder are saturated from 1.04 V at tt, and level 8 has the largest deficit (8 µA) |
| `trip_over_clamp` | `comparator_dc.trip_over_clamp_v` | ≥ 0.4 V | the clamp level stays clear of the trip point |
| `leak` | `comparator_dc.leak_na` | ≤ 1 nA | the clamp current at the trip moves the level's threshold by as much, 1 nA being 0.001 LSB |
| `delay` | `comparator_delay.delay_ns` | ≤ 150 ns | ½ LSB overdrive, 30 fF of wiring on nk |
| `leak_mc` | `comparator_dc.leak_na`, 40 samples at tt | ≤ 1 nA | as `leak`. The clamp current is exponential in the follower's threshold, so it spreads most |
| `clamp_mc` | `comparator_dc.clamp_v`, 40 samples at tt | ≥ 1.05 V | as `clamp` |
| `trip_over_clamp_mc` | `comparator_dc.trip_over_clamp_v`, 40 samples at tt | ≥ 0.4 V | as `trip_over_clamp` |

The benches and the contracts of their control files are in `benches/README.md`. In short,
`comparator_dc.sp` forces nk with a source swept from 0.6 to 2.4 V, and `comparator_delay.sp`
loads nk with 30 fF, an 8 µA sink and a source from vdd stepped from 7.5 to 8.5 µA at 1 µs.

`signoff run signoff/comparator.toml -j 2` ran in a clone of the project on 2026-12-24 from
05:12:23 UTC (64 s), on views that `make views` had built just before, and ended
`SIGNOFF PASS` (lock, drc, lvs, pex and spec passed, lef, rebuilt, goals and faults not
applicable). The figures below are from its `spec/values.csv`, with the margin to each row's
limit in parentheses.

| corner | VDD | `trip_v` | `clamp_v` | `trip_over_clamp_v` | `leak_na` | `delay_ns` |
|---|---|---|---|---|---|---|
| tt | 3.0 V | 1.6033 V (397 mV) | 1.1442 V (94 mV) | 0.4591 V (59 mV) | 0.354 nA (0.65 nA) | 100.8 ns (49.2 ns) |
| tt | 3.3 V | 1.6042 V (396 mV) | 1.1485 V (98 mV) | 0.4557 V (56 mV) | 0.391 nA (0.61 nA) | 118.9 ns (31.1 ns) |
| ss | 3.0 V | 1.6624 V (338 mV) | 1.1924 V (142 mV) | 0.4700 V (70 mV) | 0.302 nA (0.70 nA) | 93.7 ns (56.3 ns) |
| ss | 3.3 V | 1.6771 V (323 mV) | 1.2138 V (164 mV) | 0.4633 V (63 mV) | 0.378 nA (0.62 nA) | 113.1 ns (36.9 ns) |
| ff | 3.0 V | 1.5281 V (472 mV) | 1.0765 V (27 mV) | 0.4516 V (52 mV) | 0.366 nA (0.63 nA) | 109.5 ns (40.5 ns) |
| ff | 3.3 V | 1.5284 V (472 mV) | 1.0800 V (30 mV) | 0.4484 V (48 mV) | 0.401 nA (0.60 nA) | 120.6 ns (29.4 ns) |
| sf | 3.0 V | 1.6398 V (360 mV) | 1.1770 V (127 mV) | 0.4628 V (63 mV) | 0.350 nA (0.65 nA) | 100.1 ns (49.9 ns) |
| sf | 3.3 V | 1.6406 V (359 mV) | 1.1813 V (131 mV) | 0.4594 V (59 mV) | 0.386 nA (0.61 nA) | 118.6 ns (31.4 ns) |
| fs | 3.0 V | 1.5652 V (435 mV) | 1.1097 V (60 mV) | 0.4555 V (55 mV) | 0.357 nA (0.64 nA) | 101.6 ns (48.4 ns) |
| fs | 3.3 V | 1.5660 V (434 mV) | 1.1139 V (64 mV) | 0.4521 V (52 mV) | 0.394 nA (0.61 nA) | 119.2 ns (30.8 ns) |

The mismatch rows from the same run, with the mean and σ (÷ N) of each row's 40 samples:

| row | VDD | worst (sample) | margin | mean | σ |
|---|---|---|---|---|---|
| `leak_mc` | 3.0 V | 0.762 nA (38) | 0.24 nA | 0.367 nA | 0.130 nA |
| `leak_mc` | 3.3 V | 0.847 nA (38) | 0.15 nA | 0.405 nA | 0.144 nA |
| `clamp_mc` | 3.0 V | 1.1308 V (7) | 81 mV | 1.1434 V | 7.2 mV |
| `clamp_mc` | 3.3 V | 1.1351 V (7) | 85 mV | 1.1477 V | 7.3 mV |
| `trip_over_clamp_mc` | 3.0 V | 0.4390 V (12) | 39 mV | 0.4596 V | 8.7 mV |
| `trip_over_clamp_mc` | 3.3 V | 0.4354 V (12) | 35 mV | 0.4562 V | 8.7 mV |

The tightest rows are `clamp` at ff 3.0 V (27 mV), `delay` at ff 3.3 V (29 ns, 20 %),
`trip_over_clamp_mc` at tt 3.3 V (35 mV) and `leak_mc` at tt 3.3 V (0.15 nA). Because the
clamp current is exponential in a threshold, we fitted a log-normal to the 40 samples at tt
3.3 V (σ 0.32 in ln `leak_na`). The fit puts about 0.14 % of comparators over 1 nA, so 40
samples that hold do not show that every comparator of a converter holds.

`signoff sim signoff/comparator.toml comparator_dc --schematic -j 2 --out
build/signoff/comparator.sch_dc` (2026-12-24 05:19:39 UTC) gives the same corner figures on the
schematics, to 2 nV and 6e-8 nA. Its samples are other draws than the extracted ones (the
highest `leak_na` is 0.624 nA, at sample 9), and all of them hold.

The delay is where the layout shows. `signoff sim signoff/comparator.toml comparator_delay
--schematic -j 2 --out build/signoff/comparator.sch_delay` (2026-12-24 05:20:12 UTC) gives
49.6 … 69.5 ns on the schematics, against 93.7 … 120.6 ns extracted. The extracted comparator
puts 20.5 fF of wiring on nk (12.5 fF of it to vss) and 15.6 fF on o1, 3.3 fF of which couple
o1 to nk.

## Hand figures

`benches/comparator_hand.sp` prints the operating points that the hand figures need, from the
xschem netlists, with nk held at each corner's `trip_v` from the sign-off. It holds one
comparator at the trip point, one at the delay bench's rest (0.5 µA short of the sink), a kit
copy of the follower with its drain on a buffered copy of vclamp, and a kit copy of the n stack
with its drain at VDD/2 and its gates 1 mV either side of the trip point. It reads the bias
cell's devices by their numbers, and stops with a `MISS replicas` line unless the cell holds
30 replicas. We ran it on 2026-12-24 at 05:29:25 UTC at tt 3.3 V and at ss and ff, 3.0 and
3.3 V (under "How to rerun"). The wiring figures come from the `Cw` lines of the
sign-off's extracted `comparator`.

We work tt at 3.3 V in full.

- **Trip point.** Node a is 1.6183 V. The replica's stack carries 1.0290 µA, the 1 µA of its p
  copy and the 30.7 nA of the follower replica, and the stack's gm at the trip is 2.045 µS. A
  stack at the limit current (1 µA) sits lower by 0.0290 µA / 2.045 µS = 14.2 mV, at
  1.6042 V. `trip_v` is 1.6042 V.
- **Clamp current at the trip.** Each replica device carries 1.022 nA at Vgs = 0.7340 V, which
  is 0.102 nA for every µm of width. The comparator's follower has the same gate, and its source
  lies 14.2 mV lower (the trip point against a). Driven from its source, a device in weak
  inversion carries e times more for every kT/q, and the copy's sweep gives 26.6 mV, so the hand
  figure is 0.102 nA × exp(14.2 / 26.6) = 0.174 nA. `leak_na` is 0.391 nA. The kit copy splits
  the factor of 2.2. At the follower's bias with its drain on vclamp (Vds = 0.75 V, near the
  diode-connected replica's 0.73 V) it carries 0.304 nA, so the 1 µm device carries 1.75 times
  more per µm than a 10 µm one. With its drain on vdd (Vds = 1.70 V) it carries 0.391 nA, 1.28
  times more.
- **Delay.** nk carries 30 fF from the bench, 20.5 fF of wiring, 31.1 fF of the first inverter's
  gates and 0.3 fF of the follower's source junction, 81.9 fF in all. It rests at 1.3912 V and
  trips at 1.6042 V. With I = 0.5 µA and the follower's current still dying away over the first
  kT/q, the node needs 81.9 fF × (0.2130 − 0.0266 × ln 2) V / 0.5 µA = 31.9 ns. Past the trip
  the stack's current grows above the limit at gm · I / C = 2.045 µS × 6.11 mV/ns = 12.5 nA/ns,
  and it must take 17.6 fF × (3.190 − 1.317) V = 33.0 fC out of o1 (15.6 fF of wiring, 1.8 fF of
  the second inverter's gates, 0.25 fF of junctions) down to the second inverter's switching
  point. That takes √(2 × 33.0 fC / 12.5 nA/ns) = 72.7 ns, so the hand figure is 104.6 ns.
  `delay_ns` is 118.9 ns. An ad hoc copy of the sign-off's tt 3.3 V run.sp with its control
  block replaced by a transient and `meas` lines (2026-12-24 05:21:49 UTC, not kept) gives the
  same delay, puts nk at the trip 31.8 ns after the step and dk at VDD/2 87.1 ns later, with nk
  at 2.05 V by then. The first inverter's part is the one that the hand figure underrates. The
  3.3 fF between o1 and nk give back part of o1's fall to nk, which slows nk's rise. Counted as
  a Miller load on nk while o1 falls by 1.87 V and nk rises by 0.44 V, C grows by
  3.3 fF × (1 + 1.87 / 0.44) = 17 fF, the ramp drops to 10.3 nA/ns, and the hand figure
  becomes 31.9 + 80.0 = 111.9 ns.

The same figures at ss and ff:

| | ss 3.0 V | ss 3.3 V | ff 3.0 V | ff 3.3 V |
|---|---|---|---|---|
| node a | 1.6730 V | 1.6916 V | 1.5415 V | 1.5421 V |
| vclamp | 2.4718 V | 2.4940 V | 2.2050 V | 2.2057 V |
| replica stack current | 0.9910 µA | 1.0280 µA | 1.0283 µA | 1.0296 µA |
| stack gm at the trip | 1.943 µS | 1.973 µS | 2.124 µS | 2.126 µS |
| trip point by hand | 1.6776 V | 1.6774 V | 1.5282 V | 1.5282 V |
| `trip_v` | 1.6624 V | 1.6771 V | 1.5281 V | 1.5284 V |
| replica device current | 1.019 nA | 1.020 nA | 1.020 nA | 1.020 nA |
| clamp current by hand | 0.152 nA | 0.176 nA | 0.169 nA | 0.171 nA |
| follower copy, drain on vclamp | 0.262 nA | 0.305 nA | 0.297 nA | 0.301 nA |
| `leak_na` | 0.302 nA | 0.378 nA | 0.366 nA | 0.401 nA |
| C on nk | 80.8 fF | 80.8 fF | 83.0 fF | 83.0 fF |
| nk at rest | 1.4411 V | 1.4622 V | 1.3141 V | 1.3172 V |
| o1 at rest, at the trip | 2.880 V, 1.229 V | 3.183 V, 1.341 V | 2.893 V, 1.206 V | 3.197 V, 1.304 V |
| delay by hand (node + o1) | 32.8 + 69.4 = 102.2 ns | 31.8 + 72.8 = 104.6 ns | 32.5 + 68.2 = 100.7 ns | 32.0 + 72.3 = 104.3 ns |
| `delay_ns` | 93.7 ns | 113.1 ns | 109.5 ns | 120.6 ns |

The trip point by hand holds to 0.3 mV except at ss 3.0 V, where it reads 15 mV high. There the
limiter no longer gives 1 µA at the trip point. The stack copy carries 0.970 µA at `trip_v`, and
the replica's own p branch 0.960 µA. With 0.970 µA in place of 1 µA the hand figure is 1.6620 V.
The clamp current by hand is low by the same factor of 1.73 … 1.76 for the follower's width at
every point, and the drain adds 1.15 … 1.33. The delay by hand stays within 10 % at 3.0 V
(9 % high at ss, 8 % low at ff), and reads 7.5 … 13.5 % low at 3.3 V.

## How to rerun

From the project's root:

```
make views
signoff run signoff/comparator.toml -j 2
signoff sim signoff/comparator.toml comparator_dc --schematic -j 2 --out build/signoff/comparator.sch_dc
signoff sim signoff/comparator.toml comparator_delay --schematic -j 2 --out build/signoff/comparator.sch_delay
bash tests/bench/comparator.sh
bash benches/rerun.sh comparator_hand
awk '/^\.subckt comparator /, /^\.ends/' \
  build/signoff/comparator/spec/comparator_delay/tt_vdd_3.3/cells.spice |
  awk '/^Cw/ {for (i = 2; i <= 3; i++) c[$i] += $4} END {for (n in c) printf "%s %.2f fF\n", n, c[n] * 1e15}'
```

`benches/rerun.sh comparator_hand` runs the hand deck at each corner with its supply and
`trip_v` (`benches/README.md`). The 05:29:25 UTC run set them by editing the deck's lines. The
script's run on 2026-12-24 at 09:14 UTC printed the same lines as the edited deck at all five
points, and the figures of the tables above. `bash tests/bench/comparator.sh` ran at 05:24:03 UTC
in the same clone and passed 47 cases with its one listed miss.

The replica counts of the table under "Sizes" come from this loop. It rewrites
`cells/comparator.tcl` and `build/views`, so we ran it in a clone, and a fresh `make views` on
the project's own `cells/comparator.tcl` brings the drawn cell back:

```
for n in 10 20 40; do
  sed -i "s/^gastrostim::comparator -bias .*-name comparator_bias_core\$/gastrostim::comparator -bias -replicas $n -name comparator_bias_core/" \
    cells/comparator.tcl
  make views && signoff run signoff/comparator.toml -j 2 --out build/signoff/comparator.r$n
done
```

Not run: mismatch at corners other than tt (the `clamp` row is tightest at ff), mismatch of
the delay, the spread of `trip_v` (no row holds it), replica counts other than 10, 20, 30 and 40, temperatures other than
37 °C, VDD = 3.6 V, the falling edge of dk, the comparator on a real level (the p input copy
and the ladder's sink in place of the benches' ideal sources), and the kicks that eight
comparators give vclamp and vlim.
