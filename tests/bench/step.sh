#!/usr/bin/env bash

set -u

# SETUP
cd "$(dirname "$0")/../.." || exit 1
. tests/bench/common.sh
bench_setup step 10
# STEP_KEEP=1 keeps the run folders
[ -z "${STEP_KEEP:-}" ] || trap - EXIT

second=$root/tests/cases/step_second_order.sp
shape=$root/tests/cases/step_shape.sp
need "$second" "$shape" benches/mirror_n_wilson_step.sp benches/mirror_p_wilson_step.sp benches/measure/step.ctl

# fixture parameters and their defaults
defaults="fx_zeta=0.5 fx_fn=1meg fx_gain=1 fx_trap=0 fx_trap_t=1 fx_tau=20n fx_a1=0 fx_t1=0.5u
fx_a2=0 fx_t2=1.5u fx_w=50n fx_pre=0 fx_tp=0.5u fx_i0=1u fx_ts=1u"

# HELPERS

# merge "PARAM=VALUE ...": the defaults with these values in place
merge() {
    local p out=
    for p in $defaults; do
        local key=${p%%=*} v
        for v in $1; do [ "${v%%=*}" = "$key" ] && p=$v; done
        out="$out $p"
    done
    echo "${out# }"
}

# run NAME CELL FIXTURE "PARAM=VALUE ..." [SED-EDIT]
run() {
    local id=${2}_$1
    bench_deck "$id" "benches/mirror_${2}_wilson_step.sp" "$3" "bench mirror_${2}_wilson_step" \
        "$(merge "$4")" 3.3 "${5:-}" || return 1
    simulate "$id"
}

# calc EXPRESSION, in awk
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# KNOWN MISSES
# A listed case that fails prints MISS and does not count as a failure. One that passes
# prints FAIL, so that it comes off the list.
declare -A miss
for c in n p; do
    miss[${c}_include_cut_between_blocks]="a step.ctl cut short between two blocks runs what is left and exits 0 with no Error line; only the missing figures show the fault"
done

pass() {
    if [ -n "${miss[$1]:-}" ]; then
        echo "FAIL step_$1: listed as a miss but passes; take it off the list"; fails=$((fails + 1))
    else
        echo "PASS step_$1"
    fi
}
fail() {
    if [ -n "${miss[$1]:-}" ]; then
        echo "MISS step_$1: ${miss[$1]} ($2)"
    else
        echo "FAIL step_$1: $2"; fails=$((fails + 1))
    fi
}

# Figures are within 0.02 percentage points and 3 ns of the hand values: far tighter than a
# factor of 2 or a swapped sense.
OVS_TOL=0.02
SETTLE_TOL=0.003

# measured NAME CELL FIXTURE PARAMS OVERSHOOT SETTLE [SED-EDIT]
# The run must print exactly the two figures. A want of "-" is not compared.
measured() {
    local name=$1 cell=$2 fix=$3 params=$4 want_ovs=$5 want_settle=$6 edit=${7:-}
    local id=${cell}_$name
    run "$name" "$cell" "$fix" "$params" "$edit" || return 1
    local log=$work/$id/log ovs settle count
    clean "$id" || return 1
    count=$(grep -cE '^[A-Za-z_][A-Za-z0-9_]* = ' "$log")
    [ "$count" = 2 ] || { fail "$id" "$count figures printed, want exactly 2"; return 1; }
    ovs=$(figure "$id" overshoot_pct) || { fail "$id" "overshoot_pct not printed once"; return 1; }
    settle=$(figure "$id" settle_us) || { fail "$id" "settle_us not printed once"; return 1; }
    if [ "$want_ovs" != - ] && ! near "$ovs" "$want_ovs" $OVS_TOL; then
        fail "$id" "overshoot_pct = $ovs, want $want_ovs within $OVS_TOL"; return 1
    fi
    if [ "$want_settle" != - ] && ! near "$settle" "$want_settle" $SETTLE_TOL; then
        fail "$id" "settle_us = $settle, want $want_settle within $SETTLE_TOL"; return 1
    fi
    GOT_OVS=$ovs GOT_SETTLE=$settle
    return 0
}

# void NAME CELL FIXTURE PARAMS WANT [SED-EDIT]
# No figure, an Error line matching WANT and a non-zero exit.
void() {
    local name=$1 cell=$2 fix=$3 params=$4 want=$5 edit=${6:-}
    local id=${cell}_$name
    run "$name" "$cell" "$fix" "$params" "$edit" || return 1
    voided "$id" 'overshoot_pct|settle_us' "^Error.*$want"
}

