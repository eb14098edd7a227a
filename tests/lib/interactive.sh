#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
: "${PDK_ROOT:=/opt/pdk}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if ! command -v xvfb-run >/dev/null 2>&1; then
  echo "FAIL lib:readme-calls-interactive: xvfb-run is not installed (apt-get install xvfb xauth)"; exit 1
fi
work=$(mktemp -d "${TMPDIR:-/tmp}/gastrostim-ia.XXXXXX")
trap 'rm -rf "$work"' EXIT
# README calls into folder $1
calls() {
  cat <<EOT
lappend auto_path $PWD/lib
package require gastrostim
gastrostim::output $1
puts "NAME [gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 2 -l 4 -ratio {1 1 2 4} -dummies 1]"
puts "NAME [gastrostim::array  -units 8 -pattern centroid]"
puts "NAME [gastrostim::ring   -type ptap -around mirror0]"
quit -noprompt
EOT
}
calls "$work/ia" > "$work/ia.tcl"
calls "$work/batch" > "$work/batch.tcl"
TMPDIR=$work timeout 300 xvfb-run -a magic -noconsole -d XR -rcfile "$rc" < "$work/ia.tcl" > "$work/ia.log" 2>&1
TMPDIR=$work GASTROSTIM_SCRIPT=$work/batch.tcl timeout 300 magic -dnull -noconsole -rcfile "$rc" cells/batch.tcl < /dev/null > "$work/batch.log" 2>&1
geometry() { grep -v '^timestamp ' "$1" | awk '/^<< /{skip = ($2 == "checkpaint")} !skip'; }
for mode in ia batch; do
  for noise in "Box tool must be present" "out-of-date timestamp"; do
    if grep -q "$noise" "$work/$mode.log"; then
      echo "FAIL lib:readme-calls-$mode: Magic printed '$noise'"; exit 1
    fi
  done
  if ls -d "$work"/gastrostim-* >/dev/null 2>&1; then
    echo "FAIL lib:readme-calls-$mode: a gastrostim-PID folder was left in TMPDIR"; exit 1
  fi
  names=$(grep '^NAME ' "$work/$mode.log" | cut -d' ' -f2 | tr '\n' ' ')
  if [ "$names" != "mirror0 array0 ring0 " ]; then
    echo "FAIL lib:readme-calls-$mode: the calls returned '$names', not 'mirror0 array0 ring0'"; tail -5 "$work/$mode.log"; exit 1
  fi
done
for c in mirror0 array0 ring0; do
  for e in mag sch sym; do
    [ -f "$work/ia/$c.$e" ] || { echo "FAIL lib:readme-calls-interactive: $c.$e not written"; exit 1; }
  done
  if ! cmp -s <(geometry "$work/ia/$c.mag") <(geometry "$work/batch/$c.mag"); then
    echo "FAIL lib:readme-calls-interactive: $c.mag differs from the batch run's"; exit 1
  fi
done
echo "PASS lib:readme-calls-batch"
echo "PASS lib:readme-calls-interactive"
