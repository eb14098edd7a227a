# Flow times

CI must finish one run of `.ci/run` within 60 minutes. We aim at 40 minutes on two cores, with
50 CPU-minutes or less for adc8's sign-off and 5 or less for the mirrors'.

The table was measured on 2026-12-24 on a clean clone of commit a23e7e3 (the mirror cells and
their benches), on this machine with 8 cores, using `/usr/bin/time`. The 2-core rows ran under
`taskset -c 0,1`.

| step | cores | wall | CPU (user) | what it runs |
|---|---|---|---|---|
| `make views` | 8 | 0.75 s | 0.60 s | cells/mirrors.tcl in batch Magic (4 cells and 4 kit device cells), xschem netlists of 4 schematics |
| `make test` | 8 | 3.99 s | 2.86 s | 35 library tests in batch Magic, 38 tests of benches/measure/mirror.ctl in ngspice |
| `make test` | 2 | 3.34 s | | the same |
| `signoff run signoff/mirrors.toml` | 8 | 9.85 s | 49.45 s | lock, DRC (kit KLayout deck), LVS and PEX (Magic, netgen) of 2 cells, and the spec runs, 2 benches × (5 corners + 40 mismatch samples) = 90 ngspice runs |
| `signoff run signoff/mirrors.toml` | 2 | 25.71 s | 44.82 s | the same |
| `.ci/run` (whole) | 8 | 16.4 s | 59.5 s | make test, make views, the sign-off, the pending list |

The 90 ngspice runs of the mirror benches take about 45 CPU-seconds, about 0.5 s a run (one DC
sweep of three points on the extracted netlist). The mirrors use under one of their 5
CPU-minutes.

Not measured yet: adc8's benches, because the converter is not built, and `make gds`, which is
not part of CI. Each adc8 bench is to be timed on the converter's first extracted netlist, and
its count of runs times its time a run goes into this table. The counts are in `doc/adc8.md`
under Flow time.
