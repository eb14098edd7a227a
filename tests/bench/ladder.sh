#!/usr/bin/env bash

set -u

# SETUP
cd "$(dirname "$0")/../.." || exit 1
. tests/bench/common.sh
bench_setup ladder

standin=$root/tests/cases/ladder_standin.sp
need "$standin" benches/measure/ladder_dc.ctl benches/measure/ladder_ramp.ctl benches/measure/ladder_iref.ctl \
     benches/measure/ladder_step.ctl benches/measure/ladder_window.ctl tests/cases/ladder_wiring/magic.txt

pass() { echo "PASS ladder:$1"; }
fail() { echo "FAIL ladder:$1: $2"; fails=$((fails + 1)); }

# DECKS

# the stand-in's values unless a case sets its own
base_params() {
    local k
    echo ".param sv_vdd=3.3 sv_idd0=40 sv_idds=1 sv_kick=0.01 sv_taukick=0.1u"
    echo ".param sv_wn=6e6 sv_zeta=0.6 sv_ecopy=0 sv_esink=0 sv_slope=1 sv_win=0 sv_trap=0"
    for k in 1 2 3 4 5 6 7 8; do
        echo ".param sv_t$k=$k sv_tau$k=0.1u sv_vlo$k=0.5 sv_vhi$k=2.5 sv_trip$k=1.6"
    done
}

base_csparams() {
    echo ".csparam ramp_ua_per_us = 0.9"
    echo ".csparam ramp_from_ua = 0"
    echo ".csparam lag_budget_lsb = 0.3"
    echo ".csparam kick_x = 1"
    echo ".csparam kick_cas = 0"
    echo ".csparam kick_vbp = 0"
    echo ".csparam kick_vbn = 0"
    echo ".csparam iref_step_ua = 0.02"
}

