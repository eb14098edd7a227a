#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
fails=0
pass() { echo "PASS rules:$1"; }
fail() { echo "FAIL rules:$1: $2"; fails=$((fails + 1)); }
work=$(mktemp -d "${TMPDIR:-/tmp}/gastrostim-rules.XXXXXX") || { echo "FAIL rules:setup: no temp folder"; exit 1; }
trap 'rm -rf "$work"' EXIT

# lu_b FILE ...: sets OUT and STATUS
lu_b() {
    OUT=$(klayout -b -r tools/lu_b.py -rd files="$*" 2>&1)
    STATUS=$?
}

# DRAWN CASES
if ! klayout -b -r tests/rules/draw.py -rd shapes=tests/cases/lu_b_shapes.txt -rd out="$work" >"$work/draw.log" 2>&1; then
    fail draw "$(tail -3 "$work/draw.log" | tr '\n' '|')"
fi

# case, then the line that it must print
while read -r name line; do
    lu_b "$work/$name.gds"
    want=1
    [[ "$line" == *": pass" || "$line" == "none: "* ]] && want=0
    if [ "$OUT" != "lu_b $name $line" ]; then fail "lu_b-$name" "printed '$(tr '\n' '|' <<<"$OUT")'"
    elif [ $STATUS != $want ]; then fail "lu_b-$name" "exit $STATUS, not $want"
    else pass "lu_b-$name"; fi
done <<'E'
inside largest 19.990 um at (20.99, 5.00), limit 20 um: pass
past largest 20.010 um at (21.01, 5.00), limit 20 um: fail
worst_first largest 20.010 um at (21.01, 5.00), limit 20 um: fail
worst_last largest 20.010 um at (21.01, 25.00), limit 20 um: fail
near_first largest 19.990 um at (20.99, 25.00), limit 20 um: pass
near_last largest 19.990 um at (20.99, 5.00), limit 20 um: pass
diagonal largest 21.213 um at (16.00, 16.00), limit 20 um: fail
ring largest 24.000 um at (25.00, 25.00), limit 20 um: fail
blocked largest 20.000 um at (21.00, 5.00), limit 20 um: pass
well_only none: no N+ area outside an n-well
well_tie error: N+ lies outside an n-well and the cell holds no substrate tie
E

# A diagonal reach of 15 um in x and y is 21.21 um by hand, where a square reach would pass it
# at 15 um.
lu_b "$work/diagonal.gds"
figure=$(sed -n 's/.* largest \([0-9.]*\) um.*/\1/p' <<<"$OUT")
if [ -z "$figure" ]; then fail diagonal-hand "no figure in '$OUT'"
elif awk -v f="$figure" 'BEGIN { h = sqrt(2) * 15; exit !(f >= h - 0.001 && f <= h + 0.03) }'; then pass diagonal-hand
else fail diagonal-hand "$figure um, not 21.21 um"; fi

# one failing cell among passing ones fails the run, first or last
for order in "past inside near_last" "inside near_last past"; do
    lu_b $(for c in $order; do echo "$work/$c.gds"; done)
    lines=$(grep -c '^lu_b ' <<<"$OUT")
    if [ $STATUS != 1 ] || [ "$lines" != 3 ]; then fail "lu_b-order-${order%% *}" "exit $STATUS, $lines lines"
    else pass "lu_b-order-${order%% *}"; fi
done
lu_b "$work/inside.gds" "$work/near_last.gds" "$work/well_only.gds"
[ $STATUS = 0 ] && pass lu_b-all-pass || fail lu_b-all-pass "exit $STATUS: $OUT"

# BAD INPUT
echo "not a layout" >"$work/garbled.gds"
cp "$work/inside.gds" "$work/renamed.gds"
while read -r name file message; do
    lu_b "$work/inside.gds" "$work/$file"
    if [ $STATUS != 1 ]; then fail "lu_b-$name" "exit $STATUS"
    elif ! grep -q "^lu_b ${file%.gds} error: $message" <<<"$OUT"; then fail "lu_b-$name" "'$(tr '\n' '|' <<<"$OUT")'"
    else pass "lu_b-$name"; fi
done <<'E'
missing nosuch.gds no file
garbled garbled.gds .* does not read as GDS
renamed renamed.gds .* holds no cell renamed
E

OUT=$(klayout -b -r tools/lu_b.py 2>&1); STATUS=$?
[ $STATUS = 2 ] && [[ "$OUT" == "lu_b: no files given"* ]] && pass lu_b-no-files || fail lu_b-no-files "exit $STATUS: $OUT"

OUT=$(PDK_ROOT=$work/nokit klayout -b -r tools/lu_b.py -rd files="$work/inside.gds" 2>&1); STATUS=$?
[ $STATUS = 2 ] && [[ "$OUT" == "lu_b: the kit's LU_b is not read from $work/nokit/"* ]] && pass lu_b-no-kit || fail lu_b-no-kit "exit $STATUS: $OUT"
[ $fails = 0 ]
