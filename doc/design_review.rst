Design review
=============

Every finding against the design of adc8 and the mirror library has one row here. A row names
the case that fails, how much it matters, what we changed, and the test or run that shows the
change works. A row is closed only when that test or run passes. Figures without a named run are
hand calculations, and the row says so. Rows on the converter stay open until adc8 exists,
because only its comparator cells and unit array are drawn so far. The case of each open row
also stands on the matching rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 24 20 12

   * - id
     - finding and failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - DR1
     - The input path's headroom was worked out at 1 µA, but the level-k copy carries k µA
       and the path up to 9 µA. A 2/10 p unit needs Vsg 2.54 V at 8 µA at ss (operating
       point, 2026-12-24), so the upper levels never trip, and an ideal input source in the
       bench hides it.
     - high: order, inl and input_compliance fail
     - The input path has its own devices sized for 9 µA (a 20/2 p diode needs 0.94 V at
       9 µA, ss). The improved Wilson stays on the reference side, and the input path is a
       wide-swing cascode. Node windows are computed at each level's own current. V(IIN)
       must stay at or below 2.3 V at 9 µA (``input_compliance``).
     - The whole-ladder ramp bench's window decks (``benches/ladder_window_<style>.sp``) at
       each level's own current, ss, 3.0 and 3.3 V, with the keep-alive current: the trip lies
       1.04 V or more inside the window in ``cascode`` and ``wilson`` (0.69 V in ``basic``),
       and copy k errs by 0.05 … 0.08 % once its 58 nA share of the keep-alive is taken out
       (2.1 … 5.7 % in ``basic``). V(IIN) at 9 µA is 0.80 … 0.91 V at tt, ss and ff
       (``benches/ladder_ramp_<style>.sp``). Then ``dc.vin_max_v`` at every corner and
       sample.
     - open: met at schematic level, adc8 is not built
   * - DR2
     - The ring check was blind to a deleted ring, and nothing wrote the GDS it reads. With
       a planted fault ``ladder_ring_deleted`` a script that checks only the rings it
       finds exits 0, and a stale GDS still shows the old ring.
     - high: a planted fault would pass
     - A committed ``rings.txt`` lists every required ring, and an absent or broken ring is
       reported as "ring open". ``make ringcheck`` writes the GDS from the fresh .mag first.
     - Ring check tests: a closed ring passes, one gap fails, an absent ring fails, a missing
       GDS fails. The fault ``ladder_ring_deleted`` fails ``make ringcheck`` with "ring open".
     - open: the ring check is not written
   * - DR3
     - The sawtooth lag was budgeted as a step, not a ramp. By hand, a 150 fF node that swings
       1 V on the 0.9 µA/µs ramp needs √(2CΔV/s) = 577 ns to trip, so it lags 0.52 LSB
       before any inverter delay.
     - high: ``tran_vs_dc`` fails
     - The lag is budgeted as √(2·s·Q) + s·C_g/gm plus a measured bias-line term (R4.1 adds
       the cascode charge to Q).
     - The whole-ladder ramp bench, with the lag checked against the formula at one point by
       hand. The study ``benches/study/case1_level8_lag.sp`` already matches it at level 8
       (1.20 LSB by hand, 1.16 simulated). At level 8 of ``benches/ladder_ramp_wilson.sp``
       (clamped, with the keep-alive current, tt, 3.3 V) √(2·s·Q) gives 0.215 LSB, and with
       the gate-line and the measured bias-line terms 0.275 LSB, against 0.268 LSB simulated.
       At level 2 the terms give 0.243 LSB against 0.244 LSB.
     - open: the formula holds at schematic level within 3 % with its terms, adc8 is not
       built
   * - DR4
     - CI time did not close. At about 27 s a full 1800-point DC sweep and 60 s a
       two-period sawtooth (estimates, not measured), the 90 DC and 50 sawtooth runs of one
       adc8 sign-off take about 90 CPU-minutes alone, before the supply runs, the mirrors,
       DRC, LVS, PEX and the fault rebuilds.
     - medium: CI would time out, no row fails
     - Coarse sweep with bisection of each crossing. The sawtooth starts from an operating
       point at 9 µA, with one reset and one ramp. Styles other than the default are signed
       off outside CI unless the measured times allow.
     - ``doc/flow-times.md`` from the converter's first extracted netlist. Each bench's short
       form against its full sweep at tt, thresholds within 5 nA.
     - open: the mirrors' times are measured, adc8's are not
   * - DR5
     - One xschem testbench cannot serve both signoff and CACE. CACE 2 substitutes its own
       ``CACE{...}`` tokens and reads figures from files, while signoff feeds a plain deck
       and reads ``name = value`` lines.
     - medium: the datasheet would not run or would disagree, no row fails
     - Plain decks and ``benches/measure/*.ctl`` hold the one measurement. Thin CACE
       templates, generated, include the same control files.
     - Tests: every CACE limit equals the locked one, and CACE's figures at tt agree with
       signoff's.
     - open: the CACE datasheets are not built
   * - DR6
     - Counter names (mirror0, ring0) did not match the locked cell names, and unit counts
       were wrong for cascode. Signoff rows name ``mirror_n_cascode``, a patch that drops one
       ring renumbers every later ring, and ``{1 1 2 4}`` in cascode needs 16 units plus
       bias, not 8.
     - high: signoff finds no cell
     - The project's cell scripts pass ``-name`` on every call, and counters serve
       interactive use only. A ringed cell holds its ``*_core`` and the ring. Cascode and
       Wilson add a cascode row.
     - ``tests/lib/library.test``: ``names-independent-of-order``, ``counts-per-style``,
       ``mirror-spec-cells-exist``.
     - closed by those three cases (``tests/lib/run.sh``, 2026-12-24)
   * - DR7
     - The trim residual was one-sided, and the mismatch budget left out the transfer term. A
       search at exactly 8 µA ends with T8 up to one step below 8 µA and never above.
       By hand, σ(T7 − 7) is about 0.09 LSB rather than 0.07 once the input copies count,
       which puts the worst INL of 40 samples near 0.5 LSB.
     - high: ``inl_mc`` and ``full_scale`` can fail
     - The search keeps the nearer of two neighbouring codes (R5.3). The budget carries the
       transfer term, and ladder units must have a pair σ of 1.25 % or less (3/10 n: 1.20 %
       over 400 seeds, ``benches/study/unit_pair_sigma.sp``). The trim currents come from a
       scaled copy of IREF.
     - DC bench: ``dc.t8_err_lsb`` at every corner and sample. Trim DAC bench: step and
       monotonicity at tt and in Monte Carlo.
     - open: adc8 is not built
   * - R4.1
     - The ramp lag left out the cascode units' channel charge and the Wilson's bias-line
       kick. In the whole ladder with 3/10 cascodes on the Wilson's x at tt, the lag grows
       from 0.64 LSB at level 1 to 3.9 LSB at level 7, and level 8 does not trip below
       12 µA, so code 8 is missing. With 3/1 cascodes level 8 still lags 1.11 LSB.
     - high: ``missing_codes`` and ``tran_vs_dc`` fail
     - Cascode units take a size of their own (``mirror -wc/-lc``, test ``cascode-size``).
       Every comparator node is clamped from below. The budget counts k·ΔQ_ch and a measured
       bias-line term. A clamped probe with 3/1 cascodes gives 0.20 … 0.33 LSB. A keep-alive
       current (about 58 nA into the input pin, about 43 nA off every node) keeps the input
       path from resting at zero current. It moves every threshold by −0.015 LSB alike and
       costs about 0.5 µA of supply.
     - The whole-ladder ramp bench (``benches/ladder_ramp_<style>.sp``): every level at
       0.3 LSB or less at tt, ss, ff, 3.0 and 3.3 V. With the keep-alive current every level
       lags 0.21 … 0.27 LSB in ``cascode`` and ``wilson``, and ``basic`` lags 0.34 … 0.47 LSB
       at every level. Without it, level 1 lags 0.36 … 0.40 LSB in ``cascode`` and ``wilson``
       on a ramp that starts at Iin = 0. Then ``tran_vs_dc`` and ``missing_codes`` on the
       extracted converter.
     - open: met at schematic level in ``cascode`` and ``wilson``, ``basic`` misses, adc8 is
       not built
   * - R4.2
     - The trim range had no allowance for IREF's own error. With IREF 10 % low, a converter
       6.4 % low and the first trim (2 % step, code 8 nominal), code 15 gives
       T8 = 7.68 µA, −0.32 LSB, outside codes 1 … 14 (hand calculation).
     - high: ``full_scale`` and ``trim_headroom`` fail
     - IREF is 1 µA ± 10 % at the port. The trim step is 3 % with code 7 nominal, so codes
       1 … 14 give f = 0.82 … 1.21.
     - DC bench with the trim search at IREF 0.9, 1.0 and 1.1 µA, at every corner and
       sample.
     - open: adc8 is not built
   * - R5.1
     - Moving the ladder's cascodes off the Wilson's x makes the Wilson oscillate. With M1, M2
       3/10, M3, M4 3/1, 36 units on p and the cascodes on an ideal line, an IREF step of
       1.00 → 1.02 µA gives a sustained oscillation of the unit current between 0.85 and
       1.25 µA, period 231 … 243 ns, at tt, ss and ff. With the cascodes on x and nothing
       else the step overshoots 97 … 100 % and still rings by 8 … 18 % of the step 9 µs
       later.
     - high: every threshold moves
     - The cascodes stay on x, and x gets a compensation capacitor sized by an IREF step run
       (overshoot 10 % or less, 1 % settling within 2 µs). In the same run 1 pF on x gives
       4.1 … 5.2 % overshoot and 1.1 µs settling.
     - Cells: ``benches/mirror_n_wilson_step.sp`` and ``benches/mirror_p_wilson_step.sp`` with the
       rows ``n_wilson_step_overshoot``, ``n_wilson_step_settle``, ``p_wilson_step_overshoot`` and
       ``p_wilson_step_settle`` (10 % and 2 µs), on the extracted cells at tt, ss, ff, sf and fs.
       ``mirror_n_wilson`` (5/10 upper devices) meets both with 1.38 … 1.57 % and 0.476 … 0.488 µs.
       ``mirror_p_wilson`` overshot 320 … 334 % with its first 3/1 upper devices. Their gates are x's
       capacitance, so the cell now has 6/7 upper devices (1.05 pF of gate on x, 751 µm² more cell
       area), which give no overshoot and 0.71 … 0.76 µs. The sizes tried are in
       ``doc/cells/mirror_p_wilson.md``. Ladder: the IREF step of ``benches/ladder_ramp_wilson.sp``,
       with the ladder's own bias network, cascodes, unit gates and keep-alive stacks and a
       20 µm × 20 µm ``cap_cmim`` from x to VSS (400 µm², 0.60 pF), gives 7.8 … 9.0 % and 1.23 … 1.36 µs at tt,
       ss and ff, 3.0 and 3.3 V, and 9.04 … 9.96 % at the kit's low capacitor corner, 0.04 points
       inside the limit at ff. 19 µm overshoots 10.84 % there. Without the capacitor it overshoots
       20.9 … 21.8 %.
     - open: closed for both Wilson cells, extracted, at five corners. The ladder's bias
       meets both limits at schematic level and is not extracted yet.
   * - R5.2
     - The ramp budget is spent before any wiring. 160 ladder slots under LU.b's 20 µm tie
       distance make an array about 400 µm long. At about 0.2 fF a µm of wiring (out1 of the
       extracted ``mirror_n_cascode`` carries 27 fF over a 157 µm cell), a node that spans it
       carries 80 … 100 fF, and level 8 lags about 0.5 LSB at tt (hand calculation).
     - high: ``tran_vs_dc`` loses its margin
     - The cascodes of level k sit beside its comparator, so the long wires land on cascode
       sources that the clamp keeps still. Nk carries 30 fF of wiring or less. The first
       inverter trips just above the clamp's 1 nA point, set by a device that tracks the
       clamp.
     - The whole-ladder ramp bench with the node capacitance of a drawn placement, then
       ``tran_vs_dc`` on the extracted converter. Built with the comparator cell, the
       whole-ladder ramp bench and the converter's layout. With the extracted unit and input
       arrays and the comparator's extracted nk, the long tracks (67 … 93 fF and 42 … 69 fF)
       land on cascode sources in ``cascode`` and ``wilson``, Nk carries 29.0 fF, and every
       level lags 0.27 LSB or less with the keep-alive current. In ``basic`` they land on the
       nodes (154 … 186 fF), and every level lags 0.34 … 0.47 LSB, and still 0.34 … 0.46 LSB
       with every input route at its shortest.
     - open: met at schematic level in ``cascode`` and ``wilson``, the converter's layout is
       not drawn
   * - R5.3
     - The trim residual ignored the real step's scale, and the DAC rule did not bound the
       7→8 carry. At IREF 1.1 µA and a converter 7.4 % high, one step moves T8 by 0.28 LSB,
       or 0.35 LSB if that step is ¼ step long. A fixed search input of 8.12 µA then leaves
       a residual as low as 8.12 − 0.35 − 8 = −0.23 LSB, 0.02 LSB inside ``full_scale``. A
       binary DAC with σ(MSB) = 1/12 step gives σ(7→8) = 0.11 step (hand calculation).
     - high: ``full_scale`` has no margin
     - After the search, T8 is bisected at the code found and at the next one, and the
       nearer code is kept, so the residual stays within half the real step (0.18 LSB or
       less). The σ of the 7→8 step itself must be 1/12 step or less.
     - DC bench at IREF 0.9 and 1.1 µA: ``t8_err_lsb`` within half the measured step. Trim
       DAC bench in Monte Carlo with the 7→8 step's σ. Built with the converter's DC bench
       and its shared trim search, and the trim DAC bench.
     - open
   * - R5.4
     - The IREF runs broke the flow-time target. At 8 s a short DC run and 40 s a short
       sawtooth (assumed, not measured), 180 DC runs and 50 sawtooth runs with the supply,
       vdd and step runs need 61 CPU-minutes or more, against 40.
     - medium: CI time, no row fails
     - At IREF 0.9 and 1.1 µA only the trim search and a bisection of T8 run (about 20
       operating points). The sawtooth bench is timed before its 50 runs enter CI.
     - ``doc/flow-times.md`` from the converter's first extracted netlist.
     - open
   * - L1
     - ``ring -space 0.05`` and ``0.2`` drew rings that fail DRC (pSD.j, pSD.j1, Gat.d) around an nmos mirror.
     - high: the cell fails DRC
     - The least space is worked out from the kit's rule deck and how deep the cell's layers lie inside its box (0.25 um around nmos units, 0.62 um around a comparator cell). A smaller space is refused.
     - ``lib:ring-space-*``; ``bounds_n_space`` and ``bounds_p_space`` in the mirrors' sign-off.
     - closed
   * - L2
     - ``ring -type ptap -net vdd`` around an nmos mirror drew a ring whose LVS fails with 22 bodies on vdd.
     - high: the cell fails LVS
     - The ring's net is the body net of the devices that it ties, from the description or the saved schematic. Another ``-net`` is refused.
     - ``lib:ring-net-body``, ``lib:ring-net-from-disk``, ``lib:ring-net-one-port``.
     - closed
   * - L3
     - ``-name sg13_hv_nmos_VH2595`` wrote over a kit device cell, and ``-name ptap1`` took the kit's symbol, so LVS found no device.
     - high: a broken cell or a kit file overwritten
     - Names that the kit holds (its symbols, xschem's own, its LEF and GDS cells, its extraction devices, its generators' cell names) are refused.
     - ``lib:name-kit``, ``lib:name-kit-near``, ``lib:name-kit-every``, ``lib:name-kit-no-xschem``, ``lib:name-kit-gds-garbled``.
     - closed
   * - L4
     - ``mirror -bias 100`` drew a cell that no ring can tie (a unit 30.6 um from the ring, LU.b).
     - medium: the call draws a cell that cannot be signed off
     - Every call refuses a cell with a device past the latch-up distance from a ring at 0.43 um. A cascode stack too long names the longest that fits (36 units n, 28 p, at 3/10).
     - ``lib:bias-stack-past``, ``lib:bias-stack-inside``, ``lib:bias-stack-bounds``, ``lib:ring-latchup-pmos``, ``lib:ring-latchup-nmos``; ``bounds_n_stack`` and ``bounds_p_stack`` in the mirrors' sign-off.
     - closed
   * - L5
     - ``array -units 1000`` and ``comparator -bias -replicas 1000`` passed LVS and failed DRC (TGO.e, TGO.f).
     - medium: the cell fails DRC
     - Past 912.1 um Magic's GDS writer works in squares, and the ThickGateOx rule's grow-min leaves slivers inside the ring. The square is read from the kit's tech file, and a ring or a counted row wider than it is refused (77 nmos units, 362 replicas).
     - ``lib:gds-step-*``, ``lib:square-*``; ``bounds_n_wide`` and ``bounds_bias_wide`` in the mirrors' sign-off.
     - closed
   * - L6
     - ``-w 1e1 -l 0x5`` read 0x5 as 5, and ``-ratio {1 010}`` 010 as 8.
     - low: a cell of another size
     - Sizes and counts take plain decimal numbers only.
     - ``lib:plain-inside``, ``lib:bad-ratio-hex``, ``lib:bad-ratio-octal``, ``lib:bad-groups-octal`` and the number cases of ``lib:bad-*``.
     - closed
   * - L7
     - A 300-character name, ``array::offsets`` on a ring or comparator and ``gastrostim::output`` on a file ended in raw Tcl errors (a name past 125 characters crashes Magic).
     - low: no cell, but no one-line refusal
     - One line each: names of at most 125 characters, offsets only of patterned cells, an output folder that is no file.
     - ``lib:name-length``, ``lib:offsets-not-a-pattern``, ``lib:output-file``.
     - closed
   * - L8
     - ``make gds`` wrote 6 of the 10 signed-off mirror cells and none of the comparator's.
     - medium: ring check and kit LVS would read stale or missing GDS
     - ``make gds`` reads the cells of ``signoff/BLOCK.toml``.
     - ``gds:mirrors``, ``gds:comparator`` and the bad-configuration cases of ``tests/gds/run.sh``.
     - closed
   * - L9
     - ``make mc`` called the largest magnitude the worst, so for ``rout_mohm`` it printed the best sample; without ngspice ``make test`` printed each failure twice.
     - low: a study figure misread
     - ``make mc`` prints the least and the greatest, and the worst by the sense of the figure's row. A missing tool is named once and fails.
     - ``mc:worst-under-min``, ``mc:worst-under-max``, ``mc:order-*``, ``runner:missing-tool``, ``runner:once-*``.
     - closed
   * - L10
     - The library held an nmos diffusion to LU.b by its nearest part only, as the kit's deck does. ``bounds_n_greatest`` and ``bounds_n_stack`` passed sign-off with N+ 28.70 and 22.83 um from their ring.
     - medium: the cells break LU.b as the kit's rule states it
     - Every part of an nmos diffusion within 20 um of the ring. Both cells redrawn at the new bounds (two rows, 36-unit stack). ``tools/lu_b.py`` measures every drawn cell.
     - ``lib:ring-latchup-nmos``, ``lib:ring-latchup-nmos-hand``, ``lib:bias-stack-bounds``, ``lib:comparator-bias-greatest-latchup``, ``rules:lu_b-*``, ``gds:lu_b:*``.
     - closed
   * - D1
     - The converter note said the limiter keeps a node at its trip point from dominating the supply; the unlimited second inverter conducts there.
     - low: a note overstated
     - Sentence narrowed; the comparator note names the crossover current.
     - none: documents only
     - closed

Runs behind the figures
-----------------------

- DR1: one-device operating points, ``benches/study/headroom_op.sp`` at ss (ngspice-45, 37 °C,
  2026-12-24), described in ``doc/adc8.md`` under Headroom.
- DR6: ``bash tests/lib/run.sh`` on 2026-12-24. All three cases passed.
- L10: ``klayout -b -r tools/lu_b.py`` on the GDS that ``make gds BLOCK=mirrors`` wrote on
  2026-12-25, before and after the change (28.70 and 22.83 um before, 17.07 and 19.63 um
  after). The changed library refuses the old cells with the depths that the script measured
  on their GDS: 22.83 um for the 52-unit stack at its ring of 0.43 um, and 27.63 um for the old
  ``bounds_n_greatest_core`` at 0.43 um, which its ring at 1.5 um puts 1.07 um farther out, at
  28.70 um.
- R4.1: ``benches/study/case1_level8_lag.sp``, with its runs, tables and hand calculation in
  ``doc/study-case1-cascode-charge.md``. The clamped ladder probe,
  ``benches/study/clamp_probe.sp`` run at tt and 3.3 V on 2026-12-24, is described in
  ``doc/adc8.md`` under Speed, with its table.
- R5.1: the IREF step of the improved Wilson (thesis Figure 3.12),
  ``benches/study/wilson_bias_step.sp`` with ``online=0``, ``online=1`` and ``cx=1p online=1``,
  run at tt, ss and ff on 2026-12-24, described in ``doc/adc8.md`` under Speed. The period is
  taken between the first and the third crossing of the final value after 8 µs.
- R5.1, cells: ``signoff run signoff/mirrors.toml`` of commit 318a63c on a clean clone,
  2026-12-24 at 06:09 UTC, SIGNOFF PASS. The 3/1 figures are from the same command at 04:48 UTC,
  before the upper devices were changed.
- R5.2: ``mirror_n_cascode`` drawn by ``cells/mirrors.tcl`` and extracted by Magic
  (``extract all``, ``ext2spice cthresh 0``) on 2026-12-24. That extraction is not kept.
- DR1, DR3, R4.1, R5.1 (the ladder's bias) and R5.2: the whole-ladder ramp bench,
  ``benches/ladder_gen.tcl`` and its decks with the keep-alive current and the 20 µm capacitor,
  run on 2026-12-24 between 06:11 and 06:29 UTC on the wiring file of 05:30 UTC, and the same
  decks without the keep-alive in the same period. The runs, tables and hand calculation are in
  ``doc/study-ladder-ramp.md``.

The study decks and their run lines are listed in ``benches/README.md``.

R4.1 Cascode channel charge and the bias-line kick
--------------------------------------------------

Below threshold, level 8's eight cascode units sit in deep triode. Before the node can trip,
the small excess current of the ramp must carry off their channel charge, and on the Wilson's
x that charge also kicks the bias lines, which lifts every later level's threshold during the
ramp. Level slices alone miss the kick, because it builds up as the lower levels trip.

The fix has three parts: a cascode unit size of its own (3/1 is the candidate), a clamp on
every comparator node, and the ramp budget with the charge term. In the clamped probe the 3/1
ladder lags 0.20 … 0.33 LSB and the DC thresholds do not move. Levels 7 and 8 still sit above
the ramp bench's 0.3 LSB, so the first inverter's trip point and the node's wiring must buy it
back (R5.2). In the whole-ladder ramp bench, with the drawn comparator, the drawn arrays' wiring
and the keep-alive current, every level of ``cascode`` and ``wilson`` lags 0.27 LSB or less,
and every level of ``basic`` lags 0.41 … 0.47 LSB. The library's part is built:
``gastrostim::mirror -wc WC -lc LC`` sizes the cascode row apart from the units (test
``cascode-size`` in ``tests/lib/library.test``).

R4.2 Trim range against IREF's tolerance
----------------------------------------

IREF comes from the bias block, and the converter must take its error as well as its own. A
hand calculation in ``doc/adc8.md`` (under Trim) gives the needed factor
f_n = 1/((1 + δI)(1 + δc)) over IREF ± 10 % and a converter error of ± 7.4 %, that is
0.847 … 1.200. The first trim (2 % step, code 8 nominal, f = 0.86 … 1.12 on codes 1 … 14)
allows IREF only −4.4 % … +9.5 %. A 3 % step with code 7 nominal covers the whole range.
Nothing of this has been simulated, because no converter exists.
