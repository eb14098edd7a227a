# Flow times

Measured on 2026-12-24 on a clean clone of commit a23e7e3 (the mirror cells and their benches),
on this machine (8 cores; the 2-core rows ran under `taskset -c 0,1`), with `/usr/bin/time`.
CI's limit is 120 minutes for one run of `.ci/run`; the plan's target is 60 (architecture §4.7).

| step | cores | wall | CPU (user) | what it runs |
|---|---|---|---|---|
| `make views` | 8 | 0.75 s | 0.60 s | cells/mirrors.tcl in batch Magic (4 cells and 4 kit device cells), xschem netlists of 4 schematics |
| `make test` | 8 | 3.99 s | 2.86 s | 35 library tests in batch Magic, 38 tests of benches/measure/mirror.ctl in ngspice |
| `make test` | 2 | 3.34 s | | the same |
| `signoff run signoff/mirrors.toml` | 8 | 9.85 s | 49.45 s | lock, DRC (kit KLayout deck), LVS and PEX (Magic, netgen) of 2 cells; spec: 2 benches x (5 corners + 40 mismatch samples) = 90 ngspice runs |
| `signoff run signoff/mirrors.toml` | 2 | 25.71 s | 44.82 s | the same |
| `.ci/run` (whole) | 8 | 16.4 s | 59.5 s | make test, make views, the sign-off, the pending list |

Per run: 90 ngspice runs of the mirror benches in about 45 CPU-seconds, so about 0.5 s a run
(one DC sweep of three points with the extracted netlist). The mirrors' budget in the plan is
10 CPU-minutes; they use under one.

Not measured yet: adc8's benches (not built), `make gds` (not part of CI).
