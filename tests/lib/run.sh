#!/bin/bash
# Runs the library's tcltest suite in batch Magic with the kit's rc file and prints one line per
# test: PASS name / FAIL name: what it saw. Exit 0 if none failed.
set -u
cd "$(dirname "$0")/../.." || exit 2
: "${PDK_ROOT:=/opt/pdk}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -f "$rc" ] || { echo "FAIL library: the kit's Magic rc file $rc is missing"; exit 1; }
work=$(mktemp -d "${TMPDIR:-/tmp}/gastrostim-lib.XXXXXX")
trap 'rm -rf "$work"' EXIT
log=$work/tcltest.log
GASTROSTIM_TESTDIR=$work GASTROSTIM_SCRIPT=tests/lib/all.tcl TMPDIR=$work \
  magic -dnull -noconsole -rcfile "$rc" cells/batch.tcl </dev/null >"$log" 2>&1
status=$?
awk '
  /^\+\+\+\+ [^ ]+ PASSED/ { print "PASS lib:" $2; next }
  /^==== [^ ]+ FAILED$/      { print "FAIL lib:" $2; next }
' "$log"
total=$(grep -E '^[A-Za-z0-9_.]+:[[:space:]]+Total' "$log" | tail -1)
if [ -z "$total" ]; then
  echo "FAIL lib:suite: tcltest printed no totals (exit $status); log follows"; tail -40 "$log"; exit 1
fi
if [ $status -ne 0 ] || grep -q "^==== " "$log"; then
  grep -A12 "^==== " "$log" | head -120
  exit 1
fi
exit 0
