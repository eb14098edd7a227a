Design review: issue 4
======================

Issue 4 holds two cases, found by reading the plan (``architecture.md``) and the locked
specification, with nothing simulated. Both cases held for the plan. Each
entry below gives the case, what was run, the result, where the rule now stands and the state.
The project's review table is ``doc/review.md`` (rows R4.1 and R4.2).

R4.1 Cascode channel charge at level 8
--------------------------------------

**Case.** The plan's speed budget (§4.5) counts only the node's capacitance. With the default
Wilson ladder the cascode units have the ladder unit's size (one ``-w``/``-l`` in the library
call), 3 µm × 10 µm. Below threshold level 8's eight cascode units sit in deep triode. Before the
node can trip, their sources must rise to about 0.85 V, and the small excess current of a ramp
must carry off their channel charge. So level 8 lags by more than the 0.5 LSB of ``tran_vs_dc``.

**Run.** ``benches/study/case1_level8_lag.sp`` (ngspice-45, tt, 37 °C, 3.3 V, schematic level,
no mismatch, no wiring; run on 2026-12-24). It simulates a DC sweep and a 0.9 µA/µs ramp of the
same netlist. The lag is the ramp's crossing of the first inverter's output through VDD/2 minus
the DC crossing. The run covers level-8 slices (one p copy, eight sink units each under its own
cascode, a current-limited first inverter, an improved-Wilson bias with the other 28 units'
gates on its lines), and whole ladders of all eight levels on one Wilson, with cascode units
3/10, 3/1 or none, and with the bias lines free or held.

**Result.** The case holds, and the lag is larger than the issue's estimate.

- Node and channel charge alone (bias lines held), level 8: 1.16 LSB for 3/10 cascodes,
  0.42 LSB for 3/1, 0.23 LSB with no cascode. The hand formula √(2·s·Q) with
  Q = C·ΔV + k·(ΔQ_ch + C_src·ΔV_src) gives 1.20 and 0.44 LSB. The charge is 94 fC a 3/10 unit,
  about twice the issue's 50 fC.
- With the Wilson's own bias lines, the charge each level gives up as it trips is pushed into the
  cascode gate line x. Through the Wilson loop it raises the sink gate line p, and so every
  unit's current, while the ramp climbs. In the whole ladder with 3/10 cascodes the lag grows from
  0.64 LSB at level 1 to 3.9 LSB at level 7. Level 8 does not trip below 12 µA (a listed miss of
  the deck); on the plan's 0 … 9 µA sawtooth code 8 would be missing. With 3/1 cascodes the lag is
  still 1.11 LSB at level 8. With x held and 3/1 cascodes it is 0.46 LSB. With x and p held it is
  0.43 LSB.
- The issue also says that a level-1 slice shows about 0.45 LSB and passes. That part is wrong
  for these sizes: level 1 lags 0.54 LSB with held bias lines and 0.64 LSB with the Wilson's
  (whole ladder, 3/10 cascodes). A level-1 slice would already fail.

**Where the rule stands.** ``doc/adc8.md`` holds the rule:

- cascode units have a size of their own (candidate 3/1);
- the cascode gates are not on the Wilson's input node, or that node is held stiff;
- §4.5's budget gains k·ΔQ_ch and a measured bias-line term;
- a whole-ladder ramp bench with the real bias network must show every level ≤ 0.4 LSB before
  layout.

Its figures are in ``doc/study-case1-cascode-charge.md``. The library now takes the cascode unit's size
apart from the unit's (``gastrostim::mirror -wc WC -lc LC``, test ``cascode-size`` in
``tests/lib/library.test``; a 3/1 cascode n mirror on 3/10 units was drawn DRC- and LVS-clean with
it on 2026-12-24 in a scratch run, ratio error 0.04 % at tt, ss and ff); adc8 must use it.

**State.** Still open, listed: adc8 is not built yet. The case stands in the reasons of adc8's
``tran_vs_dc`` and ``missing_codes`` rows in ``signoff/pending``.

R4.2 Trim range against IREF's tolerance
----------------------------------------

**Case.** IREF comes from the bias block, whose tolerance is stated nowhere, and every bench
feeds exactly 1 µA. The 4-bit trim was sized for the converter's own spread only. Take IREF 10 %
low and a converter 6.4 % low: code 15 gives T8 = 8 × 0.90 × 0.936 × 1.14 = 7.68 µA, which is
−0.32 LSB against ±0.25. The search also ends on code 15, outside codes 1 … 14.

**Run.** A hand calculation (no converter exists), in ``doc/adc8.md``. The needed
correction is f_n = 1/((1 + δI)(1 + δc)), with δI within ±t and δc within ±7.4 % (3σ = 6.4 % plus 1 %
corners). Codes 1 … 14 reach every f_n with the centred search's ½ step when
f(1) − s/2 ≤ f_min and f(14) + s/2 ≥ f_max, so s ≥ (f_max − f_min)/14. The residual is
[−(½ + e)·8s, +½·8s] LSB, where e is the trim DAC's worst step error.

**Result.** The case holds. The plan's trim (2 % step, nominal code 8, so f = 0.86 … 1.12 on
codes 1 … 14) allows IREF only −4.4 % … +9.5 %. For IREF ± 10 % the step must be at least 2.5 %,
and the nominal code moves to 7, because 1/(1 − x) is further from 1 than 1/(1 + x).

**Where the rule stands.** ``doc/adc8.md`` states IREF = 1 µA ± 10 % at the port: the
tolerance the bias block must meet, assumed until the bias block states its own. For it:

- step 3 % with f = 1 at code 7, giving f = 0.82 … 1.21 on codes 1 … 14;
- search input 8.12 µA;
- trim DAC worst step within ±¼ step, so the residual stays in −0.18 … +0.12 LSB and the INL
  budget at about 0.43 LSB;
- the DC bench runs with IREF = 0.9 and 1.1 µA at every corner and in the 40 samples.

**State.** Still open, listed: adc8 is not built yet. The case stands in the reasons of adc8's
``full_scale`` and ``trim_headroom`` rows in ``signoff/pending``.
