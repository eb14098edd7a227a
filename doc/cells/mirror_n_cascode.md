# mirror_n_cascode

A wide-swing (low-voltage) cascode current mirror of `sg13_hv_nmos` units, ratio {1 1 2 4}, in a
ptap ring. It sinks: the input, the bias and the outputs all take current in. The ring cell holds
`mirror_n_cascode_core`; both are drawn by `cells/mirrors.tcl` (`make views`), topology in
`lib/gastrostim/mirror.tcl`.

`mirror_n_cascode vss iin ibias out1 out2 out3`

| port | carries |
|---|---|
| vss | rail, bodies, ring, dummies |
| iin | Iin = 1 µA in; the diode branch's cascode drain and every unit's gate |
| ibias | 1 µA in; the cascode gate line, made by the bias stack |
| out1, out2, out3 | 1 ×, 2 ×, 4 × Iin in |

Sizes: every device is one unit, W = 3 µm, L = 10 µm (30 µm² of gate): 8 units (1 + 1 + 2 + 4, common
centroid), 8 cascode units over them, a bias stack of 6 units in series, dummies around. Unit drains
are nodes x1 … x8 (x4 under the diode branch, x5 under out1).

## Unit size
Architecture §4.1 asks ladder units of ≥ 20 µm² with pair σ ≤ 1.25 %, and the cell row
`n_cascode_mc` σ ≤ 1.5 %. Run: `benches/study/unit_pair_sigma.sp` (1:1 pair at 1 µA, copy at 1.65 V,
mos_tt_mismatch, 37 °C), loop below, 2026-12-24; σ over samples (÷ N), in %:

| W/L (µm) | area | n σ, seeds 1…40 | n σ, seeds 1…400 | p σ, 1…40 | p σ, 1…400 |
|---|---|---|---|---|---|
| 2/10 | 20 µm² | 1.225 | 1.249 | 0.545 | 0.531 |
| 2.5/10 | 25 µm² | 1.195 | 1.223 | 0.541 | 0.514 |
| **3/10** | 30 µm² | **1.172** | **1.201** | **0.538** | **0.502** |
| 2/4 | 8 µm² | 2.785 | 2.881 | 1.359 | 1.221 |

The 40-seed figures equal those of an earlier ad hoc run the same day (not committed). Every size sees the same normalised
draws (one n and one p pair per run), so the column orders the sizes cleanly; the absolute σ of a
40-sample estimate still moves by about ±11 % (1/√(2N)). An ad hoc run the same day that held all
eight pairs in one netlist (each size its own draws; not committed) gave n 3/10 σ = 1.42 %.
The n unit sets the size: 2/10 sits on the 1.25 % line, 3/10 is 4 % under it at 400 seeds, a thin
margin that a 40-sample check can miss; 2/4 fails. 3/10 is the unit.

## Bias stack
ibias is the Vgs of k units in series at 1 µA (about one unit at W/(kL)); x = ibias − Vgs(cascode)
is the unit's Vds. Run: `benches/study/cascode_bias.sp` (n mirror, 3.3 V, 37 °C), 2026-12-24; unit
margin = Vds − Vdsat (PSP `vdss`); knee = out1 voltage at which I1/Iin − 1 reaches −0.5 %:

| k | unit Vds tt (V) | Vds − Vdsat tt / ss / ff (mV) | ratio error tt / ss / ff (%) | knee tt / ss / ff (V) |
|---|---|---|---|---|
| 3 | 0.154 | −114 / −114 / −113 | 0.188 / 0.168 / 0.212 | 0.417 / 0.426 / 0.408 |
| 4 | 0.209 | −48 / −47 / −49 | 0.083 / 0.073 / 0.094 | 0.420 / 0.428 / 0.412 |
| 5 | 0.256 | +2 / +4 / −0.1 | 0.028 / 0.024 / 0.033 | 0.415 / 0.422 / 0.407 |
| **6** | 0.299 | **+45 / +48 / +42** | **0.011 / 0.010 / 0.013** | **0.406 / 0.413 / 0.398** |

The drawn cell's netlist gives the k = 6 row to the last digit (same run). All k meet the 0.5 % row;
only k = 6 keeps the unit out of triode at every corner, with the least error and no cost in knee
(below k = 6 the unit in triode loses current faster as x drops). An earlier ad hoc run's tt Vds 0.154 /
0.208 / 0.255 / 0.298 V agree within 1.2 mV. The library draws even k only; k = 8 was not run.

