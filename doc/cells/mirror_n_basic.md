# mirror_n_basic

`mirror_n_basic` is a basic current mirror of `sg13_hv_nmos` units, ratio {1 1 2 4}, in a ptap
ring. It sinks, so the input and the outputs take current in. The ring cell holds
`mirror_n_basic_core`. Both are drawn by `cells/mirrors.tcl` (`make views`), and the topology is
in `lib/gastrostim/mirror.tcl`.

`mirror_n_basic vss iin out1 out2 out3`

| port | carries |
|---|---|
| vss | rail, bodies, ring, dummies |
| iin | Iin = 1 µA in, to the diode branch's drain and every unit's gate |
| out1, out2, out3 | 1 ×, 2 ×, 4 × Iin in |

Every device is one unit, W = 5 µm and L = 10 µm (50 µm² of gate). The cell holds 8 units in one
row (1 + 1 + 2 + 4, common centroid) with a dummy at each end and a row of dummies below and
above, 30 devices in all. Every unit's source is on vss and its gate on iin. The diode branch's
drain is iin and each output group's drains are its out pin.

## Unit size

The unit study in `doc/cells/mirror_n_cascode.md` asks for at least 20 µm² of gate and a pair σ
of at most 1.25 %, and took 3/10 for the cascode cells. The n basic uses a 5/10 unit instead. We
ran the 3/10 alternative to see what the wider unit buys. The pair is
`benches/study/unit_pair_sigma.sp` over seeds 1…400 at both sizes (2026-12-24 04:35 UTC, σ over
N as in the unit study's table). The cell runs are `signoff sim signoff/mirrors.toml
mirror_n_basic --corner tt --schematic --samples 400` on the drawn schematic (04:37 UTC) and on
the same netlist with every W set to 3 µm (04:38 UTC). The window is from
`mirror_window_styles.sp` (below) on the drawn and the 3/10 netlist (tt, 3.3 V, 04:43 and
04:33 UTC).

| figure | 3/10 | 5/10 (drawn) |
|---|---|---|
| n pair σ, seeds 1…400 | 1.201 % | 1.140 % |
| cell σ of unit_err_pct, schematic, 400 samples | 1.286 % | 1.217 % |
| highest of its ten 40-seed blocks | 1.401 % | 1.325 % |
| unit Vov at 1 µA | 0.293 V | 0.221 V |
| I1 at VDD/2 against Iin | +0.64 % | +0.78 % |
| out1 window (0.5 %) | 0.976 … 2.490 V | 1.018 … 2.413 V |
| rout_mohm, schematic, tt | 164.4 MΩ | 149.2 MΩ |

The wider unit lowers σ by only 5 %, far less than the 23 % that the area alone would give. At
5/10 the unit runs at a lower overdrive, so its gm/Id is higher and the threshold mismatch weighs
more. In exchange the 5/10 unit loses a little ratio error, window and rout.

The 5 % matters because the sign-off's 40 samples draw high for this cell (1.422 %, below). The
two schematic runs see the same draws (their per-sample errors correlate by 0.999), and their
ratio of 1.056 would put a 3/10 cell at about 1.50 % on the sign-off's seeds, on the row's limit.
That figure is scaled, not simulated. We did not draw or extract a 3/10 cell.

## Headroom by hand

From the operating point at VDD/2 (`mirror_window_styles.sp`, tt, 3.3 V, 04:43 UTC), the unit's
Vgs is V(iin) = 0.772 V, with Vov = 0.221 V and Vdsat = 0.212 V. out1's unit stays in saturation
down to about 0.21 V, so saturation does not set the 0.5 % window of this cell. Its output
resistance does. With rout = 149 MΩ at VDD/2 (sign-off, tt), 0.5 % of I1 is 5.0 nA, which is
0.75 V of out1 on each side of VDD/2, or 0.90 … 2.40 V.

The measured top (2.41 V) agrees. The measured bottom lies higher, at 1.02 V, because the unit's
output conductance grows as its Vds falls (12.5 nS at 0.77 V against 6.7 nS at 1.65 V,
`doc/study-ro-estimate.md`).

## DC runs of the schematic

We ran `benches/study/mirror_window_styles.sp` at ss (2026-12-24 04:33 UTC) and tt (04:43 UTC)
with Iin = 1 µA, out2 = out3 = VDD/2 and out1 swept over 0 … VDD in 1 mV steps. The window is
the range of out1 over which I1 stays within 0.5 % of I1(VDD/2), as in `mirror_window.sp`.
"Above" is the largest |I1/I1(VDD/2) − 1| from VDD/2 up to VDD. Node voltages are taken at VDD/2.

| corner | VDD | window bottom | window top | above | V(iin) | unit Vdsat | I1 |
|---|---|---|---|---|---|---|---|
| ss | 3.0 V | 0.909 V | 2.286 V | 1.39 % | 0.821 V | 0.214 V | 1.00601 µA |
| ss | 3.3 V | 1.009 V | 2.424 V | 2.18 % | 0.821 V | 0.215 V | 1.00703 µA |
| tt | 3.0 V | 0.917 V | 2.273 V | 1.41 % | 0.772 V | 0.212 V | 1.00671 µA |
| tt | 3.3 V | 1.018 V | 2.413 V | 2.21 % | 0.772 V | 0.212 V | 1.00775 µA |

At every corner and supply we ran, the window reaches 0.58 … 0.64 V below VDD/2 and 0.76 …
0.79 V above it, because it follows VDD/2 and the rout of the unit. A load that needs a wider swing at 0.5 % needs
the cascode or the Wilson.

## Sign-off simulation on the extracted netlist

`signoff run signoff/mirrors.toml` ran in a clone of commit 93470bf after `make views`
(2026-12-24 04:22 UTC) and ended `SIGNOFF PASS`. The figures are from its
`build/signoff/mirrors/spec/table.md` and `values.csv`. The 40 mismatch samples run at tt.

| row | limit | tt | ss | ff | sf | fs | 40 samples | margin |
|---|---|---|---|---|---|---|---|---|
| n_basic_ratio | ≤ 2 % | 0.775 % | 0.703 % | 0.857 % | 0.738 % | 0.815 % | | 57 % under (ff) |
| n_basic_mc | σ ≤ 1.5 % | | | | | | σ 1.422 % | 5.2 % under |
| n_basic_rout (stretch) | ≥ 100 MΩ | 149.2 MΩ | 152.0 MΩ | 146.4 MΩ | 150.6 MΩ | 147.8 MΩ | | 1.46 × (ff) |

The σ row has the thinnest margin of the six mirror cells. The ratio row is judged at the
corners without mismatch. With mismatch, the ratio error of the 400 samples below exceeds 2 % in
98 of them, because out1's error has a mean of +0.85 % and a σ of 1.13 %.

## Mismatch over 400 samples

`bash tools/mc.sh signoff/mirrors.toml mirror_n_basic 400 1 4` ran in the same clone
(2026-12-24 04:22:54 to 04:23:22 UTC). It is `make mc BLOCK=mirrors BENCH=mirror_n_basic RUNS=400
SEED=1` on four jobs. Sample k runs with seed k on the extracted netlist at tt, and σ is taken
with N − 1. The 40-seed blocks are seeds 1…40, 41…80 and so on up to 361…400, from the per-seed
figures in `build/mc/mirror_n_basic/values.txt`.

| σ, seeds 1…40 | σ, seeds 1…400 | σ of the ten 40-seed blocks | mean |
|---|---|---|---|
| 1.422 % | 1.131 % | 0.929 … 1.422 % | +0.848 % |

Seeds 1…40 give the sign-off's own figure to the last digit, and they are the highest of the ten
blocks. Over 400 samples the cell has 25 % to spare. The cell's σ agrees with the 5/10 pair's
1.141 % (over N − 1) within the 3.5 % standard error of a 400-sample σ.

## How to rerun

From the project's root after `make views`:

```
mkdir -p /tmp/spinit && printf 'set num_threads=1\nosdi %s\n' \
  $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi > /tmp/spinit/.spiceinit
export SPICE_USERINIT_DIR=/tmp/spinit; set -o pipefail
signoff run signoff/mirrors.toml
bash tools/mc.sh signoff/mirrors.toml mirror_n_basic 400 1 4
awk '$2 == "unit_err_pct" {b = int(($1 - 1) / 40); n[b]++; s[b] += $4; q[b] += $4 * $4}
  END {for (b = 0; b < 10; b++) printf "seeds %d..%d sigma %.3f\n", 40 * b + 1, 40 * b + 40,
       sqrt((q[b] - s[b] * s[b] / n[b]) / (n[b] - 1))}' build/mc/mirror_n_basic/values.txt
for c in ss tt; do sed "s/ mos_tt\$/ mos_$c/" benches/study/mirror_window_styles.sp | ngspice -b \
  | grep -E '^[a-z0-9_]+ = |^MISS' | sed "s/^/$c /"; done
mkdir -p build/study
sed 's/ w=5u / w=3u /' build/views/mirror_n_basic.spice > build/study/mirror_n_basic_w3.spice
sed 's|build/views/mirror_n_basic.spice|build/study/mirror_n_basic_w3.spice|' \
  benches/study/mirror_window_styles.sp | ngspice -b | grep -E '^n_basic_|^MISS'
signoff sim -j 3 signoff/mirrors.toml mirror_n_basic --corner tt --schematic --samples 400
cp build/study/mirror_n_basic_w3.spice build/views/mirror_n_basic.spice
signoff sim -j 3 signoff/mirrors.toml mirror_n_basic --corner tt --schematic --samples 400
make views
N=400
for w in 3u 5u; do for s in $(seq 1 $N); do
  sed -e "s/^\.option seed=1\$/.option seed=$s/" -e "s/^\.param w_unit=2u l_unit=10u\$/.param w_unit=$w l_unit=10u/" \
    benches/study/unit_pair_sigma.sp | ngspice -b 2>&1 | grep -E '^(err_|MISS)' | sed "s|^|$w |"
done; done | awk '$2 ~ /^MISS/ {print; bad = 1; next}
  {k = $1 " " $2; c[k]++; s[k] += $4; q[k] += $4 * $4}
  END {for (k in c) {m = s[k] / c[k]; printf "%s samples = %d sigma = %.3f\n", k, c[k], sqrt(q[k] / c[k] - m * m)}; exit bad}'
```

The second `signoff sim` runs on the 3/10 netlist put in place of the drawn one, and `make views`
writes the drawn netlist back. The per-sample values of each `signoff sim` are in the `run.log`
files under `build/signoff/mirrors.sim.mirror_n_basic/spec/`, which the next run empties. The sign-off took 13 s on 8 cores,
the 400 seeds of `tools/mc.sh` 28 s, each corner of the window deck about 70 s and each
400-sample `signoff sim` under a minute on three cores.

Not run: the sf and fs corners of the window, other temperatures and VDD = 3.6 V, the window on
the extracted netlist, mismatch on the window and at corners other than tt, and a drawn 3/10
cell.
