#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
fails=0
pass() { echo "PASS mc:$1"; }
fail() { echo "FAIL mc:$1: $2"; fails=$((fails + 1)); }
for tool in ngspice signoff; do
    command -v $tool >/dev/null || { echo "FAIL mc:setup: $tool is not on PATH"; exit 1; }
done

# stats CASE RUNS [ROWS]: the statistics of a values file; sets OUT and STATUS
stats() {
    OUT=$(awk -v runs="$2" -v rows="tests/cases/${3:-mc_rows_none}.txt" -f tools/mc_stats.awk "tests/cases/$1.txt" 2>&1)
    STATUS=$?
}

# expect NAME WANT: OUT is exactly WANT and the statistics passed
expect() {
    if [ $STATUS = 0 ] && [ "$OUT" = "$2" ]; then pass "$1"; else fail "$1" "exit $STATUS, '$OUT'"; fi
}

# STATISTICS BY HAND
# 1 2 3 4: mean 2.5, sigma sqrt((2.25 + 0.25 + 0.25 + 2.25) / 3) = 1.29099
stats mc_hand 4
expect hand "a: runs 4, mean 2.5, sigma 1.29099, least 1 (seed 1), greatest 4 (seed 4)"

# LEAST AND GREATEST
# both orders, and a greatest of smaller magnitude than the least
stats mc_order_negative_first 2
expect order-negative-first "u: runs 2, mean -1, sigma 5.65685, least -5 (seed 1), greatest 3 (seed 2)"
stats mc_order_negative_last 2
expect order-negative-last "u: runs 2, mean -1, sigma 5.65685, least -5 (seed 2), greatest 3 (seed 1)"
stats mc_order_positive_first 2
expect order-positive-first "u: runs 2, mean 1, sigma 5.65685, least -3 (seed 2), greatest 5 (seed 1)"

# WORST BY THE ROW
# rout under min rows of 100 and 1000, err under max rows of 2 and 0.5, band between 1 and 2,
# free under no row. The worst of rout is its least although 1200 is the largest value, and
# the worst of band is 1.05, nearer to its min than 1.9 is to its max.
stats mc_sense 3 mc_sense_rows
while read -r name figure want; do
    line=$(grep "^$figure: " <<<"$OUT")
    if [ $STATUS != 0 ]; then fail "$name" "exit $STATUS, '$OUT'"
    elif [[ "$line" == *", greatest "*"), $want" ]]; then pass "$name"
    else fail "$name" "'$line' does not end in '$want'"; fi
done <<'EOT'
worst-under-min rout worst 900 (seed 2, min 1000)
worst-under-max err worst 0.4 (seed 1, max 0.5)
worst-between-bounds band worst 1.05 (seed 1, min 1, max 2)
EOT
line=$(grep '^free: ' <<<"$OUT")
[ -n "$line" ] && [[ "$line" != *worst* ]] && pass no-row-no-worst || fail no-row-no-worst "'$line'"

