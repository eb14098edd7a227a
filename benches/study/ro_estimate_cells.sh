#!/bin/bash
# usage: benches/study/ro_estimate_cells.sh OUT [CELL=NETLIST ...]
set -u
out=${1:-}
[ -n "$out" ] || { echo "ro_estimate_cells: name the file to write" >&2; exit 1; }
shift
# a failed run leaves no file behind for the deck to read
rm -f "$out"
pairs=("$@")
if [ ${#pairs[@]} -eq 0 ]; then
    for c in mirror_n_basic mirror_n_cascode mirror_n_wilson mirror_p_basic mirror_p_cascode mirror_p_wilson; do
        pairs+=("$c=build/extracted/$c.spice")
    done
fi

# ROLES BY NETS
# Prints "ROLE DEVICE" for each device of the thesis's figures, found from the ports alone:
#   basic    q1 diode on iin, q2 out1's unit
#   cascode  q1 and q3 the diode branch's unit and cascode, q2 and q4 out1's unit and cascode
#   wilson   q1 and q3 the diode branch's unit and upper device, q2 out1's diode unit, q4 out1's
#            upper device
# Magic writes either channel end first, so a channel is matched as an unordered pair. Every
# role must match exactly one device.
find_roles() {
    awk -v cell="$1" -v style="$2" -v rail="$3" -v model="$4" '
    function fail(msg) { print "ro_estimate_cells: " cell ": " msg > "/dev/stderr"; exit 1 }
    function joined(a, b) { return a < b ? a " " b : b " " a }

    # one role: gate G, one channel end E, the other end returned in OTHER
    function match_end(role, g, e,    k, n, hit) {
        n = 0
        for (k = 1; k <= ndev; k++) {
            if (gate[k] != g) continue
            if (end1[k] == e && end2[k] != e) { n++; hit = k; other = end2[k] }
            else if (end2[k] == e && end1[k] != e) { n++; hit = k; other = end1[k] }
        }
        if (n != 1) fail(n " devices for " role " (gate " g ", channel end " e ")")
        print role, name[hit]
    }

    # one role: gate G, channel between A and B
    function match_pair(role, g, a, b,    k, n, hit) {
        n = 0
        for (k = 1; k <= ndev; k++)
            if (gate[k] == g && joined(end1[k], end2[k]) == joined(a, b)) { n++; hit = k }
        if (n != 1) fail(n " devices for " role " (gate " g ", channel " a " to " b ")")
        print role, name[hit]
    }

    # continuation lines joined to their device
    /^\+/ { if (cur != "") cur = cur " " substr($0, 2); next }
    { if (cur != "") lines[++nline] = cur; cur = $0 }
    END {
        if (cur != "") lines[++nline] = cur
        inside = 0; seen = 0
        for (i = 1; i <= nline; i++) {
            n = split(lines[i], f, " ")
            if (tolower(f[1]) == ".subckt" && f[2] == cell) { inside = 1; seen = 1; ports = lines[i]; continue }
            if (tolower(f[1]) == ".ends") { inside = 0; continue }
            if (!inside || toupper(substr(f[1], 1, 1)) != "X") continue
            if (n < 6 || f[6] != model || f[5] != rail) continue
            ndev++; name[ndev] = tolower(f[1]); end1[ndev] = f[2]; gate[ndev] = f[3]; end2[ndev] = f[4]
        }
        if (!seen) fail("no .subckt " cell)
        want = ".subckt " cell " " rail " iin" (style == "cascode" ? " ibias" : "") " out1 out2 out3"
        gsub(/[ \t]+/, " ", ports); sub(/ $/, "", ports)
        if (ports != want) fail("ports are \"" ports "\", not \"" want "\"")
        if (style == "basic") {
            match_pair("q1", "iin", rail, "iin")
            match_pair("q2", "iin", rail, "out1")
        } else if (style == "cascode") {
            match_end("q4", "ibias", "out1"); x = other
            match_pair("q2", "iin", rail, x)
            match_end("q3", "ibias", "iin"); y = other
            match_pair("q1", "iin", rail, y)
        } else if (style == "wilson") {
            match_end("q4", "iin", "out1"); p = other
            match_pair("q2", p, rail, p)
            match_end("q3", "iin", "iin"); q = other
            match_pair("q1", p, rail, q)
        } else fail("unknown style " style)
    }' "$5"
}

# CELLS
include=""
controls=""
cells=""; rails=""; devices=""; paths=""
for pair in "${pairs[@]}"; do
    cell=${pair%%=*}; netlist=${pair#*=}
    if [[ ! "$cell" =~ ^mirror_([np])_(basic|cascode|wilson)$ ]] || [ "$pair" = "$cell" ]; then
        echo "ro_estimate_cells: '$pair' is not CELL=NETLIST for one of the six mirror cells" >&2; exit 1
    fi
    kind=${BASH_REMATCH[1]}; style=${BASH_REMATCH[2]}; label=${kind}_$style
    [[ " $cells " == *" $label "* ]] && { echo "ro_estimate_cells: $cell is named twice" >&2; exit 1; }
    [ -f "$netlist" ] || { echo "ro_estimate_cells: $cell: the netlist $netlist is missing" >&2; exit 1; }
    if [ "$kind" = n ]; then rail=vss; model=sg13_hv_nmos; else rail=vdd; model=sg13_hv_pmos; fi
    roles=$(find_roles "$cell" "$style" "$rail" "$model" "$netlist") || exit 1
    roles=$(sort <<<"$roles")

    include+="* $cell, from $netlist"$'\n'
    include+=".include $netlist"$'\n'
    ports="$rail iin_$label"
    [ "$style" = cascode ] && ports+=" ibias_$label"
    include+="x$label $ports out1_$label out2_$label out3_$label $cell"$'\n'
    if [ "$kind" = n ]; then
        include+="iin_$label vdd iin_$label 1u"$'\n'
        [ "$style" = cascode ] && include+="ibias_$label vdd ibias_$label 1u"$'\n'
    else
        include+="iin_$label iin_$label 0 1u"$'\n'
        [ "$style" = cascode ] && include+="ibias_$label ibias_$label 0 1u"$'\n'
    fi
    for j in 1 2 3; do include+="vout${j}_$label out${j}_$label 0 {vdd/2}"$'\n'; done
    include+=$'\n'

    cells+=" $label"; rails+=" $rail"
    while read -r role dev; do
        controls+="* $label $role is $dev"$'\n'
        devices+=" ${label}_$role"
        paths+=" n.x$label.$dev.n$model"
    done <<<"$roles"
done

# WRITE
mkdir -p "$(dirname "$out")" || exit 1
{
    echo "* Written by benches/study/ro_estimate_cells.sh for benches/study/ro_estimate.sp."
    echo
    printf '%s' "$include"
    echo "* DEVICES FOUND BY THEIR NETS"
    printf '%s' "$controls"
    echo ".control"
    echo "set cells = ($cells )"
    echo "set rails = ($rails )"
    echo "set devices = ($devices )"
    echo "set paths = ($paths )"
    echo ".endc"
} > "$out" || exit 1
echo "ro_estimate_cells: wrote $out ($(wc -w <<<"$cells") cells)"