# zeta of a second-order step with overshoot M (a fraction)
zeta_for() { calc "-log($1) / sqrt(3.14159265358979 ^ 2 + log($1) ^ 2)"; }
# overshoot in % of a second-order step with damping Z
overshoot_of() { calc "100 * exp(-3.14159265358979 * $1 / sqrt(1 - $1 ^ 2))"; }

# CASES
for c in n p; do
    # OVERSHOOT LIMIT
    # second order at 10.2 % and 9.8 %
    z=$(zeta_for 0.102)
    if measured ovs_just_past $c "$second" "fx_zeta=$z" "$(overshoot_of "$z")" -; then
        above "$GOT_OVS" 10 && pass "${c}_ovs_just_past" || fail "${c}_ovs_just_past" "$GOT_OVS does not read past 10"
    fi
    z=$(zeta_for 0.098)
    if measured ovs_just_under $c "$second" "fx_zeta=$z" "$(overshoot_of "$z")" -; then
        below "$GOT_OVS" 10 && pass "${c}_ovs_just_under" || fail "${c}_ovs_just_under" "$GOT_OVS does not read under 10"
    fi

    # SETTLING LIMIT
    # first order, the band reached at tau ln 100 = 2.05 or 1.95 us
    tau=$(calc "2.05e-6 / log(100)")
    if measured settle_just_past $c "$shape" "fx_tau=$tau" 0 2.05; then
        above "$GOT_SETTLE" 2 && pass "${c}_settle_just_past" || fail "${c}_settle_just_past" "$GOT_SETTLE does not read past 2"
    fi
    tau=$(calc "1.95e-6 / log(100)")
    if measured settle_just_under $c "$shape" "fx_tau=$tau" 0 1.95; then
        below "$GOT_SETTLE" 2 && pass "${c}_settle_just_under" || fail "${c}_settle_just_under" "$GOT_SETTLE does not read under 2"
    fi

    # GREATEST PEAK
    # 15 % first and 8 % later, then the other way round. The later excursion also sets the
    # settling time, t2 + w sqrt(ln(100 a2)).
    measured peak_first_larger $c "$shape" "fx_a1=0.15 fx_t1=0.5u fx_a2=0.08 fx_t2=1.2u" 15 \
        "$(calc "1.2 + 0.05 * sqrt(log(8))")" && pass "${c}_peak_first_larger"
    measured peak_later_larger $c "$shape" "fx_a1=0.08 fx_t1=0.5u fx_a2=0.15 fx_t2=1.2u" 15 \
        "$(calc "1.2 + 0.05 * sqrt(log(15))")" && pass "${c}_peak_later_larger"

    # LAST EXCURSION
    # 3 % early and 5 % late, then 5 % early and 3 % late: the settling time is the late one's.
    measured last_later_larger $c "$shape" "fx_a1=0.03 fx_t1=0.5u fx_a2=0.05 fx_t2=1.5u" 5 \
        "$(calc "1.5 + 0.05 * sqrt(log(5))")" && pass "${c}_last_later_larger"
    measured last_later_smaller $c "$shape" "fx_a1=0.05 fx_t1=0.5u fx_a2=0.03 fx_t2=1.5u" 5 \
        "$(calc "1.5 + 0.05 * sqrt(log(3))")" && pass "${c}_last_later_smaller"

    # NO OVERSHOOT
    # A first-order rise never passes the final value, so the figure is 0, not negative.
    tau=$(calc "0.5e-6 / log(100)")
    if measured no_overshoot $c "$shape" "fx_tau=$tau" 0 0.5; then
        [ "$(calc "$GOT_OVS")" = 0 ] && pass "${c}_no_overshoot" || fail "${c}_no_overshoot" "overshoot_pct = $GOT_OVS, want exactly 0"
    fi

    # DOWNWARD STEP
    # 1.02 to 1.00 uA: the peak is taken downwards.
    measured down_step $c "$second" "fx_zeta=0.5" "$(overshoot_of 0.5)" - \
        's/^iin \(.*\) dc 1u pwl(0 1u 1u 1u 1.001u 1.02u)$/iin \1 dc 1.02u pwl(0 1.02u 1u 1.02u 1.001u 1u)/; s/^\.csparam iref_initial = 1u$/.csparam iref_initial = 1.02u/; s/^\.csparam iref_final = 1.02u$/.csparam iref_final = 1u/' &&
        pass "${c}_down_step"

    # SETTLED BEFORE THE LAST 20 % OF THE WINDOW
    # The window is 8 us, so the last excursion must end before 6.4 us.
    void never_settles $c "$second" "fx_zeta=0.01" "still .* the 1 % band"
    tau=$(calc "6.3e-6 / log(100)")
    measured late_just_inside $c "$shape" "fx_tau=$tau" 0 6.3 && pass "${c}_late_just_inside"
    tau=$(calc "6.5e-6 / log(100)")
    void late_just_past $c "$shape" "fx_tau=$tau" "still .* the 1 % band"

    # BEFORE THE STEP
    # 0.09 and 0.11 of the 1 % band (0.2 nA) off the operating point before the step, and 0.11
    # below it
    measured pre_just_under $c "$shape" "fx_pre=0.018n" 0 - && pass "${c}_pre_just_under"
    void pre_just_past $c "$shape" "fx_pre=0.022n" "before the step"
    void pre_just_past_below $c "$shape" "fx_pre=-0.022n" "before the step"

    # MOVE IN THE CELL'S SENSE
    # 0.5 to 2 times the mirrored input step
    measured gain_0p55 $c "$shape" "fx_gain=0.55" 0 - && pass "${c}_gain_0p55"
    void gain_0p45 $c "$shape" "fx_gain=0.45" "times the mirrored input step"
    measured gain_1p9 $c "$shape" "fx_gain=1.9" 0 - && pass "${c}_gain_1p9"
    void gain_2p1 $c "$shape" "fx_gain=2.1" "times the mirrored input step"
    void no_move $c "$shape" "fx_gain=0" "times the mirrored input step"
    if [ $c = n ]; then other=0; else other=1; fi
    void wrong_sense $c "$shape" "" "times the mirrored input step" "s/^\.csparam out_sinks = .*/.csparam out_sinks = $other/"

    # PWL OF IIN
    measured pwl_edge_inside $c "$shape" "" - - 's/ 1.001u 1.02u)$/ 1.079u 1.02u)/' && pass "${c}_pwl_edge_inside"
    void pwl_edge_past $c "$shape" "" "within 1 % of the window" 's/ 1.001u 1.02u)$/ 1.081u 1.02u)/'
    void pwl_early $c "$shape" "" "moves before t_step" 's/pwl(0 1u 1u 1u 1.001u 1.02u)/pwl(0 1u 0.9u 1u 0.901u 1.02u)/'
    void pwl_outside $c "$shape" "" "leaves the range" 's/ 1.001u 1.02u)$/ 1.001u 1.05u 1.01u 1.02u)/'
    void pwl_final $c "$shape" "" "end on iref_final" 's/ 1.001u 1.02u)$/ 1.001u 1.03u)/'
    void pwl_missing $c "$shape" "" "no pwl" 's/ dc 1u pwl(.*)$/ dc 1u/'

    # MISSING SOURCE OR NODE
    void iin_missing $c "$shape" "" "iin is missing" '/^iin /d'
    void vout1_missing $c "$shape" "" "vout1 is missing" '/^vout1 /d'

    # GARBLED OR MISSING DESCRIPTION
    void sense_garbled $c "$shape" "" "out_sinks" 's/^\.csparam out_sinks = .*/.csparam out_sinks = 2/'
    void sense_missing $c "$shape" "" "out_sinks" '/^\.csparam out_sinks /d'
    void tstep_missing $c "$shape" "" "t_step and t_stop" '/^\.csparam t_step /d'
    void tstop_garbled $c "$shape" "" "t_step and t_stop" 's/^\.csparam t_stop = .*/.csparam t_stop = 0.5u/'
    void iref_same $c "$shape" "" "two different positive currents" 's/^\.csparam iref_final = .*/.csparam iref_final = 1u/'
    void iref_missing $c "$shape" "" "two different positive currents" '/^\.csparam iref_initial /d'
    void ratio_missing $c "$shape" "" "ratio_in and ratio_out1" '/^\.csparam ratio_out1 /d'

    # NO CONVERGENCE
    void op_no_convergence $c "$second" "fx_trap=1" "no operating point"
    void tran_no_convergence $c "$second" "fx_trap_t=4u" "did not run to t_stop"

    # BROKEN CONTROL FILE
    void include_missing $c "$shape" "" "" 's|benches/measure/step.ctl|benches/measure/no_such.ctl|'
    sed -e '/the source iin is missing/q' benches/measure/step.ctl > "$work/cut_in_block.ctl"
    void include_cut_in_block $c "$shape" "" "" "s|benches/measure/step.ctl|$work/cut_in_block.ctl|"
    sed -e '/^\* FIGURES/,$d' benches/measure/step.ctl > "$work/cut_between_blocks.ctl"
    void include_cut_between_blocks $c "$shape" "" "" "s|benches/measure/step.ctl|$work/cut_between_blocks.ctl|"
done

if [ "$fails" = 0 ]; then exit 0; else exit 1; fi
