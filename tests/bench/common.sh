# Sourced by the bench suites after they cd to the repository root. Each suite defines its own
# pass and fail, which the functions here call.

# SETUP
# bench_setup TAG [DIGITS]: ngspice on PATH, a run folder under build/ that goes at exit, and a
# .spiceinit that finds the control files by their paths from the repository root, as a
# sign-off run does
bench_setup() {
    tag=$1
    root=$PWD
    fails=0
    command -v ngspice >/dev/null 2>&1 || { echo "FAIL $tag:setup: ngspice not found on PATH"; exit 1; }
    mkdir -p build || { echo "FAIL $tag:setup: cannot make build/"; exit 1; }
    work=$(mktemp -d "$root/build/$tag-test.XXXXXX") || { echo "FAIL $tag:setup: no temp folder under build/"; exit 1; }
    trap 'rm -rf "$work"' EXIT
    mkdir -p "$work/init" "$work/home"
    {
        echo "set num_threads=1"
        [ -z "${2:-}" ] || echo "set numdgt=$2"
        echo "setcs sourcepath = ( \$sourcepath '$root' )"
    } > "$work/init/.spiceinit"
}

# need FILE ...: every file is there
need() {
    local f
    for f in "$@"; do
        [ -f "$f" ] || { echo "FAIL $tag:setup: $f is missing"; exit 1; }
    done
}

# DECKS
# bench_deck NAME DECK FIXTURE TITLE "PARAM LINE" VDD [SED-EDIT]
# The bench deck runs below a title and .params of its own, with the fixture in place of the
# cells, so no models are needed. An edit must change the deck.
bench_deck() {
    local name=$1 deck=$2 fix=$3 title=$4 params=$5 vdd=$6 edit=${7:-}
    mkdir -p "$work/$name"
    {
        echo "* test $name: $title on $(basename "$fix")"
        echo ".param vdd=$vdd"
        echo ".temp 37"
        echo ".param $params"
        echo ".include $fix"
        tail -n +2 "$deck" | sed -e "${edit:-s/^//}"
    } > "$work/$name/deck.sp"
    if [ -n "$edit" ] && tail -n +2 "$deck" | cmp -s - <(tail -n +6 "$work/$name/deck.sp"); then
        fail "$name" "the edit '$edit' changed nothing in the deck"; return 1
    fi
}

# simulate NAME [SECONDS]: ngspice on NAME's deck.sp, its output in log and its exit status in rc
simulate() {
    (cd "$work/$1" && HOME=$work/home SPICE_USERINIT_DIR=$work/init timeout "${2:-120}" ngspice -b deck.sp > log 2>&1
     echo $? > rc)
}

# FIGURES
# figure NAME FIGURE: the value printed exactly once
figure() {
    local lines
    lines=$(grep -E "^$2 = " "$work/$1/log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || return 1
    printf '%s\n' "$lines" | sed -e "s/^$2 = //"
}

# near GOT WANT TOL [rel]
near() {
    awk -v g="$1" -v w="$2" -v t="$3" -v r="${4:-}" 'BEGIN {
        if (g !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1
        d = g - w; if (d < 0) d = -d
        lim = (r == "rel") ? t * (w < 0 ? -w : w) : t
        exit !(d <= lim) }'
}

# above GOT LIMIT, below GOT LIMIT
above() { awk -v g="$1" -v l="$2" 'BEGIN { exit !(g > l) }'; }
below() { awk -v g="$1" -v l="$2" 'BEGIN { exit !(g < l) }'; }

# clean NAME: ngspice exited 0 with no Error line
clean() {
    local rc
    rc=$(cat "$work/$1/rc")
    if [ "$rc" != 0 ] || grep -q '^Error' "$work/$1/log"; then
        fail "$1" "ngspice exit $rc or an error: $(grep -m1 '^Error' "$work/$1/log")"; return 1
    fi
}

# voided NAME FIGURES [ERROR]: none of FIGURES (an ERE alternation) printed, an error line that
# matches ERROR (by default every error line that signoff voids a run on) and a non-zero exit
voided() {
    local log=$work/$1/log rc err=${3:-'^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|^[[:space:]]*error:'}
    rc=$(cat "$work/$1/rc")
    if grep -qE "^($2) *=" "$log"; then
        fail "$1" "a figure was printed: $(grep -m1 -E "^($2) *=" "$log")"
    elif ! grep -qE "$err" "$log"; then
        fail "$1" "no figure, but no error line matching '$err' (first: $(grep -m1 '^Error' "$log"))"
    elif [ "$rc" = 0 ]; then
        fail "$1" "no figure and an Error line, but ngspice exited 0"
    else
        pass "$1"
    fi
}
