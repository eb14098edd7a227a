#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
: "${PDK_ROOT:=/opt/pdk}"
fails=0
pass() { echo "PASS gds:$1"; }
fail() { echo "FAIL gds:$1: $2"; fails=$((fails + 1)); }
work=$(mktemp -d "${TMPDIR:-/tmp}/gastrostim-gds.XXXXXX") || { echo "FAIL gds:setup: no temp folder"; exit 1; }
trap 'rm -rf "$work"' EXIT

# holds GDS CELL: a GDS file that defines the structure CELL
holds() { [ -s "$1" ] && grep -aq "$2" "$1"; }

# BLOCKS
# every cell that the block's sign-off configuration lists, read here with awk apart from gds.tcl
for block in mirrors comparator; do
    cells=$(awk '/^cells *=/ { on = 1 } on { while (match($0, /"[^"]+"/)) { print substr($0, RSTART + 1, RLENGTH - 2); $0 = substr($0, RSTART + RLENGTH) } } on && /\]/ { exit }' signoff/$block.toml)
    if [ -z "$cells" ]; then fail "$block" "no cells read from signoff/$block.toml"; continue; fi
    touch "$work/stamp"
    out=$(make -s gds BLOCK=$block 2>&1)
    status=$?
    if [ $status != 0 ]; then fail "$block" "make gds exit $status: $(tail -3 <<<"$out" | tr '\n' '|')"; continue; fi
    missing=""
    for cell in $cells; do
        gds=build/gds/$cell.gds
        [ "$gds" -nt "$work/stamp" ] && holds "$gds" "$cell" || missing+=" $cell"
    done
    [ -z "$missing" ] && pass "$block" || fail "$block" "no new GDS of$missing"

    # LU.b on each cell, which the kit's deck checks on some part of an N+ area only
    out=$(klayout -b -r tools/lu_b.py -rd files="$(printf 'build/gds/%s.gds ' $cells)" 2>&1)
    for cell in $cells; do
        line=$(grep "^lu_b $cell " <<<"$out")
        case $line in
            *": pass"|"lu_b $cell none: "*) pass "lu_b:$cell" ;;
            "") fail "lu_b:$cell" "no line: $(tail -3 <<<"$out" | tr '\n' '|')" ;;
            *) fail "lu_b:$cell" "$line" ;;
        esac
    done
done

# NO CONFIGURATION
# one line, before the views are rebuilt, which would remove the marker
touch build/views/gds-test-marker
out=$(make -s gds BLOCK=nokit 2>&1)
status=$?
out=$(grep -v '^make' <<<"$out")
if [ $status = 0 ]; then fail no-configuration "make gds BLOCK=nokit passed"
elif [ "$out" != "gds: no configuration signoff/nokit.toml for BLOCK=nokit" ]; then fail no-configuration "'$out'"
elif [ ! -f build/views/gds-test-marker ]; then fail no-configuration "the views were rebuilt first"
else pass no-configuration; fi
rm -f build/views/gds-test-marker

# CELLS LISTS
# gds.tcl on the views just built, with a configuration of tests/cases
# gds CASE: sets ERR (stderr), STATUS and the folder $work/CASE of its GDS
gds() {
    mkdir -p "$work/$1"
    ERR=$(GASTROSTIM_CONFIG=tests/cases/$1.toml GASTROSTIM_VIEWS=build/views GASTROSTIM_GDS=$work/$1 GASTROSTIM_SCRIPT=cells/gds.tcl \
          magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" cells/batch.tcl \
          </dev/null 2>&1 >"$work/$1.log")
    STATUS=$?
}
for c in gds_no_cells gds_garbled_cells gds_unclosed_cells gds_empty_cells gds_not_a_list gds_twice gds_undrawn_cell gds_nokit; do
    name=${c#gds_}; name=${name//_/-}
    gds $c
    if [ $STATUS = 0 ]; then fail "$name" "exit 0"
    elif [ "$(grep -c . <<<"$ERR")" != 1 ] || [[ "$ERR" != "cells/gds.tcl: "*"tests/cases/$c.toml"* ]]; then
        fail "$name" "not one line naming the configuration: $(tr '\n' '|' <<<"$ERR")"
    elif ls "$work/$c"/*.gds >/dev/null 2>&1; then fail "$name" "GDS was written: $(ls "$work/$c")"
    else pass "$name"; fi
done

# a list over three lines, with comments and a trailing comma
gds gds_lines
written=$(cd "$work/gds_lines" && ls *.gds 2>/dev/null | tr '\n' ' ')
if [ $STATUS != 0 ]; then fail lines "exit $STATUS: $ERR"
elif [ "$written" != "comparator_bias.gds mirror_n_basic.gds " ]; then fail lines "wrote '$written'"
elif ! holds "$work/gds_lines/mirror_n_basic.gds" mirror_n_basic || ! holds "$work/gds_lines/comparator_bias.gds" comparator_bias; then
    fail lines "a GDS lacks its cell"
else pass lines; fi
[ $fails = 0 ]