# run NAME "CTL ..." "PARAM LINES" [SED-EDIT]
# A CTL with a slash is a path from the root, any other is benches/measure/ladder_CTL.ctl.
# Later .param lines override the stand-in's values. The edit applies to the stand-in and the
# .csparam lines and must change something.
run() {
    local name=$1 ctls=$2 params=$3 edit=${4:-}
    local dir=$work/$name c
    mkdir -p "$dir"
    {
        base_params
        printf '%s\n' "$params"
        cat "$standin"
        base_csparams
    } > "$dir/body.sp"
    if [ -n "$edit" ]; then
        sed -e "$edit" "$dir/body.sp" > "$dir/edited.sp"
        if cmp -s "$dir/body.sp" "$dir/edited.sp"; then
            fail "$name" "the edit '$edit' changed nothing"; return 1
        fi
        mv "$dir/edited.sp" "$dir/body.sp"
    fi
    {
        echo "* test $name: ladder control files on the stand-in"
        cat "$dir/body.sp"
        for c in $ctls; do
            case $c in
                */*) echo ".include $c" ;;
                *) echo ".include benches/measure/ladder_$c.ctl" ;;
            esac
        done
        echo ".end"
    } > "$dir/deck.sp"
    simulate "$name" 300
}

# check NAME FIGURE WANT TOL: ran, and the figure is near its value
check() {
    local got
    got=$(figure "$1" "$2") || { fail "$1" "$2 not printed once"; return 1; }
    near "$got" "$3" "$4" || { fail "$1" "$2 = $got, want $3 within $4"; return 1; }
}

# void NAME PATTERN: an Error line, exit status 1 and none of the figures matching PATTERN
void() { voided "$1" "$2" '^Error'; }

# HAND FIGURES

# ramp lag of a first-order lag tau (s) behind a ramp of 0.9 uA/us from 0, at threshold T (uA):
# the ramp's value at the time t where 0.9 (t - tau (1 - exp(-t / tau))) = T, less T
lag() {
    awk -v T="$1" -v tau="$2" 'BEGIN { s = 0.9e6; t = T / s
        for (i = 0; i < 100; i++) { f = s * (t - tau * (1 - exp(-t / tau))) - T; d = s * (1 - exp(-t / tau)); t -= f / d }
        printf "%.6f %.9g\n", s * t - T, t }'
}

# settling (us) and overshoot (%) of a second-order step, natural frequency WN, damping Z
second() {
    awk -v wn="$1" -v z="$2" 'BEGIN {
        wd = wn * sqrt(1 - z * z); a = z / sqrt(1 - z * z); last = 0; pk = -1; prev = 1
        for (t = 0; t <= 9e-6; t += 1e-10) {
            e = -exp(-z * wn * t) * (cos(wd * t) + a * sin(wd * t))
            if (e > pk) pk = e
            ae = e < 0 ? -e : e
            if ((prev - 0.01) * (ae - 0.01) <= 0) last = t
            prev = ae }
        printf "%.5f %.4f\n", last * 1e6, 100 * pk }'
}

DC='level[1-8]_tdc_ua|vin_9ua_v|idd_[0-8]_ua|idd_mid_max_ua'
RAMP='level[1-8]_(ttran_ua|lag_lsb|[a-z]+_kick_mv)|lag_max_lsb|lag_max_level|lag_over_budget'
IREF='iref_overshoot_pct|iref_settle_us'
STEP='level[1-8]_(rise|fall)_ns|settle_ns|settle_level|settle_rising'
WIN='level[1-8]_(window_lo_v|window_hi_v|trip_v|copy_err_pct|sink_err_pct|margin_v)|window_margin_min_v|window_margin_min_level'

# CASES: THRESHOLDS
# Off-grid thresholds, each found within 1 nA of its planted value. V(inp) at 9 uA is
# 0.5 + 0.45 V, and the supply (40 + Iin) uA, largest at 8.5 uA.
name=dc_hand
run $name dc ".param sv_t1=0.9513 sv_t2=2.0331 sv_t5=4.9787 sv_t8=7.9702" &&
if clean $name; then
    ok=1
    for kt in 1:0.9513 2:2.0331 3:3 4:4 5:4.9787 6:6 7:7 8:7.9702; do
        check $name "level${kt%:*}_tdc_ua" "${kt#*:}" 0.001 || ok=0
    done
    check $name vin_9ua_v 0.95 1e-6 || ok=0
    for k in 0 1 2 3 4 5 6 7 8; do check $name "idd_${k}_ua" "$(echo "40 + $k + 0.5" | bc)" 1e-4 || ok=0; done
    check $name idd_mid_max_ua 48.5 1e-4 || ok=0
    [ $ok = 1 ] && pass $name
fi

# the largest supply current at 0.5 uA when it falls with Iin
name=dc_idd_worst_first
run $name dc ".param sv_idd0=50 sv_idds=-1" &&
clean $name && check $name idd_mid_max_ua 49.5 1e-4 && check $name idd_8_ua 41.5 1e-4 && pass $name

# a level that never crosses, one that starts high, a missing node, no DC solution, no vctl
run dc_never_crosses dc ".param sv_t8=12" && void dc_never_crosses "$DC"
run dc_starts_high dc ".param sv_t1=-0.5" && void dc_starts_high "$DC"
run dc_missing_node dc "" '/^bd5 /d' && void dc_missing_node "$DC"
run dc_no_convergence dc ".param sv_trap=1" && void dc_no_convergence "$DC"
run dc_missing_vctl dc "" 's/^vctl ctl 0 /vin ctl 0 /' && void dc_missing_vctl "$DC"

# CASES: LAG AND KICKS
# Level k lags through 0.1 k us, so the lag is close to 0.09 k LSB: levels 4 .. 8 lie past
# 0.3, and the worst is level 8. The kicks are 1000 x (1, 2, -1, 3) x 0.01 V/uA x 0.09 uA.
name=ramp_hand
p=""; for k in 1 2 3 4 5 6 7 8; do p="$p sv_tau$k=0.$k""u"; done
run $name "dc ramp" ".param$p" &&
if clean $name; then
    ok=1
    for k in 1 2 3 4 5 6 7 8; do
        read -r want t <<<"$(lag $k 0.${k}e-6)"
        check $name "level${k}_lag_lsb" "$want" 0.002 || ok=0
        check $name "level${k}_ttran_ua" "$(echo "$k + $want" | bc -l)" 0.002 || ok=0
        ki=$(awk -v t="$t" 'BEGIN { printf "%.6f", 1000 * 0.01 * 0.09 * (1 - exp(-t / 0.1e-6)) }')
        check $name "level${k}_p_kick_mv" "$ki" 0.005 || ok=0
        check $name "level${k}_vclamp_kick_mv" "$(echo "2 * $ki" | bc -l)" 0.01 || ok=0
        check $name "level${k}_vlim_kick_mv" "$(echo "-1 * $ki" | bc -l)" 0.005 || ok=0
        check $name "level${k}_x_kick_mv" "$(echo "3 * $ki" | bc -l)" 0.015 || ok=0
    done
    check $name lag_max_lsb "$(lag 8 0.8e-6 | cut -d' ' -f1)" 0.002 || ok=0
    check $name lag_max_level 8 0 || ok=0
    check $name lag_over_budget 5 0 || ok=0
    grep -qE '^level[1-8]_(cas|vbp|vbn)_kick_mv = ' "$work/$name/log" && { fail $name "a kick printed for a line the deck does not name"; ok=0; }
    [ $ok = 1 ] && pass $name
fi

# either side of the 0.3 LSB budget on level 3
for c in past:0.305 under:0.295; do
    name=ramp_budget_just_${c%:*}
    tau=$(echo "${c#*:} / 0.9" | bc -l | cut -c1-10)
    run $name "dc ramp" ".param sv_tau3=${tau}u" &&
    if clean $name; then
        got=$(figure $name level3_lag_lsb)
        want=$( [ "${c%:*}" = past ] && echo 1 || echo 0 )
        if check $name level3_lag_lsb "$(lag 3 ${tau}e-6 | cut -d' ' -f1)" 0.002 && check $name lag_over_budget $want 0; then
            awk -v g="$got" -v w=$want 'BEGIN { exit !((g > 0.3) == w) }' && pass $name ||
                fail $name "level3_lag_lsb = $got on the wrong side of 0.3"
        fi
    fi
done

# the worst level with unequal lags in both orders
run ramp_worst_low_first "dc ramp" ".param sv_tau2=0.25u sv_tau7=0.2u" &&
clean ramp_worst_low_first && check ramp_worst_low_first lag_max_level 2 0 &&
check ramp_worst_low_first lag_max_lsb "$(lag 2 0.25e-6 | cut -d' ' -f1)" 0.002 && pass ramp_worst_low_first
run ramp_worst_high_first "dc ramp" ".param sv_tau2=0.2u sv_tau7=0.25u" &&
clean ramp_worst_high_first && check ramp_worst_high_first lag_max_level 7 0 &&
check ramp_worst_high_first lag_max_lsb "$(lag 7 0.25e-6 | cut -d' ' -f1)" 0.002 && pass ramp_worst_high_first

# level 8 crosses in DC but not on the ramp to 11 uA; broken decks
run ramp_never_crosses "dc ramp" ".param sv_tau8=5u" && void ramp_never_crosses "$RAMP"
run ramp_missing_line "dc ramp" "" '/^bx x 0 /d' && void ramp_missing_line "$RAMP"
run ramp_flag_garbled "dc ramp" "" 's/^\.csparam kick_cas = 0$/.csparam kick_cas = 2/' && void ramp_flag_garbled "$RAMP"
run ramp_budget_missing "dc ramp" "" '/^\.csparam lag_budget_lsb /d' && void ramp_budget_missing "$RAMP"
run ramp_from_above_level1 "dc ramp" "" 's/^\.csparam ramp_from_ua = 0$/.csparam ramp_from_ua = 0.95/' &&
    void ramp_from_above_level1 "$RAMP"
run ramp_without_dc "ramp" "" && void ramp_without_dc "$RAMP"

# CASES: IREF STEP
# Second-order responses: overshoot exp(-pi z / sqrt(1 - z^2)) either side of 10 %, settling
# either side of 2 us, in both senses of the step, none above critical damping.
for c in past:0.58784 under:0.59452; do
    name=iref_overshoot_just_${c%:*}
    run $name iref ".param sv_wn=6e6 sv_zeta=${c#*:}" &&
    clean $name && check $name iref_overshoot_pct "$(second 6e6 ${c#*:} | cut -d' ' -f2)" 0.03 && pass $name
done
for c in past:3.05e6 under:3.2e6; do
    name=iref_settle_just_${c%:*}
    run $name iref ".param sv_wn=${c#*:} sv_zeta=0.6" &&
    clean $name && check $name iref_settle_us "$(second ${c#*:} 0.6 | cut -d' ' -f1)" 0.005 &&
    check $name iref_overshoot_pct 9.478 0.03 && pass $name
done
name=iref_step_down
run $name iref ".param sv_wn=3.05e6 sv_zeta=0.6" 's/^\.csparam iref_step_ua = 0.02$/.csparam iref_step_ua = -0.02/' &&
clean $name && check $name iref_settle_us "$(second 3.05e6 0.6 | cut -d' ' -f1)" 0.005 &&
check $name iref_overshoot_pct 9.478 0.03 && pass $name
run iref_overdamped iref ".param sv_zeta=1.5" && clean iref_overdamped &&
check iref_overdamped iref_overshoot_pct 0 0 && pass iref_overdamped
run iref_not_settled iref ".param sv_wn=2e5" && void iref_not_settled "$IREF"
run iref_missing_unit iref "" '/^vms1 /d' && void iref_missing_unit "$IREF"
run iref_step_missing iref "" '/^\.csparam iref_step_ua /d' && void iref_step_missing "$IREF"
run iref_no_convergence iref ".param sv_trap=1" && void iref_no_convergence "$IREF"

# CASES: 1-LSB STEPS
# Threshold k + d: the rise takes -tau ln(1/2 - d) and the fall -tau ln(1/2 + d), and half of
# the 1 ns edge more. The worst is a rise of level 2 in one case and a fall of level 7 in the other.
step_want() { awk -v tau="$1" -v d="$2" -v e="$3" 'BEGIN { printf "%.4f", -tau * log(0.5 + e * d) * 1e9 + 0.5 }'; }
name=step_worst_rise_low
run $name step ".param sv_t2=2.2 sv_tau2=0.2u sv_t7=6.8 sv_tau7=0.15u" &&
if clean $name; then
    ok=1
    check $name level2_rise_ns "$(step_want 0.2e-6 0.2 -1)" 0.3 || ok=0
    check $name level2_fall_ns "$(step_want 0.2e-6 0.2 1)" 0.3 || ok=0
    check $name level7_fall_ns "$(step_want 0.15e-6 -0.2 1)" 0.3 || ok=0
    check $name level4_rise_ns "$(step_want 0.1e-6 0 1)" 0.3 || ok=0
    check $name settle_ns "$(step_want 0.2e-6 0.2 -1)" 0.3 || ok=0
    check $name settle_level 2 0 || ok=0
    check $name settle_rising 1 0 || ok=0
    [ $ok = 1 ] && pass $name
fi
name=step_worst_fall_high
run $name step ".param sv_t2=2.2 sv_tau2=0.15u sv_t7=6.8 sv_tau7=0.2u" &&
clean $name && check $name settle_ns "$(step_want 0.2e-6 -0.2 1)" 0.3 && check $name settle_level 7 0 &&
check $name settle_rising 0 0 && pass $name
run step_never_follows step ".param sv_tau5=10u" && void step_never_follows "$STEP"
run step_missing_node step "" '/^bd3 /d' && void step_missing_node "$STEP"

# CASES: NODE WINDOWS
# Edges 5 mV past the knees, the trip where planted, the copy 0.1 % high and the sink 0.2 % low.
# The least margin lies at the bottom of level 2 in one case and the top of level 7 in the other.
win_params=".param sv_win=1 sv_ecopy=0.001 sv_esink=-0.002 sv_trip2=1.3 sv_vlo2=0.9 sv_vhi7=1.8 sv_trip7=1.5"
name=window_least_level7_top
run $name window "$win_params sv_vlo7=0.5" &&
if clean $name; then
    ok=1
    check $name level2_window_lo_v 0.895 0.0005 || ok=0
    check $name level2_window_hi_v 2.505 0.0005 || ok=0
    check $name level2_trip_v 1.3 0.002 || ok=0
    check $name level2_margin_v 0.405 0.002 || ok=0
    check $name level7_window_hi_v 1.805 0.0005 || ok=0
    check $name level7_margin_v 0.305 0.002 || ok=0
    check $name level5_copy_err_pct 0.1 1e-4 || ok=0
    check $name level5_sink_err_pct -0.2 1e-4 || ok=0
    check $name level1_sink_err_pct -0.2 1e-4 || ok=0
    check $name window_margin_min_v 0.305 0.002 || ok=0
    check $name window_margin_min_level 7 0 || ok=0
    [ $ok = 1 ] && pass $name
fi
name=window_least_level2_bottom
run $name window "$win_params sv_vlo2=1.1" &&
clean $name && check $name window_margin_min_v 0.205 0.002 && check $name window_margin_min_level 2 0 && pass $name
run window_no_edge window ".param sv_win=1 sv_vhi4=5" && void window_no_edge "$WIN"
run window_missing_copy window ".param sv_win=1" '/^vmc3 /d' && void window_missing_copy "$WIN"
run window_missing_vforce window ".param sv_win=1" 's/^vforce force 0 /vfix force 0 /' && void window_missing_vforce "$WIN"

# CASES: WIRING
# The stand-in extraction of tests/cases/ladder_wiring holds a pair in both orders (10 + 5 fF), a
# value in pF and one in aF on nets that become ground, a net's capacitor to itself, a value in
# farads, and a comparator with 10 + 2.5 fF on nk. The floorplan by hand: a slot of 60 um (the
# comparator is wider than 400 / 8), hops of 10 + 5 + 20 and 15 + 5 + 20 um, and level 1's input
# route 3.5 x 60 - 50 = 160 um longer.
wiring() {
    local name=$1 dir=$work/$1
    mkdir -p "$dir/x"
    cp tests/cases/ladder_wiring/* "$dir/x/"
    # The script reads Magic's output as magic.log, which .gitignore hides, so the fixture is magic.txt.
    mv "$dir/x/magic.txt" "$dir/x/magic.log"
    [ -n "${2:-}" ] && sed -i -e "$2" "$dir/x/${3:-ladder_n_array.ext.spice}"
    LADDER_WIRING_READ=1 LADDER_WIRING_DIR=$dir/x LADDER_WIRING_CMP=$dir/x/comparator.spice \
        bash benches/study/ladder_wiring.sh "$dir/out.txt" > "$dir/log" 2>&1
    echo $? > "$dir/rc"
}
has() { grep -qxF "$2" "$work/$1/out.txt" || { fail "$1" "no line '$2'"; return 1; }; }
name=wiring_hand
wiring $name
if [ "$(cat $work/$name/rc)" = 0 ]; then
    ok=1
    for l in "cap ladder_n_array out1 out2 15.0000" "cap ladder_n_array 0 out1 2000.0000" "cap ladder_n_array 0 iin 0.5000" \
             "cap ladder_p_input out1 vdd 1.5000" "cap ladder_p_input iin out1 3.0000" "comparator_nk 12.500" \
             "box comparator 60 40" "slot 60.00 40.00" "route n 1 35.0 7.00" "route p 1 200.0 40.00" \
             "route p 4 40.0 8.00" "route p 8 200.0 40.00" "local 5 40.0 8.00" "row 480.0 96.00"; do
        has $name "$l" || ok=0
    done
    [ "$(grep -c '^cap ' $work/$name/out.txt)" = 5 ] || { fail $name "not five capacitors"; ok=0; }
    [ $ok = 1 ] && pass $name
else
    fail $name "exit $(cat $work/$name/rc): $(head -1 $work/$name/log)"
fi
for c in "wiring_garbled_value|s/^C0 out1 out2 10f\$/C0 out1 out2 ten/|ladder_n_array.ext.spice" \
         "wiring_no_nk|/nk/d|comparator.spice" "wiring_no_size|/^box ladder_p_input/d|magic.log"; do
    IFS='|' read -r name edit file <<<"$c"
    wiring $name "$edit" $file
    if [ "$(cat $work/$name/rc)" != 0 ] && [ ! -s "$work/$name/out.txt" ]; then pass $name
    else fail $name "exit $(cat $work/$name/rc) with a wiring file"; fi
done
name=wiring_missing_array
wiring $name
rm -f "$work/$name/x/ladder_p_input.ext.spice" "$work/$name/out.txt"
LADDER_WIRING_READ=1 LADDER_WIRING_DIR=$work/$name/x LADDER_WIRING_CMP=$work/$name/x/comparator.spice \
    bash benches/study/ladder_wiring.sh "$work/$name/out.txt" > "$work/$name/log" 2>&1 &&
    fail $name "exit 0 without the input array" || { [ -s "$work/$name/out.txt" ] && fail $name "a wiring file was written" || pass $name; }

# CASES: GENERATED DECKS
# The committed decks are the generator's output, level k holds k units (and k cascodes in the
# cascode styles) as instances of their own, and no instance multiplies.
name=decks_generated
mkdir -p "$work/$name"
if tclsh benches/ladder_gen.tcl -out "$work/$name" > "$work/$name/log" 2>&1; then
    ok=1
    for f in "$work/$name"/ladder_*.sp; do
        cmp -s "$f" "benches/$(basename "$f")" || { fail $name "benches/$(basename "$f") differs from the generator's output"; ok=0; }
    done
    [ "$(ls "$work/$name"/ladder_*.sp | wc -l)" = 9 ] || { fail $name "not nine decks"; ok=0; }
    [ $ok = 1 ] && pass $name
else
    fail $name "the generator failed: $(head -1 "$work/$name/log")"
fi
for st in basic cascode wilson; do
    name=deck_levels_$st
    d=benches/ladder_ramp_$st.sp
    ok=1
    for k in 1 2 3 4 5 6 7 8; do
        [ "$(grep -c "^XMu${k}_[0-9]* s\?[a-z]*$k p 0 0 sg13_hv_nmos w=3u l=10u" $d)" = $k ] || { fail $name "level $k has not $k units"; ok=0; }
        want=$([ $st = basic ] && echo 0 || echo $k)
        [ "$(grep -c "^XMc${k}_[0-9]* nsk$k " $d)" = $want ] || { fail $name "level $k has not $want cascodes"; ok=0; }
        [ "$(grep -c "^Xcmp$k vdd 0 vclamp vlim n$k d$k comparator\$" $d)" = 1 ] || { fail $name "level $k has no comparator"; ok=0; }
    done
    grep -v '^\*' $d | grep -E ' m=' | grep -vqE ' m=1( |$)' && { fail $name "an instance with m other than 1"; ok=0; }
    [ "$(grep -c '^Xcb vdd 0 vlim vclamp comparator_bias$' $d)" = 1 ] || { fail $name "not one comparator_bias"; ok=0; }
    [ $ok = 1 ] && pass $name
done

# The keep-alive stacks are in every committed deck: three 0.44/10 p devices in series from the
# input pin to vdd on pb, three 0.44/10 n devices in series from every node to ground on p, and
# the flag for the hand calculation. The Wilson's x carries 20 x 20 um.
for st in basic cascode wilson; do
    name=deck_keepalive_$st
    d=benches/ladder_ramp_$st.sp
    ok=1
    [ "$(grep -cE '^XMka[1-3] (inp|ka[12]) pb (ka[12]|vdd) vdd sg13_hv_pmos w=0.44u l=10u ng=1 m=1$' $d)" = 3 ] ||
        { fail $name "not three keep-alive p devices on pb"; ok=0; }
    grep -q '^XMka1 inp pb ka1 ' $d && grep -q '^XMka3 ka2 pb vdd ' $d || { fail $name "the p stack does not run from inp to vdd"; ok=0; }
    for k in 1 2 3 4 5 6 7 8; do
        [ "$(grep -cE "^XMkk${k}_[1-3] (n$k|kk${k}_[12]) p (kk${k}_[12]|0) 0 sg13_hv_nmos w=0.44u l=10u ng=1 m=1\$" $d)" = 3 ] &&
            grep -q "^XMkk${k}_1 n$k p " $d && grep -q "^XMkk${k}_3 kk${k}_2 p 0 " $d ||
            { fail $name "level $k has not its n keep-alive stack from n$k to ground"; ok=0; }
    done
    grep -qx '.csparam keep_alive = 1' $d || { fail $name "no keep_alive = 1 flag"; ok=0; }
    if [ $st = wilson ]; then
        grep -qx '.param cx_w=20u cx_l=20u' $d || { fail $name "x is not 20 x 20 um"; ok=0; }
    fi
    [ $ok = 1 ] && pass $name
done

# The earlier design stays reachable: no keep-alive device, the flag at 0, 19 um on x, and the
# sizes named in the header. A keep other than 0 or 1 writes no deck.
name=gen_keep_off
mkdir -p "$work/$name"
if tclsh benches/ladder_gen.tcl -out "$work/$name" -size keep=0 -size cx_w=19 -size cx_l=19 > "$work/$name/log" 2>&1; then
    ok=1
    for f in "$work/$name"/ladder_*.sp; do
        grep -qE '^XMk[ak]' "$f" && { fail $name "$(basename "$f") has a keep-alive device"; ok=0; }
        grep -qF '* with -size cx_w=19 -size cx_l=19 -size keep=0. Edit the generator' "$f" ||
            { fail $name "$(basename "$f") does not name its sizes"; ok=0; }
    done
    grep -qx '.csparam keep_alive = 0' "$work/$name/ladder_ramp_cascode.sp" || { fail $name "no keep_alive = 0 flag"; ok=0; }
    grep -qx '.param cx_w=19u cx_l=19u' "$work/$name/ladder_ramp_wilson.sp" || { fail $name "x is not 19 x 19 um"; ok=0; }
    grep -q '^XMpb ' "$work/$name/ladder_ramp_basic.sp" && { fail $name "basic keeps its p bias diode"; ok=0; }
    [ $ok = 1 ] && pass $name
else
    fail $name "the generator failed: $(head -1 "$work/$name/log")"
fi
name=gen_keep_garbled
mkdir -p "$work/$name"
if tclsh benches/ladder_gen.tcl -out "$work/$name" -size keep=2 > "$work/$name/log" 2>&1; then
    fail $name "the generator took keep=2"
elif ls "$work/$name"/ladder_*.sp >/dev/null 2>&1; then
    fail $name "a deck was written"
else
    pass $name
fi

# The hand calculation refuses a deck whose keep_alive flag is missing or garbled, before it
# reads any device.
for c in "hand_keep_missing|" "hand_keep_garbled|.csparam keep_alive = 2"; do
    IFS='|' read -r name flag <<<"$c"
    run $name "dc ramp benches/study/ladder_hand.ctl" ".csparam hand_level = 2
$flag"
    if [ "$(cat "$work/$name/rc")" != 0 ] && grep -q '^MISS hand: the deck.s keep_alive' "$work/$name/log" &&
       ! grep -q '^hand_' "$work/$name/log"; then
        pass $name
    else
        fail $name "exit $(cat "$work/$name/rc") without the keep_alive MISS: $(grep -m1 -E '^(MISS|hand_|Error)' "$work/$name/log")"
    fi
done

if [ "$fails" = 0 ]; then exit 0; else exit 1; fi
