#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
fails=0
pass() { echo "PASS runner:$1"; }
fail() { echo "FAIL runner:$1: $2"; fails=$((fails + 1)); }
work=$(mktemp -d "${TMPDIR:-/tmp}/gastrostim-runner.XXXXXX") || { echo "FAIL runner:setup: no temp folder"; exit 1; }
trap 'rm -rf "$work"' EXIT

# runner PATH SUITE ...: tests/run on the suites under the given PATH; sets OUT and STATUS
runner() {
    local path=$1; shift
    OUT=$(PATH=$path bash tests/run "$@" 2>&1); STATUS=$?
}

# count TEXT: lines of OUT that hold TEXT
count() { grep -cF -- "$1" <<<"$OUT"; }

# CASES AND COUNTS
while read -r name want_status want_last suites; do
    set -- $suites
    runner "$PATH" "${@/#/tests/cases/}"
    last=$(tail -1 <<<"$OUT")
    if [ "$([ $STATUS = 0 ] && echo 0 || echo 1)" != $want_status ]; then
        fail "$name" "exit $STATUS: $(tr '\n' '|' <<<"$OUT")"
    elif [ "$last" != "${want_last//_/ }" ]; then fail "$name" "last line '$last'"
    else pass "$name"; fi
done <<'EOT'
passing 0 1_passed,_0_failed run_passing_suite.sh
failing 1 2_passed,_1_failed run_passing_suite.sh run_failing_suite.sh
silent 1 0_passed,_1_failed run_silent_suite.sh
exit-without-fail 1 1_passed,_1_failed run_exit_suite.sh
suite-missing 1 0_passed,_1_failed run_nokit_suite.sh
EOT

# every line of a failing suite printed once
runner "$PATH" tests/cases/run_failing_suite.sh
while read -r name text; do
    n=$(count "$text")
    [ "$n" = 1 ] && pass "$name" || fail "$name" "'$text' printed $n times"
done <<'EOT'
once-fail FAIL case:two: 3, not 2
once-pass PASS case:one
once-own-line a line of the suite beside its cases
EOT

# MISSING TOOL
# A PATH of every tool but ngspice: ngspice is named in exactly one line, the suites that need
# it (alone or with other tools) do not run, and the others do.
mkdir -p "$work/bin"
IFS=: read -ra dirs <<<"$PATH"
for dir in "${dirs[@]}"; do
    for tool in "$dir"/*; do
        name=${tool##*/}
        [ "$name" != ngspice ] && [ -x "$tool" ] && [ ! -e "$work/bin/$name" ] && ln -s "$tool" "$work/bin/$name"
    done
done
runner "$work/bin" tests/bench/run.sh tests/bench/ladder.sh tests/mc/run.sh tests/cases/run_passing_suite.sh
want="FAIL tools: ngspice is not on PATH, so tests/bench/run.sh tests/bench/ladder.sh tests/mc/run.sh did not run"
if [ $STATUS = 0 ]; then fail missing-tool "exit 0: $(tr '\n' '|' <<<"$OUT")"
elif [ "$(count ngspice)" != 1 ] || [ "$(grep ngspice <<<"$OUT")" != "$want" ]; then
    fail missing-tool "ngspice in $(count ngspice) lines: $(grep ngspice <<<"$OUT" | tr '\n' '|')"
elif [ "$(tail -1 <<<"$OUT")" != "1 passed, 1 failed" ]; then fail missing-tool "last line '$(tail -1 <<<"$OUT")'"
else pass missing-tool; fi
[ $fails = 0 ]
