#!/usr/bin/env bash

set -u

# SETUP
cd "$(dirname "$0")/../.." || exit 1
. tests/bench/common.sh
bench_setup comparator 10

dc_fix=$root/tests/cases/comparator_fixture.sp
delay_fix=$root/tests/cases/comparator_fixture_delay.sp
no_dk=$root/tests/cases/comparator_fixture_no_dk.sp
need "$dc_fix" "$delay_fix" "$no_dk" benches/comparator_dc.sp benches/comparator_delay.sp \
     benches/measure/comparator_dc.ctl benches/measure/comparator_delay.ctl

# HELPERS

# A case listed in the misses file is a known failure. It prints MISS while it fails and
# FAIL once it passes, so that the list is kept up to date.
misses=$root/tests/cases/comparator_misses.txt
[ -f "$misses" ] || { echo "FAIL comparator:setup: $misses is missing"; exit 1; }
why() { awk -v k="$1" 'index($0, k ": ") == 1 { print substr($0, length(k) + 3); found = 1 } END { exit !found }' "$misses"; }
pass() {
    if why "$1" >/dev/null; then
        echo "FAIL comparator:$1: listed in $(basename "$misses") but passes; take it off the list"; fails=$((fails + 1))
    else
        echo "PASS comparator:$1"
    fi
}
fail() {
    local reason
    if reason=$(why "$1"); then
        echo "MISS comparator:$1: $reason"
    else
        echo "FAIL comparator:$1: $2"; fails=$((fails + 1))
    fi
}

# run NAME BENCH FIXTURE "PARAMS" [VDD] [SED-EDIT]
run() {
    bench_deck "$1" "benches/$2.sp" "$3" "bench $2" "$4" "${5:-3.3}" "${6:-}" || return 1
    simulate "$1"
}

# void NAME: no figure, an Error line and a non-zero exit, so that signoff voids the run
void() { voided "$1" 'trip_v|clamp_v|trip_over_clamp_v|leak_na|delay_ns'; }

DC_OK="fx_sense=1 fx_isign=1 fx_glitch=0 fx_ibump=0 fx_trap=0"

# dc NAME TRIP CLAMP LEAK_A [VDD]
dc() {
    run "$1" comparator_dc "$dc_fix" "fx_trip=$2 fx_clamp=$3 fx_leak=$4 $DC_OK" "${5:-3.3}"
}

# expect_dc NAME TRIP CLAMP LEAK_A [VDD]
# trip_v and clamp_v to 0.1 mV, leak_na to 0.5 %
expect_dc() {
    local name=$1 want_leak margin
    want_leak=$(awk -v l="$4" 'BEGIN { printf "%.6g", l * 1e9 }')
    margin=$(awk -v t="$2" -v c="$3" 'BEGIN { printf "%.6f", t - c }')
    dc "$@"
    clean "$name" || return 1
    GOT_TRIP=$(figure "$name" trip_v) || { fail "$name" "trip_v not printed once"; return 1; }
    GOT_CLAMP=$(figure "$name" clamp_v) || { fail "$name" "clamp_v not printed once"; return 1; }
    GOT_MARGIN=$(figure "$name" trip_over_clamp_v) || { fail "$name" "trip_over_clamp_v not printed once"; return 1; }
    GOT_LEAK=$(figure "$name" leak_na) || { fail "$name" "leak_na not printed once"; return 1; }
    near "$GOT_TRIP" "$2" 1e-4 || { fail "$name" "trip_v = $GOT_TRIP, want $2"; return 1; }
    near "$GOT_CLAMP" "$3" 1e-4 || { fail "$name" "clamp_v = $GOT_CLAMP, want $3"; return 1; }
    near "$GOT_MARGIN" "$margin" 2e-4 || { fail "$name" "trip_over_clamp_v = $GOT_MARGIN, want $margin"; return 1; }
    near "$GOT_LEAK" "$want_leak" 0.005 rel || { fail "$name" "leak_na = $GOT_LEAK, want $want_leak within 0.5 %"; return 1; }
}

DELAY_OK="fx_vc=1.2 fx_sense=1 fx_glitch=0 fx_trap=0"

