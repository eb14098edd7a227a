#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 2
root=$PWD
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
fails=0
pass() { echo "PASS study:$1"; }
fail() { echo "FAIL study:$1: $2"; fails=$((fails + 1)); }

work=$(mktemp -d "${TMPDIR:-/tmp}/ro-study-test.XXXXXX") || { echo "FAIL study:setup: no temp folder"; exit 1; }
trap 'rm -rf "$work"' EXIT
estimate=benches/study/ro_estimate.awk
cells=benches/study/ro_estimate_cells.sh
deck=benches/study/ro_estimate.sp
hand=tests/cases/ro_op_hand.txt
sim=tests/cases/ro_sim_hand.txt
standin=$root/tests/cases/ro_mirror_n_cascode.spice
for f in $estimate $cells $deck $hand $sim $standin; do
    [ -f "$f" ] || { echo "FAIL study:setup: $f is missing"; exit 1; }
done

# value FILE NAME: the number printed once as "NAME = number"
value() {
    local lines
    lines=$(grep -E "^$2 = " "$1")
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || return 1
    printf '%s\n' "$lines" | sed -e "s/^$2 = //"
}

# near GOT WANT: within 0.1 % of WANT
near() {
    awk -v g="$1" -v w="$2" 'BEGIN {
        if (g !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1
        d = g - w; if (d < 0) d = -d
        exit !(d <= 1e-3 * (w < 0 ? -w : w)) }'
}

# expect NAME FILE FIGURE WANT
expect() {
    local got
    got=$(value "$2" "$3") || { fail "$1" "$3 not printed once"; return; }
    near "$got" "$4" && pass "$1" || fail "$1" "$3 = $got, want $4 within 0.1 %"
}

# HAND FIGURES
# The estimates of tests/cases/ro_op_hand.txt, worked by hand.
# n cascode: r_ds4 = 1 / 8 nS = 125 Mohm, r_ds2 = 1 / 100 nS = 10 Mohm
#   gm ro ro  125e6 x 10e6 x 6.6e-6 = 8250 Mohm
#   with gmb  125e6 x (1 + 10e6 x (6.6 + 1.9 + 0.008)e-6) = 125e6 x 86.08 = 10760 Mohm
#             (8385 Mohm without the 1.9 uS of gmb, 16 500 or 5380 Mohm for a factor of 2)
#   Eq. 2.6   2 / (6.5e-6 x 10e6)^2 = 2 / 4225 = 0.0473373 %
#   Vds term  (1.65 - 0.85) / (10760e6 x 1e-6) = 0.00743494 %
# n Wilson: r_ds1 = 80 Mohm, r_ds4 = 83.333 Mohm
#   Eq. 3.9   83.333e6 x 8e-6 x 80e6 / 2 = 26 666.7 Mohm
#   loop      8e-6 x 80e6 x (8.2 + 2 + 0.01) / (8.2 + 0.01) = 640 x 1.243605 = 795.907
#   with gmb  83.333e6 x (1 + (8.2e-6 x 796.907 + 2e-6 + 0.012e-6) / (8e-6 + 0.0125e-6))
#             = 83.333e6 x 816.807 = 68 067.2 Mohm
# n basic: r_ds2 = 160 Mohm
#   Eq. 2.2   6.25 nS / 8 uS = 0.078125 %
#   Vds term  (1.65 - 0.77) x 6.25 nS / 1 uA = 0.55 %, with the mean gds 9.375 nS 0.825 %
# Against ro_sim_hand.txt: 10760 / 10000 - 1 = +7.6 %, 0.00743494 / 0.01 - 1 = -25.6506 %.
out=$work/hand.txt
if awk -v cells="n_basic n_cascode n_wilson" -v compare=1 -f $estimate $hand $sim > "$out" 2>&1; then
    expect cascode-rout-gmb "$out" n_cascode_rout_gmb_mohm 10760
    expect cascode-rout-gmroro "$out" n_cascode_rout_gmroro_mohm 8250
    expect cascode-eq26 "$out" n_cascode_err_eq26_pct 0.0473373
    expect cascode-vds "$out" n_cascode_err_vds_pct 0.00743494
    expect cascode-rout-vs-sim "$out" n_cascode_rout_gmb_vs_sim_pct 7.6
    expect cascode-vds-vs-sim "$out" n_cascode_err_vds_vs_sim_pct -25.6506
    expect wilson-eq39 "$out" n_wilson_rout_eq39_mohm 26666.7
    expect wilson-rout-gmb "$out" n_wilson_rout_gmb_mohm 68067.2
    expect basic-eq22 "$out" n_basic_err_eq22_pct 0.078125
    expect basic-vds "$out" n_basic_err_vds_pct 0.55
    expect basic-vds-mean "$out" n_basic_err_vds_mean_pct 0.825
else
    fail hand "the estimate failed on the hand figures: $(head -3 "$out")"
fi

