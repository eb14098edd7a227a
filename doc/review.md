# Review table

One row for each finding of the design review of the plan (`../shared/design-review.md`, DR1 …
DR7) and for each case of issue 4 (R4.1, R4.2). Each row names the test or run that closes it
and says where it stands now. A row is closed only when that test or run passes.
Issue 4's cases are described in `doc/design_review.rst`.

| id | finding | test or run that closes it | state |
|---|---|---|---|
| DR1 | input path headroom worked out at 1 µA, while the level-k copy carries k µA and the path 9 µA | slice bench (plan step 3): node window and copy error at k = 1 … 8 µA, ss, 3.0 and 3.3 V; `dc.vin_max_v` (`input_compliance`) at every corner and sample | open: the part is not built yet |
| DR2 | ring check blind to a deleted ring; nothing wrote the GDS it reads | pytest cases of the ring check: closed ring passes, one gap fails, ring absent fails, GDS missing fails; the planted fault `ladder_ring_deleted` fails `make ringcheck` with "ring open" | open: the part is not built yet |
| DR3 | sawtooth lag budgeted as a step, not a ramp | slice bench with a ramp at each k: lag against the §4.5 formula at one point by hand, before adc8 is drawn (R4.1 adds the cascode charge and the bias-line kick to it) | open: the part is not built yet |
| DR4 | CI time does not close | `doc/flow-times.md` from adc8's first extracted netlist (counts × times); each bench's short form against its full sweep at tt, thresholds within 5 nA | open: the part is not built yet (the mirrors' times are in `doc/flow-times.md`) |
| DR5 | one xschem testbench cannot serve both signoff and CACE | tests: every CACE limit equals the locked one; CACE's and signoff's figures at tt agree | open: the part is not built yet |
| DR6 | counter names (mirror0, ring0) against the locked cell names; unit counts wrong for cascode | `tests/lib/library.test`: `names-independent-of-order`, `counts-per-style`, `mirror-spec-cells-exist` | closed by those tests when `make test` passes |
| DR7 | trim residual one-sided; transfer term missing from the mismatch budget | DC bench: `dc.t8_err_lsb` at every corner and sample (centred search); trim DAC step and monotonicity bench at tt and in Monte Carlo | open: the part is not built yet |
| R4.1 | the ramp lag at level 8 leaves out the cascode units' channel charge (and, found in the study, the kick it gives the Wilson's bias lines) | study `benches/study/case1_level8_lag.sp` shows the case (plan's sizes: level 8 lags > 4 LSB in the whole ladder). Closed by the ladder ramp bench of `doc/adc8.md` (every level ≤ 0.4 LSB, real bias network, tt/ss/ff) and then `saw.tran_dc_max_lsb` and `saw.missing_codes` at every corner and sample | still open (listed): the rule is in `doc/adc8.md`; the library's part is built (`mirror -wc/-lc`, test `cascode-size`); adc8 is not built yet |
| R4.2 | trim range has no allowance for IREF's own tolerance | hand calculation in `doc/adc8.md` shows the case (the plan's trim leaves IREF −4.4 % … +9.5 %). Closed by the DC bench with IREF = 0.9 and 1.1 µA at every corner and in the 40 samples: `full_scale` and `trim_headroom` at both ends | still open (listed): IREF = 1 µA ± 10 % and the trim for it are stated in `doc/adc8.md`; adc8 is not built yet |

"Listed" means that the case's reason stands on the adc8 rows of `signoff/pending` that it keeps
open. Those rows are `tran_vs_dc`, `missing_codes` and their `_mc` rows for R4.1, and `full_scale`,
`trim_headroom` and their `_mc` rows for R4.2. The locked list lets the project narrow its rows
but add none, so the cases are given in the reasons of rows that are already there.
