# adc8 — eight-level clockless current-multiplication converter

**adc8 is not built yet.** No cell, schematic, layout or bench of it exists in this repository
(`benches/study/case1_level8_lag.sp` is a schematic study of its ladder, not adc8).
This page says how its parts must be built: the plan (`architecture.md` §1–§4) with the rules
that issue 4's two cases added (review rows R4.1 and R4.2 in `doc/review.md`). Where this page
and the plan differ, this page carries the later rule; the plan's own text is not changed here.

## Ports

| port | direction | what it carries |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 … 3.6 V for `vdd_shift`) |
| IIN | input current | 0 … 9 µA sunk by the converter; V(IIN) ≤ 2.3 V at 9 µA (`input_compliance`) |
| IREF | input current | **1 µA ± 10 %**, sunk by the converter, from the bias block (below) |
| TRIM0 … TRIM3 | static logic in | 4-bit trim code, 3.3 V levels; TRIM3 is the MSB |
| D1 … D8 | logic out | thermometer code; Dk = 1 when Iin > k · Iu |

No other pin and no ideal element inside the block.

### IREF tolerance at the port (R4.2)

IREF = 1 µA ± t with **t = 10 %**. This is the tolerance the bias block must meet. The bias block
states no tolerance yet, so 10 % is assumed here until it does. If it states another t, the trim
below is worked out again with the same rule.

## Trim: range and step for the IREF tolerance (R4.2)

The trim scales the unit current Iu by f(c) = 1 + s · (c − c0), where c is the code (0 … 15), s
is the step and c0 is the code where f = 1. The trim currents come from a scaled copy of IREF
(§4.4), so s is a fixed fraction of IREF. The level-8 gain error before trim is the product of
IREF's error δI (|δI| ≤ t) and the converter's own error δc (|δc| ≤ a = 7.4 %: 3σ = 6.4 % from
§4.4, plus 1 % between corners). The search needs a factor f_n = 1 / ((1 + δI)(1 + δc)), which
lies in:

    f_min = 1 / ((1 + t)(1 + a))        f_max = 1 / ((1 − t)(1 − a))        R = f_max − f_min

The centred search (input 8 µA + ½ step) ends on code c with f(c) within −1 … 0 steps of
f_n (1 + s/2). So it stays on codes 1 … 14 (`trim_headroom`) and lands within ±½ step
(`full_scale`) exactly when

    f(1) − s/2 ≤ f_min    and    f(14) + s/2 ≥ f_max,    which needs  s ≥ R / 14.

The residual is then r ∈ [−(½ + e) · 8s, +½ · 8s] LSB, where e is the trim DAC's worst step error
as a fraction of a step. It must hold `full_scale` (±0.25 LSB). Through the term (k/8) · r it
also enters the INL budget of §4.1: 3σ(T7 − 7) + (7/8)|r| ≤ 0.5 LSB, with 3σ ≈ 0.27 LSB.

Hand figures, with a = 7.4 % (the numbers of the rule above; nothing was simulated for them):

| t (IREF) | f_min … f_max | R | s ≥ R/14 | ½ step at level 8 |
|---|---|---|---|---|
| 0 | 0.931 … 1.080 | 14.9 % | 1.06 % | 0.04 LSB |
| 5 % | 0.887 … 1.137 | 25.0 % | 1.79 % | 0.07 LSB |
| 10 % | 0.847 … 1.200 | 35.3 % | 2.52 % | 0.10 LSB |
| 15 % | 0.810 … 1.271 | 46.1 % | 3.29 % | 0.13 LSB |

Take the plan's trim: s = 2 %, c0 = 8, so codes 1 … 14 give f = 0.86 … 1.12. It serves
f_n = 0.85 … 1.13 only. That leaves IREF −4.4 % … +9.5 %. This is the issue's case: IREF 10 % low
and the converter 6.4 % low need f_n = 1.187. The search then ends on code 15 (f = 1.14), where
T8 = 8 × 0.90 × 0.936 × 1.14 = 7.68 µA, −0.32 LSB. It misses `full_scale` and `trim_headroom`.

**Requirement on adc8 (t = 10 %):**
- step **s = 3 %** of the unit current, with **f = 1 at code 7** (c0 = 7). Then codes 1 … 14 give
  f = 0.82 … 1.21, and codes 0 and 15 give 0.79 and 1.24. The needed f_n = 0.847 … 1.200 is
  covered, with 4.2 % to spare below and 2.5 % above, beyond the ½ step;
- the search's input is 8 µA + ½ step = **8.12 µA** (not 8.08);
- the trim DAC's worst step is within **±¼ step** (e ≤ 0.25, σ of a step ≤ 1/12 step). Then
  r ∈ [−0.18, +0.12] LSB against ±0.25, and the INL budget is ≈ 0.27 + 0.16 = 0.43 LSB against 0.5.
  With e = 0.5 the residual would reach −0.24 LSB, and INL ≈ 0.48 LSB, too close;