# BAD OP LINES
# Each edit of the hand figures must fail with a MISS, and gmb = 0 (its limit) must pass.
# case: name, sed edit, compare (0/1), what the MISS names
while IFS='|' read -r name edit compare names; do
    sed -e "$edit" $hand > "$work/$name.txt"
    if cmp -s $hand "$work/$name.txt"; then fail "$name" "the edit '$edit' changed nothing"; continue; fi
    awk -v cells=n_cascode -v compare="$compare" -f $estimate "$work/$name.txt" $sim > "$work/$name.out" 2>&1
    status=$?
    if [ "$names" = pass ]; then
        [ $status = 0 ] && pass "$name" || fail "$name" "exit $status: $(grep -m1 MISS "$work/$name.out")"
    elif [ $status = 0 ]; then
        fail "$name" "exit 0 on a bad input"
    elif ! grep -q "^MISS $names" "$work/$name.out"; then
        fail "$name" "no MISS naming $names: $(head -2 "$work/$name.out")"
    else
        pass "$name"
    fi
done <<'EOT'
op-missing|/^n_cascode_q4_gmb_us /d|0|n_cascode_q4_gmb_us
op-garbled|s/^n_cascode_q4_gds_ns = 8$/n_cascode_q4_gds_ns = 8.0x/|0|n_cascode_q4_gds_ns
op-not-a-number|s/^n_cascode_q2_gm_us = 6.5$/n_cascode_q2_gm_us = nan/|0|n_cascode_q2_gm_us
op-two-values|s/^n_cascode_vin_v = 0.85$/n_cascode_vin_v = 0.85 0.86/|0|n_cascode_vin_v
op-twice|/^n_cascode_q4_gm_us /p|0|n_cascode_q4_gm_us
op-gds-zero|s/^n_cascode_q2_gds_ns = 100$/n_cascode_q2_gds_ns = 0/|0|n_cascode_q2_gds_ns
op-gmb-negative|s/^n_cascode_q4_gmb_us = 1.9$/n_cascode_q4_gmb_us = -0.001/|0|n_cascode_q4_gmb_us
op-gmb-zero|s/^n_cascode_q4_gmb_us = 1.9$/n_cascode_q4_gmb_us = 0/|0|pass
op-tangent-missing|/^n_cascode_rout_tangent_mohm /d|0|n_cascode_rout_tangent_mohm
deck-missed|$a MISS n_cascode_q3: not read|0|deck
deck-failed|$a result = fail|0|deck
EOT

# against the simulation: a missing, garbled, repeated or zero sim line fails
for c in missing garbled twice zero; do
    case $c in
        missing) sed -e '/^mirror_n_cascode /d' $sim ;;
        garbled) sed -e 's/rout_mohm=10000$/rout_mohm=1e4x/' $sim ;;
        twice) sed -e '/^mirror_n_cascode /p' $sim ;;
        zero) sed -e 's/^mirror_n_cascode tt: ratio_err_pct=0.01, unit_err_pct=0.01,/mirror_n_cascode tt: ratio_err_pct=0, unit_err_pct=0,/' $sim ;;
    esac > "$work/sim_$c.txt"
    if cmp -s $sim "$work/sim_$c.txt"; then fail "sim-$c" "the edit changed nothing"; continue; fi
    if awk -v cells=n_cascode -v compare=1 -f $estimate $hand "$work/sim_$c.txt" > "$work/sim_$c.out" 2>&1; then
        fail "sim-$c" "exit 0 on a bad sim line"
    else
        grep -q '^MISS n_cascode_sim' "$work/sim_$c.out" && pass "sim-$c" || fail "sim-$c" "$(head -1 "$work/sim_$c.out")"
    fi
done
awk -f $estimate /dev/null > "$work/empty.out" 2>&1 && fail empty "exit 0 on no input" || pass empty
awk -v cells=n_folded -f $estimate $hand > "$work/cell.out" 2>&1 && fail unknown-cell "exit 0" || pass unknown-cell

# DEVICES BY THEIR NETS
# On the stand-in, whose inner nets are not the cell's and whose channel ends come in both orders.
if bash $cells "$work/cells.sp" mirror_n_cascode=$standin > "$work/cells.out" 2>&1 \
   && [ "$(grep -E '^\* n_cascode q[1-4] is ' "$work/cells.sp" | tr '\n' ' ')" = \
        "* n_cascode q1 is x0 * n_cascode q2 is x2 * n_cascode q3 is x1 * n_cascode q4 is x3 " ]; then
    pass roles
else
    fail roles "$(cat "$work/cells.out"; grep -E '^\* n_cascode q' "$work/cells.sp" 2>/dev/null)"
fi

