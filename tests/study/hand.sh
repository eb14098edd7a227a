#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.." || exit 2
. tests/bench/common.sh
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
fails=0
pass() { echo "PASS hand:$1"; }
fail() { echo "FAIL hand:$1: $2"; fails=$((fails + 1)); }

deck=benches/comparator_hand.sp
core=build/views/comparator.spice
bias=build/views/comparator_bias.spice
for f in $deck $core $bias; do
    [ -f "$f" ] || { echo "FAIL hand:setup: $f is missing (make views)"; exit 1; }
done
command -v ngspice >/dev/null || { echo "FAIL hand:setup: ngspice is not installed"; exit 1; }
work=$(mktemp -d "${TMPDIR:-/tmp}/hand-test.XXXXXX") || { echo "FAIL hand:setup: no temp folder"; exit 1; }
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/init"
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" > "$work/init/.spiceinit"

# run NAME BIASNETLIST: the deck on the drawn comparator and the given bias netlist
run() {
    local dir=$work/$1
    mkdir -p "$dir"
    sed -e "s|^\.include build/views/comparator_bias\.spice\$|.include $2|" $deck > "$dir/deck.sp"
    grep -q "^\.include $2\$" "$dir/deck.sp" || { fail "$1" "the deck has no include of $bias to replace"; return 1; }
    SPICE_USERINIT_DIR=$work/init HOME=$work ngspice -b "$dir/deck.sp" > "$dir/log" 2>&1
    echo $? > "$dir/rc"
}

# refused NAME: exit 1, the MISS replicas line, and no figure of the bias cell
refused() {
    if [ "$(cat "$work/$1/rc")" = 0 ]; then fail "$1" "the deck ran to its end"; return; fi
    grep -q "^MISS replicas: " "$work/$1/log" || { fail "$1" "no MISS replicas line"; return; }
    grep -qE "^(a_v|follower_na) = " "$work/$1/log" && { fail "$1" "a figure was printed"; return; }
    pass "$1"
}

# CASES
# the drawn cell: every figure once, the follower under 1 nA at the trip replica's node
run drawn "$PWD/$bias"
if [ "$(cat "$work/drawn/rc")" != 0 ]; then
    fail drawn "exit $(cat "$work/drawn/rc"): $(grep -E '^(MISS|Error)' "$work/drawn/log" | head -1)"
else
    ok=1
    for f in a_v vclamp_v rep_stack_ua follower_na stack_gm_us follower_slope_mv cgg_nk_ff; do
        figure drawn $f >/dev/null || { fail drawn "$f is not printed once"; ok=0; }
    done
    if [ $ok = 1 ]; then
        na=$(figure drawn follower_na)
        awk -v x="$na" 'BEGIN { exit !(x > 0 && x < 1) }' || { fail drawn "follower_na = $na, not within 0 .. 1 nA"; ok=0; }
        d=$(awk -v a="$(figure drawn a_v)" -v c="$(figure drawn vclamp_v)" 'BEGIN { print c - a }')
        awk -v d="$d" 'BEGIN { exit !(d > 0.5 && d < 1.0) }' || { fail drawn "vclamp - a = $d V, not a follower Vgs"; ok=0; }
    fi
    [ $ok = 1 ] && pass drawn
fi

# one replica fewer: XM30 is gone, so its read fails
grep -v '^XM30 ' "$bias" > "$work/fewer.spice"
run fewer_replicas "$work/fewer.spice" && refused fewer_replicas

# one replica more, numbered as the library numbers it: the stack moves to XM32, XM33
awk '/^XM[0-9]+ / { n = substr($1, 3) + 0; if (n == 31) print "XM31 vclamp vclamp a vss sg13_hv_nmos w=10u l=1u ng=1 m=1"; if (n >= 31) $1 = "XM" (n + 1) } { print }' \
    "$bias" > "$work/more.spice"
run more_replicas "$work/more.spice" && refused more_replicas

# a stack device of another width
sed -e 's/^\(XM31 d1m a vss vss sg13_hv_nmos\) w=0.44u/\1 w=0.5u/' "$bias" > "$work/wide.spice"
if cmp -s "$bias" "$work/wide.spice"; then
    fail stack_width "the edit changed nothing"
else
    run stack_width "$work/wide.spice" && refused stack_width
fi

# no bias netlist at all
run missing_netlist "$work/none.spice"
if [ "$(cat "$work/missing_netlist/rc")" = 0 ]; then
    fail missing_netlist "exit 0 without its bias netlist"
elif grep -qE "^(a_v|follower_na) = " "$work/missing_netlist/log"; then
    fail missing_netlist "a figure was printed"
else
    pass missing_netlist
fi

[ $fails -eq 0 ]
