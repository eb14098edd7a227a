#!/bin/bash
# usage: tools/mc.sh [--check] CONFIG BENCH RUNS SEED [JOBS]
# --check reads the arguments and the configuration, prints the rows that bound the bench's
# figures (FIGURE min|max BOUND) and stops.
set -u
cd "$(dirname "$0")/.." || exit 2
check=0
if [ "${1:-}" = --check ]; then check=1; shift; fi
config=${1:-}; bench=${2:-}; runs=${3:-}; seed=${4:-}; jobs=${5:-}
[ -n "$seed" ] || seed=1
[ -n "$jobs" ] || jobs=$(nproc)
: "${PDK_ROOT:=/opt/pdk}"
die() { echo "mc: $*" >&2; exit 1; }

# ARGUMENTS
[ -f "$config" ] || die "no configuration $config"
[ -n "$bench" ] || die "name the bench, BENCH=..."
[[ "$bench" =~ ^[A-Za-z0-9_]+$ ]] || die "BENCH must be a bench name of letters, digits and _, not '$bench'"
[[ "$runs" =~ ^[1-9][0-9]*$ ]] || die "RUNS must be a whole number of at least 1, not '$runs'"
[[ "$seed" =~ ^[1-9][0-9]*$ ]] || die "SEED must be a whole number of at least 1, not '$seed'"
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || die "JOBS must be a whole number of at least 1, not '$jobs'"

# BENCH ENTRY
entry=$(awk -v b="$bench" '
  /^\[/ { inb = ($0 == "[[bench]]"); name = ""; deck = ""; cell = ""; next }
  inb && /^name *=/ { gsub(/.*= *"|".*/, ""); name = $0 }
  inb && /^deck *=/ { gsub(/.*= *"|".*/, ""); deck = $0 }
  inb && /^cell *=/ { gsub(/.*= *"|".*/, ""); cell = $0 }
  inb && name == b && deck != "" && cell != "" { print deck, cell; exit }' "$config")
[ -n "$entry" ] || die "$config has no [[bench]] named '$bench' with a deck and a cell"
read -r deck cell <<<"$entry"
[ -f "$deck" ] || die "the deck $deck is missing"

# ROWS
# The [[spec]] rows come from the configuration and every file it includes. A row with a
# statistic bounds the spread of the samples rather than each sample, so it is left out.
read_rows='
  function fail(why) { print FILENAME ":" FNR ": " why; bad = 1; exit 1 }
  function value(line) { sub(/^[^=]*=[ \t]*/, "", line); sub(/[ \t]*(#.*)?$/, "", line); return line }
  function quoted(v) { if (v !~ /^"[^"]*"$/) fail("not a quoted string: " v); return substr(v, 2, length(v) - 2) }
  function flush() {
      if (!spec || statistic != "" || index(figure, bench ".") != 1) return
      name = substr(figure, length(bench) + 2)
      if (low != "") print "row", name, "min", low
      if (high != "") print "row", name, "max", high
  }
  /^[ \t]*(#.*)?$/ { next }
  /^[ \t]*\[/ {
      flush(); table = $1; spec = (table == "[[spec]]"); figure = low = high = statistic = ""; next }
  table == "" && /^include[ \t]*=/ {
      v = value($0)
      if (v ~ /^\[.*\]$/) {
          v = substr(v, 2, length(v) - 2); n = split(v, item, ",")
          for (i = 1; i <= n; i++) {
              gsub(/^[ \t]+|[ \t]+$/, "", item[i])
              if (item[i] != "" || i < n) print "include", quoted(item[i]) }
      } else print "include", quoted(v)
      next }
  spec && /^[ \t]*figure[ \t]*=/ { figure = quoted(value($0)); next }
  spec && /^[ \t]*statistic[ \t]*=/ { statistic = quoted(value($0)); next }
  spec && /^[ \t]*(min|max)[ \t]*=/ {
      v = value($0); gsub(/_/, "", v)
      if (v !~ /^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) fail("not a number: " $0)
      if ($0 ~ /^[ \t]*min/) low = v; else high = v
      next }
  END { if (!bad) flush() }'
files=("$config")
rows=""
for ((i = 0; i < ${#files[@]}; i++)); do
  [ $i -lt 20 ] || die "$config includes more than 20 files; one may include itself"
  [ -f "${files[i]}" ] || die "${files[i]}, included from $config, is missing"
  out=$(awk -v bench="$bench" "$read_rows" "${files[i]}") || die "cannot read $out"
  while read -r kind first rest; do
    case $kind in
      include) files+=("$first") ;;
      row) rows+="$first $rest"$'\n' ;;
    esac
  done <<<"$out"
done
rows=$(printf '%s' "$rows" | awk '!seen[$0]++')
command -v ngspice >/dev/null || die "ngspice is not on PATH"
if [ $check = 1 ]; then
  [ -z "$rows" ] || printf '%s\n' "$rows"
  exit 0
fi

# EXTRACTED NETLISTS
# the bench's cell and every other cell that the deck places but does not define
cells=$(awk -v cell="$cell" '
  function line(text) {
      n = split(text, word, " ")
      if (tolower(word[1]) == ".subckt") defined[word[2]] = 1
      if (tolower(word[1]) ~ /^x/) { for (i = n; i > 1 && word[i] ~ /=/; i--); placed[++count] = word[i] } }
  /^\+/ { text = text " " substr($0, 2); next }
  { line(text); text = $0 }
  END {
      line(text); print cell; seen[cell] = 1
      for (i = 1; i <= count; i++) if (!(placed[i] in defined) && !(placed[i] in seen)) { print placed[i]; seen[placed[i]] = 1 } }' "$deck")
signoff extract "$config" $cells >/dev/null 2>&1 || die "signoff extract $config" $cells "failed"
netlists=""
for c in $cells; do
  grep -q "^\.subckt $c " "build/extracted/$c.spice" 2>/dev/null || die "no subcircuit $c in build/extracted/$c.spice"
  netlists+=" build/extracted/$c.spice"
done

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
    for n in $netlists; do echo ".include $root/$n"; done
    cat "$body"
    echo ".end"
  } > "$d/run.sp"
  {
    echo "set num_threads=1"
    for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$m.osdi'"; done
  } > "$d/.spiceinit"
done

# RUNS
# Each run reads the .spiceinit of its own folder, so HOME points there. The 600 s time-out is
# kept only because a hung ngspice would otherwise hold the study for ever. A run that it stops
# exits 124 and counts as failed, never as a pass.
ls -d "$work"/seed_* | xargs -P "$jobs" -I{} sh -c 'cd {} && HOME=$PWD SPICE_USERINIT_DIR=$PWD timeout 600 ngspice -b run.sp > run.log 2>&1; echo $? > rc'

# FIGURES
for d in "$work"/seed_*; do
  s=${d##*_}
  if [ "$(cat "$d/rc" 2>/dev/null)" != 0 ]; then echo "FAILED $s"; continue; fi
  grep -E '^[a-z_][a-z0-9_]* = [-+0-9.eE]+$' "$d/run.log" | sed "s/^/$s /"
done > "$work/values.txt"
{ [ -z "$rows" ] || printf '%s\n' "$rows"; } > "$work/rows.txt"
awk -v runs="$runs" -v rows="$work/rows.txt" -f tools/mc_stats.awk "$work/values.txt"