# Each bad netlist or call must fail and leave no file.
# case: name, sed edit of the stand-in (empty for none), arguments with NETLIST for the edited copy
while IFS='|' read -r name edit args; do
    sed -e "${edit:-s/^//}" "$standin" > "$work/$name.spice"
    if [ -n "$edit" ] && cmp -s "$standin" "$work/$name.spice"; then fail "$name" "the edit '$edit' changed nothing"; continue; fi
    touch "$work/$name.sp"
    if bash $cells "$work/$name.sp" ${args//NETLIST/$work/$name.spice} > "$work/$name.out" 2>&1; then
        fail "$name" "exit 0"
    elif [ -e "$work/$name.sp" ]; then
        fail "$name" "failed but left $work/$name.sp"
    else
        pass "$name"
    fi
done <<'EOT'
no-cascode|/^X3 /d|mirror_n_cascode=NETLIST
two-cascodes|/^X3 /{p;s/^X3 /X13 /}|mirror_n_cascode=NETLIST
two-units|/^X2 /{p;s/^X2 /X13 /}|mirror_n_cascode=NETLIST
body-not-rail|s/^X2 nb iin vss vss /X2 nb iin vss out3 /|mirror_n_cascode=NETLIST
no-subckt|s/^\.subckt mirror_n_cascode /.subckt mirror_n_other /|mirror_n_cascode=NETLIST
ports-order|s/^\.subckt mirror_n_cascode vss iin ibias /.subckt mirror_n_cascode vss ibias iin /|mirror_n_cascode=NETLIST
netlist-missing||mirror_n_cascode=NETLIST.none
not-a-pair||NETLIST
cell-unknown||mirror_n_folded=NETLIST
cell-twice||mirror_n_cascode=NETLIST mirror_n_cascode=NETLIST
EOT

# DECK ON THE STAND-IN
# tt, 37 C, iin = ibias = 1 uA, out1 at 1.65 V. The deck printed (PSP 103, the kit in /opt/pdk):
#   q4  gm 6.63895 uS, gmb 1.87626 uS, gds 7.32588 nS     q2  gds 112.116 nS
# r_ds4 = 136.502 Mohm, r_ds2 = 8.91933 Mohm, so with gmb
#   136.502e6 x (1 + 8.91933e6 x (6.63895 + 1.87626 + 0.00732588)e-6) = 136.502e6 x 77.0153 = 10 512.8 Mohm
# (8228 Mohm without gmb), and the gm ro ro form 136.502e6 x 8.91933e6 x 6.63895e-6 = 8083.0 Mohm.
# The deck's own slope of out1 must lie within 1 % of the form with gmb.
mkdir -p "$work/run/build/study" "$work/init"
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" > "$work/init/.spiceinit"
spice() { (cd "$work/run" && SPICE_USERINIT_DIR=$work/init timeout 120 ngspice -b "$root/$deck" 2>/dev/null); }
if ! command -v ngspice >/dev/null; then
    fail deck "ngspice is not installed"
elif ! bash $cells "$work/run/build/study/ro_cells.sp" mirror_n_cascode=$standin > /dev/null 2>&1; then
    fail deck "ro_estimate_cells.sh failed on the stand-in"
else
    spice > "$work/deck.out"; status=$?
    op=$work/deck.out
    if [ $status != 0 ]; then
        fail deck "ngspice exit $status: $(grep -m2 -E '^MISS|rror' "$op")"
    else
        pass deck
        expect deck-q4-gm "$op" n_cascode_q4_gm_us 6.63895
        expect deck-q4-gmb "$op" n_cascode_q4_gmb_us 1.87626
        expect deck-q4-gds "$op" n_cascode_q4_gds_ns 7.32588
        expect deck-q2-gds "$op" n_cascode_q2_gds_ns 112.116
        if awk -v cells=n_cascode -f $estimate "$op" > "$work/deck.est" 2>&1; then
            expect deck-rout-gmb "$work/deck.est" n_cascode_rout_gmb_mohm 10512.8
            expect deck-rout-gmroro "$work/deck.est" n_cascode_rout_gmroro_mohm 8083.0
            got=$(value "$work/deck.est" n_cascode_rout_gmb_vs_tangent_pct)
            awk -v g="${got:-x}" 'BEGIN { exit !(g ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && g > -1 && g < 1) }' \
                && pass deck-tangent || fail deck-tangent "with gmb against the slope: '$got' %, want within 1 %"
        else
            fail deck-estimate "$(head -3 "$work/deck.est")"
        fi
    fi

    # a device that is not there, and no cells file at all
    sed -i -e 's/n\.xn_cascode\.x3\.nsg13_hv_nmos/n.xn_cascode.x99.nsg13_hv_nmos/' "$work/run/build/study/ro_cells.sp"
    if ! grep -q 'n\.xn_cascode\.x99\.' "$work/run/build/study/ro_cells.sp"; then
        fail deck-no-device "the edit changed nothing"
    elif spice > "$work/deck_bad.out"; then
        fail deck-no-device "exit 0"
    else
        grep -q '^MISS n_cascode_q4' "$work/deck_bad.out" && pass deck-no-device || fail deck-no-device "no MISS of q4"
    fi
    rm -f "$work/run/build/study/ro_cells.sp"
    spice > /dev/null && fail deck-no-cells "exit 0" || pass deck-no-cells
fi

[ $fails = 0 ]