# BAD INPUT FAILS
for c in mc_failed_run mc_garbled mc_garbled_number mc_missing_figure mc_empty; do
    stats $c 2
    name=${c#mc_}; [ $STATUS != 0 ] && pass "${name//_/-}" || fail "${name//_/-}" "exit 0 on bad input: '$OUT'"
done
stats mc_failed_run 2
grep -q "1 of 2 runs failed (seeds 2)" <<<"$OUT" && pass failed-run-named || fail failed-run-named "the failed seed is not named: '$OUT'"
while read -r name values runs rows; do
    stats "$values" "$runs" "$rows"
    [ $STATUS != 0 ] && pass "$name" || fail "$name" "exit 0: '$OUT'"
done <<'EOT'
rows-garbled mc_sense 3 mc_rows_garbled
rows-unprinted mc_sense 3 mc_rows_unprinted
rows-missing mc_sense 3 mc_nokit
values-missing mc_nokit 3 mc_rows_none
EOT
OUT=$(awk -v runs=4 -f tools/mc_stats.awk tests/cases/mc_hand.txt 2>&1) && fail rows-not-given "exit 0: '$OUT'" || pass rows-not-given
OUT=$(awk -v rows=tests/cases/mc_rows_none.txt -f tools/mc_stats.awk tests/cases/mc_hand.txt 2>&1) \
    && fail runs-not-given "exit 0: '$OUT'" || pass runs-not-given

# ROWS OF THE CONFIGURATION
# mirror_n_basic's rows come from the included limits file, less the sigma row; mirror_n_wilson
# takes none of mirror_n_wilson_step's rows
rows() { OUT=$(bash tools/mc.sh --check "$1" "$2" 2 1 2>&1); STATUS=$?; }
rows signoff/mirrors.toml mirror_n_basic
expect rows-included "ratio_err_pct max 2.0
rout_mohm min 100"
rows signoff/mirrors.toml mirror_n_wilson
expect rows-bench-apart "ratio_err_pct max 0.5
rout_mohm min 1000"
rows tests/cases/mc_rows_read.toml mirror_n_basic
expect rows-read "rout_mohm min 1000
rout_mohm max 5e4
ratio_err_pct max 1.0
ratio_err_pct max 2.0
rout_mohm min 100"
for c in mc_garbled_bound mc_missing_include; do
    rows tests/cases/$c.toml mirror_n_basic
    name=${c#mc_}; [ $STATUS != 0 ] && pass "${name//_/-}" || fail "${name//_/-}" "exit 0: '$OUT'"
done

# BAD CALLS
# Each is refused in one line before the views are rebuilt, which would remove the marker.
mkdir -p build/views && touch build/views/mc-test-marker
while read -r name args; do
    out=$(make -s mc $args 2>&1)
    status=$?
    out=$(grep -v '^make' <<<"$out")
    if [ "$status" = 0 ]; then fail "$name" "'$args' passed"
    elif [ "$(grep -c . <<<"$out")" != 1 ] || [[ "$out" != "mc: "* ]]; then fail "$name" "not one line: '$out'"
    elif [ ! -f build/views/mc-test-marker ]; then fail "$name" "the views were rebuilt before the refusal"
    else pass "$name"; fi
done <<'EOT'
runs-zero BLOCK=mirrors BENCH=mirror_n_basic RUNS=0
runs-missing BLOCK=mirrors BENCH=mirror_n_basic
runs-garbled BLOCK=mirrors BENCH=mirror_n_basic RUNS=4x
seed-zero BLOCK=mirrors BENCH=mirror_n_basic RUNS=2 SEED=0
seed-garbled BLOCK=mirrors BENCH=mirror_n_basic RUNS=2 SEED=x
jobs-zero BLOCK=mirrors BENCH=mirror_n_basic RUNS=2 JOBS=0
bench-missing BLOCK=mirrors RUNS=2
bench-unknown BLOCK=mirrors BENCH=no_such_bench RUNS=2
block-missing BLOCK=nokit BENCH=mirror_n_basic RUNS=2
EOT
rm -f build/views/mc-test-marker

# SECOND SIMULATION
# The same 40 seeds through make mc and through signoff's own Monte Carlo give the same sigma,
# which signoff prints to three digits.
run=$(make -s mc BLOCK=mirrors BENCH=mirror_p_basic RUNS=40 SEED=1 JOBS=2 2>&1)
status=$?
ours=$(sed -n 's/^unit_err_pct: runs 40, mean [^,]*, sigma \([^,]*\),.*/\1/p' <<<"$run")
theirs=$(signoff sim signoff/mirrors.toml mirror_p_basic --corner tt --samples 40 2>&1 \
         | sed -n 's/.*unit_err_pct=[^(]*(sigma \([^)]*\)).*/\1/p' | head -1)
if [ $status != 0 ]; then
    fail second-simulation "make mc exit $status: $(grep -m3 '^mc: ' <<<"$run" | tr '\n' ' ')"
elif [ -n "$ours" ] && [ -n "$theirs" ] && awk -v a="$ours" -v b="$theirs" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= 2e-3 * b) }'; then
    pass second-simulation
else
    fail second-simulation "make mc sigma '$ours', signoff sim sigma '$theirs'"
fi

# the same run names rout's worst as its least, under the min row, and no worst of the
# error, whose only row bounds its sigma
rout=$(grep '^rout_mohm: ' <<<"$run")
least=$(sed -n 's/.*, least \([^ ]*\) (seed \([0-9]*\)), greatest.*/\1 (seed \2/p' <<<"$rout")
if [ -n "$least" ] && [[ "$rout" == *", worst $least, min 100)" ]]; then pass run-worst-least
else fail run-worst-least "'$rout'"; fi
error=$(grep '^unit_err_pct: ' <<<"$run")
[ -n "$error" ] && [[ "$error" != *worst* ]] && pass run-no-worst || fail run-no-worst "'$error'"

# the comparator's bench places the bias cell as well, which must be extracted too
run=$(make -s mc BLOCK=comparator BENCH=comparator_dc RUNS=2 SEED=1 JOBS=2 2>&1)
status=$?
if [ $status = 0 ] && grep -q '^trip_v: runs 2, .*, worst .* (seed [12], max 2)$' <<<"$run"; then pass run-two-cells
else fail run-two-cells "make mc exit $status: $(grep -m3 -E '^(mc|trip_v): ' <<<"$run" | tr '\n' ' ')"; fi
[ $fails = 0 ]
