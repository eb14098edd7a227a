# Flow times

CI must finish one run of `.ci/run` within 60 minutes. We aim at 40 minutes on two cores, with
50 CPU-minutes or less for adc8's sign-off and 5 or less for the mirrors'.

The first table is `.ci/run` as a whole, run from a clean clone of commit 23246b8 with an empty
environment (no HOME), on this machine with 8 cores, on 2026-12-24 from 06:58 UTC (8 cores) and
from 06:59 UTC (2 cores, under `taskset -c 0,1`), using the shell's `time`.

| run | cores | wall | CPU (user) | what it runs |
|---|---|---|---|---|
| `.ci/run` | 8 | 84 s | 270 s | `make test` (452 passed, 5 listed misses), `make views`, both sign-offs, the pending list |
| `.ci/run` | 2 | 176 s | 280 s | the same |

In the 2-core run the mirrors' spec group took 64 s and the comparator's 62 s. Both sign-offs
ended `SIGNOFF PASS` in both runs.

The rest of this note was measured between 05:07 and 05:44 UTC in a clone of commit 93470bf
that held the uncommitted files of the working tree as they stood at 05:07 UTC (the step
benches, the p Wilson's 6/7 upper devices, the comparator cells with 20 follower replicas and
no mismatch rows). It ran on this machine with 8 cores, using `/usr/bin/time`.
The 2-core rows ran under `taskset -c 0,1`. Other work shared the machine (load average 3 to 5
at each start), so every step ran twice, and `make views` on 8 cores four times. The table gives
the range of the runs, with CPU as user plus system time.

| step | cores | wall | CPU | what it runs |
|---|---|---|---|---|
| `make views` | 8 | 3.1 … 5.8 s | 3.2 … 5.8 s | `cells/mirrors.tcl`, `cells/bounds.tcl` and `cells/comparator.tcl` in batch Magic (24 cells of ours and 22 kit device cells), xschem netlists of 24 schematics |
| `make views` | 2 | 4.2 … 4.6 s | 4.2 … 4.6 s | the same |
| `make test` | 8 | 40.2 … 44.6 s | 58.0 … 67.1 s | 404 cases in 8 suites, 399 passed and 5 listed misses |
| `make test` | 2 | 45.7 … 50.7 s | 55.4 … 61.9 s | the same |
| `signoff run signoff/mirrors.toml` | 8 | 27.8 … 37.7 s | 132 … 182 s | lock, DRC (kit KLayout deck), LVS and PEX (Magic, netgen) of 10 cells, and 280 ngspice runs |
| `signoff run signoff/mirrors.toml` | 2 | 77.4 … 83.0 s | 145 … 157 s | the same |
| `signoff run signoff/comparator.toml` | 8 | 16.0 … 18.0 s | 80.0 … 89.6 s | lock, DRC, LVS and PEX of 2 cells, and 20 ngspice runs |
| `signoff run signoff/comparator.toml` | 2 | 38.5 … 39.8 s | 74.6 … 75.3 s | the same |

Both sign-offs ended `SIGNOFF PASS` in every run, and the mirror runs gave identical
`values.csv`. The counts of ngspice runs are those of the run folders under
`build/signoff/*/spec/`:

| sign-off | benches | runs | one run at tt |
|---|---|---|---|
| mirrors | 6 DC benches × (5 corners + 40 mismatch samples) | 270 | 0.5 s (`mirror_p_wilson`) |
| mirrors | 2 step benches × 5 corners | 10 | 2.3 s (n), 2.8 s (p) |
| comparator | `comparator_dc` × 5 corners × 2 supplies, and since commit 135cd0b × 40 mismatch samples × 2 supplies at tt | 10, now 90 | 0.65 s |
| comparator | `comparator_delay` × 5 corners × 2 supplies | 10 | 5.9 s |

The single runs were timed again by hand from the sign-off's own run folders, one at a time. The
mirrors use at most about 3 of their 5 CPU-minutes. Taking 0.5 s for every DC run, the step
benches are 4 % of the mirrors' runs but about 15 % of their ngspice time.

`make test` is mostly serial, so two cores cost it little. Its suites took, one by one on 8 cores
at 05:19 UTC:

| suite | cases | wall | CPU |
|---|---|---|---|
| `tests/lib/run.sh` | 162 (2 listed misses) | 8.8 s | 8.7 s |
| `tests/lib/interactive.sh` | 2 | 1.7 s | 1.6 s |
| `tests/bench/run.sh` | 38 | 2.3 s | 2.5 s |
| `tests/bench/comparator.sh` | 48 (1 listed miss) | 5.2 s | 5.3 s |
| `tests/bench/step.sh` | 84 (2 listed misses) | 5.2 s | 5.5 s |
| `tests/bench/xschem.sh` | 7 | 5.0 s | 5.2 s |
| `tests/mc/run.sh` | 14 | 12.5 s | 36.6 s |
| `tests/study/run.sh` | 49 | 0.9 s | 1.0 s |

The ladder suite, `tests/bench/ladder.sh` (53 cases), joined `make test` after these runs and is
counted in the first table's 452.

adc8's benches are not measured either, because the converter is not built, nor is `make gds`,
which is not part of CI. Each adc8 bench is to be timed on the converter's first extracted
netlist, and its count of runs times its time a run goes into this table. The counts are in
`doc/adc8.md` under Flow time.