# delay NAME DV TAU [VDD] [SED-EDIT]
delay() {
    run "$1" comparator_delay "$delay_fix" "fx_dv=$2 fx_tau=$3 $DELAY_OK" "${4:-3.3}" "${5:-}"
}

# By hand: after the middle of the edge, nk rises at 0.5 uA / 30 fF = 1 V in 60 ns, less a
# quarter of the 1 ns edge, and dk crosses VDD/2 one tau x ln 2 after the trip.
# hand_delay DV TAU_NS
hand_delay() { awk -v dv="$1" -v tau="$2" 'BEGIN { printf "%.4f", 60 * dv + 0.25 + tau * log(2) }'; }
# hand_dv DELAY_NS TAU_NS: the DV that gives that delay
hand_dv() { awk -v d="$1" -v tau="$2" 'BEGIN { printf "%.6f", (d - 0.25 - tau * log(2)) / 60 }'; }

# expect_delay NAME DV TAU_NS [VDD]
# delay_ns to 0.1 ns. The clamp's knee lets nk start 0.3 mV high, 0.02 ns early.
expect_delay() {
    local name=$1 want
    want=$(hand_delay "$2" "$3")
    delay "$name" "$2" "$3n" "${4:-3.3}"
    clean "$name" || return 1
    GOT_DELAY=$(figure "$name" delay_ns) || { fail "$name" "delay_ns not printed once"; return 1; }
    near "$GOT_DELAY" "$want" 0.1 || { fail "$name" "delay_ns = $GOT_DELAY, want $want by hand"; return 1; }
}

# DC: HAND FIGURES
# The first case crosses on points of the 10 mV sweep, the second between them. At 3.0 V a
# file that took 1.65 V for VDD/2 would read the trip 15 mV high.
expect_dc dc_hand_on_grid 1.6 1.15 0.5e-9 && pass dc_hand_on_grid
expect_dc dc_hand_off_grid 1.6037 1.1234 0.3e-9 && pass dc_hand_off_grid
expect_dc dc_hand_vdd_3v0 1.5523 1.0871 0.6e-9 3.0 && pass dc_hand_vdd_3v0

# DC: EACH SIDE OF EVERY LIMIT
if expect_dc trip_just_past 2.001 1.4 0.5e-9; then
    above "$GOT_TRIP" 2.0 && pass trip_just_past || fail trip_just_past "$GOT_TRIP does not read over 2.0"
fi
if expect_dc trip_just_within 1.999 1.4 0.5e-9; then
    below "$GOT_TRIP" 2.0 && pass trip_just_within || fail trip_just_within "$GOT_TRIP does not read under 2.0"
fi
if expect_dc clamp_just_past 1.6 1.049 0.5e-9; then
    below "$GOT_CLAMP" 1.05 && pass clamp_just_past || fail clamp_just_past "$GOT_CLAMP does not read under 1.05"
fi
if expect_dc clamp_just_within 1.6 1.051 0.5e-9; then
    above "$GOT_CLAMP" 1.05 && pass clamp_just_within || fail clamp_just_within "$GOT_CLAMP does not read over 1.05"
fi
if expect_dc margin_just_past 1.6 1.201 0.5e-9; then
    below "$GOT_MARGIN" 0.4 && pass margin_just_past || fail margin_just_past "$GOT_MARGIN does not read under 0.4"
fi
if expect_dc margin_just_within 1.6 1.199 0.5e-9; then
    above "$GOT_MARGIN" 0.4 && pass margin_just_within || fail margin_just_within "$GOT_MARGIN does not read over 0.4"
fi
if expect_dc leak_just_past 1.6 1.15 1.01e-9; then
    above "$GOT_LEAK" 1 && pass leak_just_past || fail leak_just_past "$GOT_LEAK does not read over 1"
fi
if expect_dc leak_just_within 1.6 1.15 0.99e-9; then
    below "$GOT_LEAK" 1 && pass leak_just_within || fail leak_just_within "$GOT_LEAK does not read under 1"
fi

