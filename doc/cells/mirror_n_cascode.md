# mirror_n_cascode

`mirror_n_cascode` is a wide-swing (low-voltage) cascode current mirror of `sg13_hv_nmos` units,
ratio {1 1 2 4}, in a ptap ring. It sinks, so the input, the bias and the outputs all take current
in. The ring cell holds `mirror_n_cascode_core`. Both are drawn by `cells/mirrors.tcl`
(`make views`), and the topology is in `lib/gastrostim/mirror.tcl`.

`mirror_n_cascode vss iin ibias out1 out2 out3`

| port | carries |
|---|---|
| vss | rail, bodies, ring, dummies |
| iin | Iin = 1 µA in, to the diode branch's cascode drain and every unit's gate |
| ibias | 1 µA in, to the cascode gate line made by the bias stack |
| out1, out2, out3 | 1 ×, 2 ×, 4 × Iin in |

Every device is one unit, W = 3 µm and L = 10 µm (30 µm² of gate). The cell holds 8 units
(1 + 1 + 2 + 4, common centroid), 8 cascode units over them, a bias stack of 6 units in series and
dummies around them. The unit drains are the nodes x1 … x8, with x4 under the diode branch and x5
under out1.

## Unit size

The converter's ladder needs units of at least 20 µm² of gate with a pair σ of at most 1.25 %
(`doc/adc8.md`), and the cell row `n_cascode_mc` allows σ up to 1.5 %. We chose the unit with
`benches/study/unit_pair_sigma.sp` (a 1:1 pair at 1 µA with the copy's drain at 1.65 V,
mos_tt_mismatch, 37 °C) and the loop under "How to rerun", run on 2026-12-24. σ is taken over the
samples (÷ N), in %.

| W/L (µm) | area | n σ, seeds 1…40 | n σ, seeds 1…400 | p σ, 1…40 | p σ, 1…400 |
|---|---|---|---|---|---|
| 2/10 | 20 µm² | 1.225 | 1.249 | 0.545 | 0.531 |
| 2.5/10 | 25 µm² | 1.195 | 1.223 | 0.541 | 0.514 |
| **3/10** | 30 µm² | **1.172** | **1.201** | **0.538** | **0.502** |
| 2/4 | 8 µm² | 2.785 | 2.881 | 1.359 | 1.221 |

We ran the 3/10 row again for this note (the same runs with N = 400 and that size only,
2026-12-24 03:33 UTC) and got the same four figures.

Every size sees the same normalised draws (one n and one p pair a run), so each column orders the
sizes cleanly. The absolute σ of a 40-sample estimate still moves by about ±11 % (1/√(2N)). An ad
hoc run the same day held all eight pairs in one netlist, each size with its own draws (not
committed), and gave an n 3/10 σ of 1.42 % over seeds 1…40.

The n unit sets the size. 2/10 sits on the 1.25 % line, 3/10 is 4 % under it at 400 seeds and 2/4
fails. We took 3/10. Its margin is thin, and a 40-sample check can miss it.

## Bias stack

ibias is the Vgs of k units in series at 1 µA, which is about one unit at W/(kL). x = ibias −
Vgs(cascode) is then the unit's Vds. We ran `benches/study/cascode_bias.sp` (n mirror, 3.3 V,
37 °C) on 2026-12-24. The unit's margin is Vds − Vdsat (PSP `vdss`), and the knee is the out1
voltage at which I1/Iin − 1 reaches −0.5 %.

| k | unit Vds tt (V) | Vds − Vdsat tt / ss / ff (mV) | ratio error tt / ss / ff (%) | knee tt / ss / ff (V) |
|---|---|---|---|---|
| 3 | 0.154 | −114 / −114 / −113 | 0.188 / 0.168 / 0.212 | 0.417 / 0.426 / 0.408 |
| 4 | 0.209 | −48 / −47 / −49 | 0.083 / 0.073 / 0.094 | 0.420 / 0.428 / 0.412 |
| 5 | 0.256 | +2 / +4 / −0.1 | 0.028 / 0.024 / 0.033 | 0.415 / 0.422 / 0.407 |
| **6** | 0.299 | **+45 / +48 / +42** | **0.011 / 0.010 / 0.013** | **0.406 / 0.413 / 0.398** |

