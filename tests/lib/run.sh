#!/bin/bash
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
awk -v misses=tests/lib/misses.txt '
  BEGIN { while ((getline line < misses) > 0) if (line !~ /^#/ && line ~ /: /) {
            n = index(line, ": "); why[substr(line, 1, n - 1)] = substr(line, n + 2) } }
  /^\+\+\+\+ [^ ]+ PASSED/ {
      if ($2 in why) print "FAIL lib:" $2 ": listed in tests/lib/misses.txt but passes; take it off the list"
      else print "PASS lib:" $2
      next }
  /^==== [^ ]+ FAILED$/ {
      if ($2 in why) print "MISS lib:" $2 ": " why[$2]
      else print "FAIL lib:" $2
      next }
' "$log" > "$work/cases"
cat "$work/cases"
total=$(grep -E '^[A-Za-z0-9_.]+:[[:space:]]+Total' "$log" | tail -1)
if [ -z "$total" ]; then
  echo "FAIL lib:suite: tcltest printed no totals (exit $status); log follows"; tail -40 "$log"; exit 1
fi
if [ $status -ne 0 ] || grep -q "^FAIL " "$work/cases"; then
  for t in $(grep "^FAIL lib:" "$work/cases" | sed 's/^FAIL lib:\([^:]*\).*/\1/'); do
    grep -A12 "^==== $t " "$log" | head -40
  done
  exit 1
fi
exit 0