# DC: WRONG SENSE, SECOND CROSSINGS, NO CROSSING
# A second crossing under and over the real one, for dk and for the clamp current.
DC_BAD="fx_trip=1.6 fx_clamp=1.15 fx_leak=0.5e-9 fx_trap=0"
run dc_dk_falls comparator_dc "$dc_fix" "$DC_BAD fx_sense=-1 fx_isign=1 fx_glitch=0 fx_ibump=0" && void dc_dk_falls
run dc_dk_glitch_under comparator_dc "$dc_fix" "$DC_BAD fx_sense=1 fx_isign=1 fx_glitch=-1 fx_ibump=0" && void dc_dk_glitch_under
run dc_dk_glitch_over comparator_dc "$dc_fix" "$DC_BAD fx_sense=1 fx_isign=1 fx_glitch=1 fx_ibump=0" && void dc_dk_glitch_over
run dc_clamp_draws comparator_dc "$dc_fix" "$DC_BAD fx_sense=1 fx_isign=-1 fx_glitch=0 fx_ibump=0" && void dc_clamp_draws
run dc_clamp_bump_under comparator_dc "$dc_fix" "$DC_BAD fx_sense=1 fx_isign=1 fx_glitch=0 fx_ibump=-1" && void dc_clamp_bump_under
run dc_clamp_bump_over comparator_dc "$dc_fix" "$DC_BAD fx_sense=1 fx_isign=1 fx_glitch=0 fx_ibump=1" && void dc_clamp_bump_over
dc dc_no_trip 2.5 1.15 0.5e-9 && void dc_no_trip
dc dc_no_clamp 1.6 0.5 0.5e-9 && void dc_no_clamp

# DC: MISSING OR GARBLED INPUTS
DC_HAND="fx_trip=1.6 fx_clamp=1.15 fx_leak=0.5e-9 $DC_OK"
run dc_missing_vnk comparator_dc "$dc_fix" "$DC_HAND" 3.3 '/^vnk /d' && void dc_missing_vnk
run dc_missing_vdd comparator_dc "$dc_fix" "$DC_HAND" 3.3 '/^vdd /d' && void dc_missing_vdd
run dc_missing_clamp_current comparator_dc "$dc_fix" "$DC_HAND" 3.3 '/^\.csparam clamp_current /d' && void dc_missing_clamp_current
run dc_garbled_nk_stop comparator_dc "$dc_fix" "$DC_HAND" 3.3 's/^\.csparam nk_stop = .*/.csparam nk_stop = 9/' && void dc_garbled_nk_stop
run dc_missing_dk_node comparator_dc "$no_dk" "$DC_HAND" && void dc_missing_dk_node
run dc_no_convergence comparator_dc "$dc_fix" "fx_trip=1.6 fx_clamp=1.15 fx_leak=0.5e-9 fx_sense=1 fx_isign=1 fx_glitch=0 fx_ibump=0 fx_trap=1" && void dc_no_convergence
run dc_include_missing comparator_dc "$dc_fix" "$DC_HAND" 3.3 's|benches/measure/comparator_dc.ctl|benches/measure/no_such.ctl|' && void dc_include_missing
sed -e '/^\* TRIP POINT/q' benches/measure/comparator_dc.ctl > "$work/dc_truncated.ctl"
run dc_include_truncated comparator_dc "$dc_fix" "$DC_HAND" 3.3 "s|benches/measure/comparator_dc.ctl|$work/dc_truncated.ctl|" && void dc_include_truncated
sed -e 's|let trip = vn\[k\] + (vsup|let trip = vn[k] + (vsupx|' benches/measure/comparator_dc.ctl > "$work/dc_garbled.ctl"
cmp -s benches/measure/comparator_dc.ctl "$work/dc_garbled.ctl" && fail dc_include_garbled "the garbling changed nothing"
run dc_include_garbled comparator_dc "$dc_fix" "$DC_HAND" 3.3 "s|benches/measure/comparator_dc.ctl|$work/dc_garbled.ctl|" && void dc_include_garbled