The drawn cell's netlist gives the k = 6 row to the last digit in the same run. Every k meets the
0.5 % row, but only k = 6 keeps the unit out of triode at every corner. It also has the least
error and costs no knee, because below k = 6 the unit in triode loses current faster as x drops.
An earlier ad hoc run gave tt Vds of 0.154, 0.208, 0.255 and 0.298 V, within 1.2 mV of these. The
library draws even k only, and k = 8 was not run.

## Headroom by hand

We took the operating point from `mirror_window.sp` (tt, 3.3 V, 2026-12-24). The unit's Vgs is
V(iin) = 0.847 V, with Vov = 0.295 V and Vdsat = 0.253 V. ibias is 1.233 V and the cascode's Vgs is
0.935 V (Vt 0.64 V with its source at x), so x = 0.299 V.

The usual hand estimate puts the bottom of a wide-swing cascode's window at 2 Vov plus a margin,
here 2 × 0.295 + 0.045 = 0.64 V. With PSP's Vdsat it is x + Vdsat(cascode) = 0.299 + 0.256 =
0.56 V. The measured edge lies lower, at 0.41 V. Past its Vdsat the cascode still carries 1 µA in
triode, and out1 loses 0.5 % only when x has fallen by about 32 mV (x = 0.267 V at out1 = 0.407 V,
from an ad hoc sweep of the same netlist).

At the top, out1 stays within 0.5 % up to VDD, but not by much at 3.3 V. Its current rises by
0.43 % at out1 = 3.3 V (table below). An ad hoc operating point there shows 1.00023 µA in the
cascode's channel and 4.2 nA from its drain into the body (PSP `idb`, impact ionisation at
Vds ≈ 3 V). An ad hoc sweep (tt, 3.3 V) puts the rise at +0.02 % at 2.5 V, and the 3.0 V runs end
at +0.15 %.

## DC runs of the schematic

We ran `benches/study/mirror_window.sp` on 2026-12-24 with Iin = ibias = 1 µA, out2 = out3 = VDD/2
and out1 swept over 0 … VDD in 1 mV steps. The window's bottom is the lowest out1 voltage with I1
within 0.5 % of I1(VDD/2). "Above" is the largest |I1/I1(VDD/2) − 1| from VDD/2 up to VDD. Node
voltages are taken at VDD/2.

| corner | VDD | window bottom | above | V(iin) | V(ibias) | x (diode) | x (out1) | unit Vds − Vdsat | I1 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 0.414 V | 0.146 % | 0.899 V | 1.296 V | 0.304 V | 0.305 V | 48 mV | 1.0001 µA |
| ss | 3.3 V | 0.414 V | 0.415 % | 0.899 V | 1.296 V | 0.304 V | 0.305 V | 48 mV | 1.0001 µA |
| tt | 3.0 V | 0.407 V | 0.153 % | 0.847 V | 1.233 V | 0.298 V | 0.299 V | 45 mV | 1.0001 µA |
| tt | 3.3 V | 0.407 V | 0.432 % | 0.847 V | 1.233 V | 0.298 V | 0.299 V | 45 mV | 1.0001 µA |

VDD/2 stays at least 1.09 V above the bottom (ss, 3.0 V).

## Sign-off simulation on the extracted netlist

`signoff sim signoff/mirrors.toml mirror_n_cascode --corner tt` ran on 2026-12-24 at 02:08 UTC,
with the 40 mismatch samples at tt.

| figure | tt | 40 samples | row |
|---|---|---|---|
| ratio_err_pct | 0.0114 % | 0.242 … 2.546 % | n_cascode_ratio ≤ 0.5 % at every corner, met at tt |
| unit_err_pct | +0.0114 % | −2.546 … +2.340 %, σ 1.148 % | n_cascode_mc σ ≤ 1.5 %, met |
| rout_mohm | 10 454 MΩ | 9 465 … 11 844 MΩ | n_cascode_rout ≥ 1000 MΩ (stretch), met |

The full sign-off, `signoff run signoff/mirrors.toml` in a clean copy of the repository after
`make views` (2026-12-24 03:32 UTC), gives the same σ of 1.148 %, a worst ratio error of 0.0133 %
over the five corners (ff) and a least rout of 9957 MΩ (ff).

## Mismatch over 400 samples

