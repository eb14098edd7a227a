#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
fails=0
pass() { echo "PASS mc:$1"; }
fail() { echo "FAIL mc:$1: $2"; fails=$((fails + 1)); }

# stats CASE RUNS: the statistics of a values file; sets OUT and STATUS
stats() {
    OUT=$(awk -v runs="$2" -f tools/mc_stats.awk "tests/cases/$1.txt" 2>&1); STATUS=$?
}

# STATISTICS BY HAND
# 1 2 3 4: mean 2.5, sigma sqrt((2.25 + 0.25 + 0.25 + 2.25) / 3) = 1.29099, worst 4 at seed 4
stats mc_hand 4
if [ $STATUS = 0 ] && [ "$OUT" = "a: runs 4, mean 2.5, sigma 1.29099, worst 4 (seed 4)" ]; then pass hand
else fail hand "exit $STATUS, '$OUT'"; fi

# worst is the largest magnitude, in both orders and both signs
stats mc_worst_negative_last 2
[ "$OUT" = "u: runs 2, mean -1, sigma 5.65685, worst -5 (seed 2)" ] && pass worst-negative-last || fail worst-negative-last "$OUT"
stats mc_worst_negative_first 2
[ "$OUT" = "u: runs 2, mean -1, sigma 5.65685, worst -5 (seed 1)" ] && pass worst-negative-first || fail worst-negative-first "$OUT"
stats mc_worst_positive_first 2
[ "$OUT" = "u: runs 2, mean 1, sigma 5.65685, worst 5 (seed 1)" ] && pass worst-positive-first || fail worst-positive-first "$OUT"

# BAD INPUT FAILS
for c in mc_failed_run mc_garbled mc_missing_figure mc_empty; do
    stats $c 2
    [ $STATUS != 0 ] && pass "${c#mc_}" || fail "${c#mc_}" "exit 0 on bad input: '$OUT'"
done
grep -q "1 of 2 runs failed (seeds 2)" <<<"$(awk -v runs=2 -f tools/mc_stats.awk tests/cases/mc_failed_run.txt)" \
    && pass failed-run-named || fail failed-run-named "the failed seed is not named"

# BAD CALLS
while read -r name args; do
    if bash tools/mc.sh $args >/dev/null 2>&1; then fail "$name" "'$args' passed"; else pass "$name"; fi
done <<'EOT'
runs-zero signoff/mirrors.toml mirror_n_cascode 0 1
bench-unknown signoff/mirrors.toml no_such_bench 2 1
config-missing signoff/nokit.toml mirror_n_cascode 2 1
seed-garbled signoff/mirrors.toml mirror_n_cascode 2 x
EOT

# SECOND SIMULATION
# The same 40 seeds through make mc and through signoff's own Monte Carlo give the same sigma,
# which signoff prints to three digits.
if ! command -v signoff >/dev/null; then
    fail second-simulation "signoff is not installed"
else
    ours=$(make -s mc BLOCK=mirrors BENCH=mirror_p_basic RUNS=40 SEED=1 2>&1 | sed -n 's/^unit_err_pct: runs 40, mean [^,]*, sigma \([^,]*\),.*/\1/p')
    theirs=$(signoff sim signoff/mirrors.toml mirror_p_basic --corner tt --samples 40 2>&1 \
             | sed -n 's/.*unit_err_pct=[^(]*(sigma \([^)]*\)).*/\1/p' | head -1)
    if [ -n "$ours" ] && [ -n "$theirs" ] && awk -v a="$ours" -v b="$theirs" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= 2e-3 * b) }'; then
        pass second-simulation
    else
        fail second-simulation "make mc sigma '$ours', signoff sim sigma '$theirs'"
    fi
fi
[ $fails = 0 ]
