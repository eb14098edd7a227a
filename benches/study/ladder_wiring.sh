#!/bin/bash
# usage: benches/study/ladder_wiring.sh [OUT]   (from the project's root; OUT defaults to stdout)
set -u -o pipefail
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
dir=${LADDER_WIRING_DIR:-build/study/ladder_wiring}
cmp_spice=${LADDER_WIRING_CMP:-build/extracted/comparator.spice}
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
out=${1:-/dev/stdout}
fail() { echo "ladder_wiring: $*" >&2; exit 1; }

# DRAW AND EXTRACT
if [ "${LADDER_WIRING_READ:-0}" != 1 ]; then
    [ -f "$rc" ] || fail "the kit's Magic rc file $rc is missing"
    rm -rf "$dir" && mkdir -p "$dir" || fail "cannot make $dir"
    LADDER_WIRING_OUT=$dir GASTROSTIM_SCRIPT=benches/study/ladder_wiring.tcl \
        magic -dnull -noconsole -rcfile "$rc" cells/batch.tcl </dev/null >"$dir/magic.log" 2>&1 \
        || { tail -20 "$dir/magic.log" >&2; fail "Magic failed (log in $dir/magic.log)"; }

    # The comparator's size comes from its drawn cell once it exists.
    rm -f "$dir/box.txt"
    if [ -f build/views/comparator.mag ]; then
        printf 'load comparator\nselect top cell\nputs "box comparator [box size]"\n' > "$dir/box.tcl"
        (cd build/views && magic -dnull -noconsole -rcfile "$rc" "$OLDPWD/$dir/box.tcl" </dev/null 2>&1) \
            | grep '^box comparator ' > "$dir/box.txt" || fail "cannot read the size of build/views/comparator.mag"
    fi
fi
for c in ladder_n_array ladder_p_input; do
    [ -s "$dir/$c.ext.spice" ] || fail "no extracted netlist of $c in $dir"
    grep -q "^box $c [0-9.]* [0-9.]*\$" "$dir/magic.log" 2>/dev/null || fail "no size of $c in $dir/magic.log"
done

# CAPACITORS
# Every value in fF, whatever suffix the netlist gives it (none means farads).
to_ff='function ff(v,    s) {
    s = 1e15
    if (v ~ /[fF]$/) s = 1; else if (v ~ /[pP]$/) s = 1e3; else if (v ~ /[nN]$/) s = 1e6; else if (v ~ /[aA]$/) s = 1e-3
    sub(/[fFpPnNaA]$/, "", v)
    if (v !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "ladder_wiring: garbled capacitance " $0 > "/dev/stderr"; bad = 1; return 0 }
    return v * s }'
cmp_box=none
[ -s "$dir/box.txt" ] && cmp_box=$(awk '$1 == "box" && $2 == "comparator" {print $3, $4}' "$dir/box.txt")
[ -n "$cmp_box" ] || fail "garbled comparator size in $dir/box.txt"
cmp_nk=none
if [ -f "$cmp_spice" ]; then
    cmp_nk=$(awk "$to_ff"'
        toupper(substr($1, 1, 1)) == "C" && ($2 == "nk" || $3 == "nk") { t += ff($4); n++ }
        END { if (bad || !n) exit 1; printf "%.3f", t }' "$cmp_spice") || fail "no capacitor on nk in $cmp_spice"
fi

# PRINT
tmp=$(mktemp) || fail "no temporary file"
trap 'rm -f "$tmp"' EXIT
{
    echo "# written by benches/study/ladder_wiring.sh on $(date -u '+%Y-%m-%d %H:%M UTC'): capacitances in fF, lengths in um"
    grep -h '^box ' "$dir/magic.log"
    echo "box comparator $cmp_box"
    echo "comparator_nk $cmp_nk"
    for c in ladder_n_array ladder_p_input; do
        awk -v cell=$c "$to_ff"'
        function node(n) { return (n == "vss" || n == "sub" || n == "VSUBS" || n == "0") ? "0" : n }
        toupper(substr($1, 1, 1)) == "C" {
            a = node($2); b = node($3)
            if (a == b) next
            if (b < a) { t = a; a = b; b = t }
            sum[a " " b] += ff($4) }
        END { if (bad) exit 1; for (k in sum) printf "cap %s %s %.4f\n", cell, k, sum[k] }' "$dir/$c.ext.spice" \
            | sort -k3,3 -k4,4 || exit 1
    done

    # ROUTES
    # A floorplan from the drawn sizes: the eight comparators in a row along the n array, one
    # slot each, and the input array centred over the row. Wire at 0.2 fF/um, the figure of
    # the extracted mirror_n_cascode's out1. Without a drawn comparator its slot is 30 um high.
    grep -h '^box ' "$dir/magic.log" | awk -v cbox="$cmp_box" '
    { w[$2] = $3; h[$2] = $4 }
    END {
        cfw = 0.2; gap = 5
        if (cbox == "none") { wc = 0; hc = 30 } else { split(cbox, c, " "); wc = c[1]; hc = c[2] }
        pitch = w["ladder_n_array"] / 8; if (wc > pitch) pitch = wc
        hop_n = h["ladder_n_array"] / 2 + gap + hc / 2
        hop_p = h["ladder_p_input"] / 2 + gap + hc / 2
        half_p = w["ladder_p_input"] / 2
        printf "slot %.2f %.2f\n", pitch, hc
        for (k = 1; k <= 8; k++) {
            xk = (k - 4.5) * pitch; if (xk < 0) xk = -xk
            run = xk - half_p; if (run < 0) run = 0
            printf "route n %d %.1f %.2f\n", k, hop_n, hop_n * cfw
            printf "route p %d %.1f %.2f\n", k, hop_p + run, (hop_p + run) * cfw
            printf "local %d %.1f %.2f\n", k, hc, hc * cfw
        }
        printf "row %.1f %.2f\n", 8 * pitch, 8 * pitch * cfw
    }'
} > "$tmp" || fail "an extracted netlist could not be read"
cat "$tmp" > "$out"