A σ estimated from 40 samples has a standard error of about 1/√(2 × 39) = 11 %, so we also ran
400 samples at tt on both netlists, in the same clean copy after `make views`:

- `signoff sim signoff/mirrors.toml mirror_n_cascode --corner tt --samples 400` (extracted
  netlist, 2026-12-24 03:28 UTC),
- the same command with `--schematic` (2026-12-24 03:36 UTC).

Sample k runs with seed k, and σ is taken with N − 1. The 40-seed blocks are seeds 1…40,
41…80 and so on up to 361…400 of the same run.

| netlist | σ, seeds 1…40 | σ, seeds 1…400 | σ of the ten 40-seed blocks |
|---|---|---|---|
| extracted | 1.148 % | 1.154 % | 0.880 … 1.434 % |
| extracted, `make mc` | 1.148 % | 1.154 % | 0.880 … 1.434 % |
| schematic | 1.092 % | 1.228 % | 0.978 … 1.403 % |

The `make mc` row is `bash tools/mc.sh signoff/mirrors.toml mirror_n_cascode 400 1 4` (the mc
target on four jobs) in a clone of commit 93470bf after `make views`, 2026-12-24 04:25 UTC. Its
blocks are taken from the per-seed figures in `build/mc/mirror_n_cascode/values.txt`. It gives
the extracted run's figures to the digits shown.

The cell's error compares out1's unit with the diode's unit, so its σ should be that of a 1:1
pair of the same unit, 1.20 % over seeds 1…400 (table above). Both netlists differ from it by
less than 4 %, while a 400-sample σ carries a standard error of about 3.5 %, so we read no circuit
effect into the differences. The two netlists draw their mismatch independently (the per-sample
errors of the two runs correlate by −0.03).

The row is met at 400 samples with 23 % to spare. The 40-seed blocks of the extracted run spread
from 0.880 to 1.434 %, however, so a 40-sample sign-off on another draw of seeds can come within
5 % of the 1.5 % row.

## How to rerun

From the project's root after `make views`:

```
mkdir -p /tmp/spinit && printf 'set num_threads=1\nosdi %s\n' \
  $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi > /tmp/spinit/.spiceinit
export SPICE_USERINIT_DIR=/tmp/spinit; set -o pipefail
bash benches/rerun.sh mirror_window cascode_bias
N=40
for wl in 2u:10u 2.5u:10u 3u:10u 2u:4u; do w=${wl%:*}; l=${wl#*:}; for s in $(seq 1 $N); do
  sed -e "s/^\.option seed=1\$/.option seed=$s/" -e "s/^\.param w_unit=2u l_unit=10u\$/.param w_unit=$w l_unit=$l/" \
    benches/study/unit_pair_sigma.sp | ngspice -b 2>&1 | grep -E '^(err_|MISS)' | sed "s|^|$w/$l |"
done; done | awk -v n=$N '$2 ~ /^MISS/ {print; bad = 1; next}
  {k = $1 " " $2; c[k]++; s[k] += $4; q[k] += $4 * $4}
  END {for (k in c) {m = s[k] / c[k]; printf "%s samples = %d mean = %.3f sigma = %.3f\n", k, c[k], m, sqrt(q[k] / c[k] - m * m)
       if (c[k] != n) {print "MISS " k ": " c[k] " samples of " n; bad = 1}}; exit bad}' | sort
signoff sim signoff/mirrors.toml mirror_n_cascode --corner tt --samples 400
signoff sim signoff/mirrors.toml mirror_n_cascode --corner tt --samples 400 --schematic
bash tools/mc.sh signoff/mirrors.toml mirror_n_cascode 400 1 4
```

The block took 1 min 43 s on 2026-12-24 with N = 40. N = 400 makes the pair loop about 2 min on
its own, and each 400-sample `signoff sim` took 1 min 20 s to 1 min 40 s on two cores (`-j 2`).
The value of each sample is in its `run.log` under `build/signoff/mirrors.sim.mirror_n_cascode/spec/`.
We ran the tt corner of `mirror_window.sp` and `cascode_bias.sp` again later on 2026-12-24
and got the same tt figures.

Not run: the sf and fs corners, other temperatures, VDD = 3.6 V (where the impact-ionisation rise
at the top will be larger), the window and the bias study on the extracted netlist, mismatch on
the window and at corners other than tt, and stacks longer than 6.