## Headroom by hand (tt, 3.3 V, operating point from `mirror_window.sp`, 2026-12-24)
Unit Vgs = V(iin) = 0.847 V, Vov = 0.295 V, Vdsat = 0.253 V; ibias = 1.233 V, cascode Vgs 0.935 V
(Vt 0.64 V with its source at x), so x = 0.299 V. Bottom of the window by §4.2:
2 Vov + margin = 2 × 0.295 + 0.045 = 0.64 V; with PSP's Vdsat, x + Vdsat(cascode) = 0.299 + 0.256 =
0.56 V. The measured edge lies lower (0.41 V): past its Vdsat the cascode still carries 1 µA in
triode, and out1 loses 0.5 % only when x has fallen about 32 mV (x = 0.267 V at out1 = 0.407 V, an
ad hoc sweep of the same netlist). Top: out1 stays within 0.5 % up to VDD, but not by much at
3.3 V: its current rises by 0.43 % at out1 = 3.3 V (table below), and an ad hoc operating point
there shows 1.00023 µA in the cascode's channel and 4.2 nA from its drain into the body (PSP `idb`,
impact ionisation at Vds ≈ 3 V). An ad hoc sweep (tt, 3.3 V) puts the rise at +0.02 % at 2.5 V;
the 3.0 V runs end at +0.15 %.

## DC runs of the schematic (`benches/study/mirror_window.sp`, 2026-12-24)
Iin = ibias = 1 µA, out2 = out3 = VDD/2, out1 swept 0 … VDD in 1 mV; window bottom = lowest out1
with I1 within 0.5 % of I1(VDD/2); "above" = largest |I1/I1(VDD/2) − 1| from VDD/2 to VDD; node
voltages at VDD/2.

| corner | VDD | window bottom | above | V(iin) | V(ibias) | x (diode) | x (out1) | unit Vds − Vdsat | I1 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 0.414 V | 0.146 % | 0.899 V | 1.296 V | 0.304 V | 0.305 V | 48 mV | 1.0001 µA |
| ss | 3.3 V | 0.414 V | 0.415 % | 0.899 V | 1.296 V | 0.304 V | 0.305 V | 48 mV | 1.0001 µA |
| tt | 3.0 V | 0.407 V | 0.153 % | 0.847 V | 1.233 V | 0.298 V | 0.299 V | 45 mV | 1.0001 µA |
| tt | 3.3 V | 0.407 V | 0.432 % | 0.847 V | 1.233 V | 0.298 V | 0.299 V | 45 mV | 1.0001 µA |

VDD/2 stays ≥ 1.09 V above the bottom (ss, 3.0 V).

## Sign-off simulation on the extracted netlist
`signoff sim signoff/mirrors.toml mirror_n_cascode --corner tt`, 2026-12-24 02:08 UTC (it also ran
the 40 mismatch samples at tt):

| figure | tt | 40 samples | row |
|---|---|---|---|
| ratio_err_pct | 0.0114 % | 0.242 … 2.546 % | n_cascode_ratio ≤ 0.5 % at corners: met at tt |
| unit_err_pct | +0.0114 % | −2.546 … +2.340 %, σ 1.148 % | n_cascode_mc σ ≤ 1.5 %: met |
| rout_mohm | 10 454 MΩ | 9 465 … 11 844 MΩ | n_cascode_rout ≥ 1000 MΩ (stretch): met |

The cell's σ is a little under the 3/10 pair's (1.17 … 1.20 %); an ad hoc run of the schematic
cell with seeds 1…40 of mos_tt_mismatch (2026-12-24, not committed) gave 1.079 %.

## How to rerun (project root, after `make views`)
```
mkdir -p /tmp/spinit && printf 'set num_threads=1\nosdi %s\n' \
  $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi > /tmp/spinit/.spiceinit
export SPICE_USERINIT_DIR=/tmp/spinit; set -o pipefail
for c in ss tt; do sed "s/ mos_tt\$/ mos_$c/" benches/study/mirror_window.sp | ngspice -b \
  | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done
for c in tt ss ff; do sed "s/ mos_tt\$/ mos_$c/" benches/study/cascode_bias.sp | ngspice -b \
  | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done
N=40
for wl in 2u:10u 2.5u:10u 3u:10u 2u:4u; do w=${wl%:*}; l=${wl#*:}; for s in $(seq 1 $N); do
  sed -e "s/^\.option seed=1\$/.option seed=$s/" -e "s/^\.param w_unit=2u l_unit=10u\$/.param w_unit=$w l_unit=$l/" \
    benches/study/unit_pair_sigma.sp | ngspice -b 2>&1 | grep -E '^(err_|MISS)' | sed "s|^|$w/$l |"
done; done | awk -v n=$N '$2 ~ /^MISS/ {print; bad = 1; next}
  {k = $1 " " $2; c[k]++; s[k] += $4; q[k] += $4 * $4}
  END {for (k in c) {m = s[k] / c[k]; printf "%s samples = %d mean = %.3f sigma = %.3f\n", k, c[k], m, sqrt(q[k] / c[k] - m * m)
       if (c[k] != n) {print "MISS " k ": " c[k] " samples of " n; bad = 1}}; exit bad}' | sort
```
The block took 1 min 43 s on 2026-12-24 (N = 40); N = 400 makes the pair loop ≈ 2 min alone.

Not run: sf and fs corners, other temperatures, VDD = 3.6 V (where the impact-ionisation rise at
the top will be larger), the window and the bias study on the extracted netlist, mismatch on the
window, stacks longer than 6.
