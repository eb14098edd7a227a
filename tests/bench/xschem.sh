#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
: "${PDK_ROOT:=/opt/pdk}"
fails=0
work=$(mktemp -d "${TMPDIR:-/tmp}/gastrostim-xs.XXXXXX")
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/home/.xschem"
make -s views >"$work/views.log" 2>&1 || { echo "FAIL xschem:views: make views failed"; tail -5 "$work/views.log"; exit 1; }

# elements of a netlist below its title line, sorted, ground as 0
elements() {
    tail -n +2 "$1" | grep -vE '^[*.+]|^$' | grep -viE '^(xm|\.)' | awk '{ $1 = tolower($1); print }' \
        | sed -e 's/ GND / 0 /g' -e 's/ GND$/ 0/' | sort
}

for sch in benches/xschem/*_tb.sch; do
    cell=$(basename "$sch" _tb.sch)
    deck=benches/$cell.sp
    if [ ! -f "$deck" ]; then echo "FAIL xschem:$cell: no deck $deck"; fails=$((fails + 1)); continue; fi
    HOME=$work/home xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$PWD/build/views" \
        -o "$work" -N "$cell.spice" "$sch" >"$work/$cell.log" 2>&1
    if [ ! -s "$work/$cell.spice" ]; then echo "FAIL xschem:$cell: xschem wrote no netlist"; fails=$((fails + 1)); continue; fi
    # the testbench's own elements: drop the cell's subcircuit bodies
    awk '/^\.subckt/ { skip = 1 } !skip { print } /^\.ends/ { skip = 0 }' "$work/$cell.spice" > "$work/$cell.top"
    if diff <(elements "$work/$cell.top") <(elements "$deck") > "$work/$cell.diff"; then
        echo "PASS xschem:$cell"
    else
        echo "FAIL xschem:$cell: the testbench differs from $deck"; cat "$work/$cell.diff"; fails=$((fails + 1))
    fi
done
# a testbench with out2 and out3 crossed at the cell must read as different
sed -e 's/{lab=out2}/{lab=outx}/g; s/lab=out2}/lab=outx}/g' -e 's/{lab=out3}/{lab=out2}/g; s/lab=out3}/lab=out2}/g' \
    -e 's/{lab=outx}/{lab=out3}/g; s/lab=outx}/lab=out3}/g' benches/xschem/mirror_n_basic_tb.sch > "$work/crossed_tb.sch"
HOME=$work/home xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$PWD/build/views" \
    -o "$work" -N crossed.spice "$work/crossed_tb.sch" >"$work/crossed.log" 2>&1
awk '/^\.subckt/ { skip = 1 } !skip { print } /^\.ends/ { skip = 0 }' "$work/crossed.spice" > "$work/crossed.top" 2>/dev/null
if [ -s "$work/crossed.top" ] && ! diff -q <(elements "$work/crossed.top") <(elements benches/mirror_n_basic.sp) >/dev/null; then
    echo "PASS xschem:crossed-outputs-differ"
else
    echo "FAIL xschem:crossed-outputs-differ: a testbench with crossed outputs read as equal to the deck"; fails=$((fails + 1))
fi
[ $fails = 0 ]
