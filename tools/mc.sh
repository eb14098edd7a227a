#!/bin/bash
# usage: tools/mc.sh CONFIG BENCH RUNS SEED [JOBS]
set -u
cd "$(dirname "$0")/.." || exit 2
config=${1:-}; bench=${2:-}; runs=${3:-}; seed=${4:-1}; jobs=${5:-$(nproc)}
: "${PDK_ROOT:=/opt/pdk}"
die() { echo "mc: $*" >&2; exit 1; }

[ -f "$config" ] || die "no configuration '$config'"
[ -n "$bench" ] || die "name the bench, BENCH=..."
[[ "$runs" =~ ^[1-9][0-9]*$ ]] || die "RUNS must be a whole number of at least 1, not '$runs'"
[[ "$seed" =~ ^[1-9][0-9]*$ ]] || die "SEED must be a whole number of at least 1, not '$seed'"
command -v ngspice >/dev/null || die "ngspice is not installed"

# BENCH ENTRY
entry=$(awk -v b="$bench" '
  /^\[\[/ { inb = ($0 == "[[bench]]"); name = ""; deck = ""; cell = ""; next }
  inb && /^name *=/ { gsub(/.*= *"|".*/, ""); name = $0 }
  inb && /^deck *=/ { gsub(/.*= *"|".*/, ""); deck = $0 }
  inb && /^cell *=/ { gsub(/.*= *"|".*/, ""); cell = $0 }
  inb && name == b && deck != "" && cell != "" { print deck, cell; exit }' "$config")
[ -n "$entry" ] || die "$config has no [[bench]] named '$bench' with a deck and a cell"
read -r deck cell <<<"$entry"
[ -f "$deck" ] || die "the deck $deck is missing"

# EXTRACTED NETLIST
signoff extract "$config" "$cell" >/dev/null 2>&1 || die "signoff extract $config $cell failed"
netlist=build/extracted/$cell.spice
grep -q "^\.subckt $cell " "$netlist" 2>/dev/null || die "no subcircuit $cell in $netlist"

# DECKS
work=build/mc/$bench
rm -rf "$work" && mkdir -p "$work" || die "cannot make $work"
root=$PWD
body=$work/body.sp
tail -n +2 "$deck" | awk -v root="$root" '
  tolower($1) == ".end" { next }
  tolower($1) == ".include" && $2 ~ /^benches\/measure\// {
      f = root "/" $2
      while ((getline line < f) > 0) print line
      close(f); next }
  { print }' > "$body"
lib=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
for ((i = 0; i < runs; i++)); do
  s=$((seed + i)); d=$work/seed_$s
  mkdir -p "$d"
  {
    echo "$bench, mismatch seed $s, tt, 37 C"
    echo ".lib $lib/cornerMOSlv.lib mos_tt_mismatch"
    echo ".lib $lib/cornerMOShv.lib mos_tt_mismatch"
    echo ".lib $lib/cornerRES.lib res_typ_mismatch"
    echo ".lib $lib/cornerCAP.lib cap_typ_mismatch"
    echo ".lib $lib/cornerHBT.lib hbt_typ_mismatch"
    echo ".lib $lib/cornerDIO.lib dio_tt"
    echo ".include $lib/sg13g2_bondpad.lib"
    echo ".option seed=$s"
    echo ".temp 37"
    echo ".param vdd=3.3"
    echo ".include $root/$netlist"
    cat "$body"
    echo ".end"
  } > "$d/run.sp"
  {
    echo "set num_threads=1"
    for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$m.osdi'"; done
  } > "$d/.spiceinit"
done

# RUNS
# Each run reads the .spiceinit of its own folder, so HOME points there.
ls -d "$work"/seed_* | xargs -P "$jobs" -I{} sh -c 'cd {} && HOME=$PWD SPICE_USERINIT_DIR=$PWD timeout 600 ngspice -b run.sp > run.log 2>&1; echo $? > rc'

# FIGURES
for d in "$work"/seed_*; do
  s=${d##*_}
  if [ "$(cat "$d/rc")" != 0 ]; then echo "FAILED $s"; continue; fi
  grep -E '^[a-z_][a-z0-9_]* = [-+0-9.eE]+$' "$d/run.log" | sed "s/^/$s /"
done > "$work/values.txt"
awk -v runs="$runs" -f tools/mc_stats.awk "$work/values.txt"
