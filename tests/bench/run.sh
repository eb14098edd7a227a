#!/usr/bin/env bash

set -u

# SETUP
cd "$(dirname "$0")/../.." || exit 1
. tests/bench/common.sh
bench_setup bench 10

fixture=$root/tests/cases/mirror_fixture.sp
no_out3=$root/tests/cases/mirror_fixture_no_out3.sp
need "$fixture" "$no_out3" benches/mirror_n_cascode.sp benches/mirror_p_cascode.sp benches/measure/mirror.ctl

# HELPERS

# run NAME CELL FIXTURE "E1 E2 E3 ROUT TRAP [VDD]" [SED-EDIT]
run() {
    local name=$1 cell=$2 fix=$3 edit=${5:-}
    local e1 e2 e3 rout trap vdd
    read -r e1 e2 e3 rout trap vdd <<<"$4"
    bench_deck "$name" "benches/mirror_${cell}_cascode.sp" "$fix" "bench mirror_${cell}_cascode" \
        "fx_e1=$e1 fx_e2=$e2 fx_e3=$e3 fx_rout=$rout fx_trap=$trap" "${vdd:-3.3}" "$edit" || return 1
    simulate "$name"
}

pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; fails=$((fails + 1)); }

# expect NAME CELL "E1 E2 E3 ROUT" RATIO UNIT ROUT_MOHM [VDD]
expect() {
    local name=$1 cell=$2 planted=$3 want_ratio=$4 want_unit=$5 want_rout=$6
    run "$name" "$cell" "$fixture" "$planted 0 ${7:-}"
    local ratio unit rout
    clean "$name" || return 1
    ratio=$(figure "$name" ratio_err_pct) || { fail "$name" "ratio_err_pct not printed once"; return 1; }
    unit=$(figure "$name" unit_err_pct) || { fail "$name" "unit_err_pct not printed once"; return 1; }
    rout=$(figure "$name" rout_mohm) || { fail "$name" "rout_mohm not printed once"; return 1; }
    near "$ratio" "$want_ratio" 1e-4 || { fail "$name" "ratio_err_pct = $ratio, want $want_ratio"; return 1; }
    near "$unit" "$want_unit" 1e-4 || { fail "$name" "unit_err_pct = $unit, want $want_unit"; return 1; }
    near "$rout" "$want_rout" 0.01 rel || { fail "$name" "rout_mohm = $rout, want $want_rout within 1 %"; return 1; }
    GOT_RATIO=$ratio GOT_UNIT=$unit GOT_ROUT=$rout
    return 0
}

# void NAME
void() { voided "$1" 'ratio_err_pct|unit_err_pct|rout_mohm'; }

# CASES
R=2e9   # ohm

for c in n p; do
    # RATIO LIMIT
    # Planted on out3 (ratio 4) with out1 and out2 exact, so ratio_err_pct is 0.51 or 0.49 and
    # unit_err_pct is 0.
    if expect "${c}_ratio_just_past" $c "0 0 0.0051 $R" 0.51 0 2000; then
        above "$GOT_RATIO" 0.5 && pass "${c}_ratio_just_past" || fail "${c}_ratio_just_past" "$GOT_RATIO does not read past 0.5"
    fi
    if expect "${c}_ratio_just_under" $c "0 0 -0.0049 $R" 0.49 0 2000; then
        below "$GOT_RATIO" 0.5 && pass "${c}_ratio_just_under" || fail "${c}_ratio_just_under" "$GOT_RATIO does not read under 0.5"
    fi

    # WORST OUTPUT
    # The largest error sits on out1, then on out3. Picking the wrong output would read 0.2.
    expect "${c}_worst_on_out1" $c "0.0045 0.001 -0.002 $R" 0.45 0.45 2000 && pass "${c}_worst_on_out1"
    expect "${c}_worst_on_out3" $c "-0.002 0.001 0.0045 $R" 0.45 -0.2 2000 && pass "${c}_worst_on_out3"

    # SIGN OF THE UNIT ERROR
    expect "${c}_unit_sign_plus" $c "0.003 0 0 $R" 0.3 0.3 2000 && pass "${c}_unit_sign_plus"
    expect "${c}_unit_sign_minus" $c "-0.003 0 0 $R" 0.3 -0.3 2000 && pass "${c}_unit_sign_minus"

    # OUTPUT RESISTANCE
    expect "${c}_rout_2000" $c "0 0 0 2e9" 0 0 2000 && pass "${c}_rout_2000"
    expect "${c}_rout_50000" $c "0 0 0 5e10" 0 0 50000 && pass "${c}_rout_50000"
    # either side of 1000 Mohm
    if expect "${c}_rout_just_under" $c "0 0 0 0.99e9" 0 0 990; then
        below "$GOT_ROUT" 1000 && pass "${c}_rout_just_under" || fail "${c}_rout_just_under" "$GOT_ROUT does not read under 1000"
    fi
    if expect "${c}_rout_just_over" $c "0 0 0 1.01e9" 0 0 1010; then
        above "$GOT_ROUT" 1000 && pass "${c}_rout_just_over" || fail "${c}_rout_just_over" "$GOT_ROUT does not read over 1000"
    fi
    # sweep around VDD/2 at 3.6 V
    expect "${c}_vdd_3v6" $c "0.003 0 -0.004 2e9" 0.4 0.3 2000 3.6 && pass "${c}_vdd_3v6"

    # MISSING NODE
    # The cell lacks out3 (ngspice refuses the instance), or the deck lacks vout3 (out3 floats).
    run "${c}_missing_node_cell" $c "$no_out3" "0 0 0 $R 0" &&
        void "${c}_missing_node_cell"
    run "${c}_missing_node_deck" $c "$fixture" "0 0 0 $R 0" '/^vout3 /d' &&
        void "${c}_missing_node_deck"

    # NO CONVERGENCE
    run "${c}_no_convergence" $c "$fixture" "0 0 0 $R 1" &&
        void "${c}_no_convergence"

    # BROKEN CONTROL FILE OR DESCRIPTION
    run "${c}_include_missing" $c "$fixture" "0 0 0 $R 0" 's|benches/measure/mirror.ctl|benches/measure/no_such.ctl|' &&
        void "${c}_include_missing"
    sed -e '/ratio_in must be a positive number/q' benches/measure/mirror.ctl > "$work/truncated.ctl"
    run "${c}_include_truncated" $c "$fixture" "0 0 0 $R 0" "s|benches/measure/mirror.ctl|$work/truncated.ctl|" &&
        void "${c}_include_truncated"
    sed -e 's|let err = (sense|let err = (sensx|' benches/measure/mirror.ctl > "$work/garbled.ctl"
    cmp -s benches/measure/mirror.ctl "$work/garbled.ctl" && fail "${c}_include_garbled" "the garbling changed nothing"
    run "${c}_include_garbled" $c "$fixture" "0 0 0 $R 0" "s|benches/measure/mirror.ctl|$work/garbled.ctl|" &&
        void "${c}_include_garbled"
    run "${c}_sense_garbled" $c "$fixture" "0 0 0 $R 0" 's|^\.csparam out_sinks = .*|.csparam out_sinks = 2|' &&
        void "${c}_sense_garbled"
    run "${c}_ratio_missing" $c "$fixture" "0 0 0 $R 0" '/^\.csparam ratio_out2 /d' &&
        void "${c}_ratio_missing"
done

if [ "$fails" = 0 ]; then exit 0; else exit 1; fi