- if the bias block states t ≤ 5 %, then s = 2 % with c0 = 7 is enough (f = 0.88 … 1.14 on codes
  1 … 14). Code 8 as the nominal code (the plan) is off-centre in either case, because
  1/(1 − x) lies further from 1 than 1/(1 + x).

## Sizes

- **Ladder units:** sg13_hv_nmos W = 3 µm, L = 10 µm (30 µm² ≥ 20 µm²; pair σ ≤ 1.25 %, §4.1), at
  1 µA. Level k uses k units of one common-centroid array.
- **Cascode units (R4.1): a size of their own.** A cascode unit sets no ratio, so it does not need
  the matching area of a ladder unit. Its channel charge is what the node must move at the
  threshold (below). The library call therefore takes the cascode unit's W and L apart from the
  ladder unit's (`gastrostim::mirror -wc WC -lc LC`, in the library since issue 4). Candidate: W = 3 µm, L = 1 µm. That is about 12× less channel charge than
  3/10, and it stays in saturation at 1 µA. The ladder ramp bench below picks the size.
- **Cascode gate line (R4.1):** the ladder's cascode gates must not hang on the improved Wilson's
  input node (x) as the plan draws it, unless the ladder ramp bench below shows every level
  within budget that way. On x, the channel charge that each level releases as it trips flows
  into x. The Wilson loop passes it on to the sink gate line p, and p raises every unit's
  current while the ramp climbs. In the case 1 study this made the lag grow with k, up to
  1.1 LSB at level 8 even with 3/1 cascodes, and 0.80 LSB with 20 pF on x and on p. With x held
  it was 0.46 LSB. Bias the cascode gates from a line of their own, held stiff (a branch of its
  own, decoupling, or both), and print p's kick in the ramp bench. This changes what the plan
  calls the wilson style, so it is to be settled in the plan before adc8 is drawn.
- **Input path:** its own devices, sized for 9 µA (§1, DR1); one gate line for the p diode and
  eight p copies.

## Speed budget with the channel charge (§4.5 extended, R4.1)

For level k on a ramp of slope s = 0.9 µA/µs:

    lag_k = √(2 · s · Q_k) + s · C_g / g_m + (bias-line term)  ≤  0.4 LSB
    Q_k  = C_node · ΔV_node  +  k · (ΔQ_ch + C_src · ΔV_src)

- ΔQ_ch: the channel charge that one cascode unit gives up between deep triode (node low) and
  saturation at the trip point, ≈ Cox·W·L · (vgt_triode − ⅔ vgt_sat).
- C_src · ΔV_src: the source node's own junction and overlap charge.
- The bias-line term: the shift of Iu while x and p are kicked. It must be measured; it is not
  computed here.

Figures of the case 1 study (tt, 37 °C, schematic; `doc/study-case1-cascode-charge.md`):
- ΔQ_ch = 94 fC a unit for W/L = 3/10 and 7.6 fC for 3/1.
- C_node · ΔV_node = 36 fC, with 27 fF of fixed capacitance at the node.
- So Q_8 = 0.80 pC, a lag of 1.20 LSB by hand (1.16 simulated), for 3/10, and Q_8 = 0.11 pC,
  0.44 LSB by hand (0.42 simulated), for 3/1.

The plan's budget (C·ΔV ≲ 45 fC) holds only with the cascode charge small. Even then level 8 sits
at 0.43 LSB in the whole-ladder run with held bias lines. Getting it under 0.4 LSB is part of
the design, through the cascode size, the node's swing and the p copy's drain.

## Benches that must run for these rules

- **Ladder ramp bench (before layout), R4.1:** the whole ladder at schematic level, with all
  eight levels, each level's k units under their own cascodes, the real bias network (every
  unit's gate on x and p, no ideal bias source), one input gate line, and the array's wiring
  capacitance estimated from the drawn placement. Inputs: ramp 0.9 µA/µs; lag of each level
  against the DC sweep of the same netlist, at tt, ss and ff. Limit: ≤ 0.4 LSB at every level.
  Print x's and p's kick at each crossing. One level alone does not show the bias-line term;
  level 8 with the other levels idle underestimates it. The slice bench of the plan's step 3
  runs the same ramp at level 8 with all eight units.
- **Saw bench (after layout):** `saw.tran_dc_max_lsb` and `saw.missing_codes` on the extracted
  netlist, as the specification says.
- **IREF at both ends of its tolerance, R4.2:** the DC bench, with the same trim search first,
  runs with IREF = 0.9 µA and IREF = 1.1 µA at every corner and in the 40 Monte Carlo samples.
  It prints `t8_err_lsb` and `trim_code`, and these must hold `full_scale` and `trim_headroom`.
  The saw and supply benches run at both ends at tt. In the project's own configuration these
  are rows with `at = {iref = ["0.9u", "1.1u"]}` (the deck's IREF source reads `{iref}`). They
  can be written when adc8 and its benches exist, and until then the case stands on the pending
  list. They add about 2 × (5 + 40) DC runs to a sign-off; count them in `doc/flow-times.md`.
- **Trim DAC bench:** its step and monotonicity at tt and in Monte Carlo (DR7), with the worst
  step against ±¼ step.