# DELAY: HAND FIGURES
# 30 + 0.25 + 6.93 = 37.18 ns and 60 + 0.25 + 13.86 = 74.11 ns. Counting from the start or
# the end of the edge would read 0.5 ns off, and at 3.0 V a file that took 1.65 V for VDD/2
# would read the RC 1.05 ns late.
expect_delay delay_hand 0.5 10 && pass delay_hand
expect_delay delay_hand_long 1.0 20 && pass delay_hand_long
expect_delay delay_hand_vdd_3v0 0.5 10 3.0 && pass delay_hand_vdd_3v0

# DELAY: EACH SIDE OF THE LIMIT
if expect_delay delay_just_past "$(hand_dv 151 100)" 100; then
    above "$GOT_DELAY" 150 && pass delay_just_past || fail delay_just_past "$GOT_DELAY does not read over 150"
fi
if expect_delay delay_just_within "$(hand_dv 149 100)" 100; then
    below "$GOT_DELAY" 150 && pass delay_just_within || fail delay_just_within "$GOT_DELAY does not read under 150"
fi

# DELAY: WRONG SENSE, SECOND CROSSINGS, NO CROSSING
# nk reaches 1.2 + 5 V by the end of the window, so a trip 6 V over the clamp is never met.
run delay_dk_high_before comparator_delay "$delay_fix" "fx_dv=0.5 fx_tau=2n fx_vc=1.2 fx_sense=-1 fx_glitch=0 fx_trap=0" && void delay_dk_high_before
run delay_glitch_under comparator_delay "$delay_fix" "fx_dv=0.5 fx_tau=2n fx_vc=1.2 fx_sense=1 fx_glitch=-1 fx_trap=0" && void delay_glitch_under
run delay_glitch_over comparator_delay "$delay_fix" "fx_dv=0.5 fx_tau=2n fx_vc=1.2 fx_sense=1 fx_glitch=1 fx_trap=0" && void delay_glitch_over
delay delay_never 6 2n && void delay_never

# DELAY: MISSING OR GARBLED INPUTS
delay delay_missing_istep 0.5 10n 3.3 '/^istep /d' && void delay_missing_istep
delay delay_missing_isink 0.5 10n 3.3 '/^isink /d' && void delay_missing_isink
delay delay_missing_t_stop 0.5 10n 3.3 '/^\.csparam t_stop /d' && void delay_missing_t_stop
delay delay_step_down 0.5 10n 3.3 's/ 1.001u 8.5u)$/ 1.001u 7u)/' && void delay_step_down
delay delay_pwl_two_steps 0.5 10n 3.3 's/ 1.001u 8.5u)$/ 1.001u 8.5u 1.2u 7.5u)/' && void delay_pwl_two_steps
delay delay_pwl_late 0.5 10n 3.3 's/^\.csparam t_stop = .*/.csparam t_stop = 1u/' && void delay_pwl_late
run delay_missing_dk_node comparator_delay "$no_dk" "fx_dv=0.5 fx_tau=10n $DELAY_OK" && void delay_missing_dk_node
run delay_no_convergence comparator_delay "$delay_fix" "fx_dv=0.5 fx_tau=10n fx_vc=1.2 fx_sense=1 fx_glitch=0 fx_trap=1" && void delay_no_convergence
delay delay_include_missing 0.5 10n 3.3 's|benches/measure/comparator_delay.ctl|benches/measure/no_such.ctl|' && void delay_include_missing
sed -e '/^\* STEP RESPONSE/q' benches/measure/comparator_delay.ctl > "$work/delay_truncated.ctl"
delay delay_include_truncated 0.5 10n 3.3 "s|benches/measure/comparator_delay.ctl|$work/delay_truncated.ctl|" && void delay_include_truncated
sed -e 's|let t_cross = time\[k\] + (vsup|let t_cross = time[k] + (vsupx|' benches/measure/comparator_delay.ctl > "$work/delay_garbled.ctl"
cmp -s benches/measure/comparator_delay.ctl "$work/delay_garbled.ctl" && fail delay_include_garbled "the garbling changed nothing"
delay delay_include_garbled 0.5 10n 3.3 "s|benches/measure/comparator_delay.ctl|$work/delay_garbled.ctl|" && void delay_include_garbled

if [ "$fails" = 0 ]; then exit 0; else exit 1; fi
