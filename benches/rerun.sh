#!/bin/bash
set -u -o pipefail

parts="cascode_bias mirror_window unit_pair_sigma case1 headroom input_gate wilson_step clamp_probe
ro_estimate window_styles comparator_hand wiring ramp window step cx cx_bcs hand nokeep from_half short"

usage() {
    echo "usage: bash benches/rerun.sh all | PART ..." >&2
    echo "  PART is one of: $(echo $parts)" >&2
    exit 2
}

[ $# -gt 0 ] || usage
want=()
for a in "$@"; do
    if [ "$a" = all ]; then
        want+=($parts)
    elif [[ " $(echo $parts) " == *" $a "* ]]; then
        want+=("$a")
    else
        echo "rerun: unknown part '$a'" >&2
        usage
    fi
done

# SETUP
cd "$(dirname "$0")/.." || exit 1
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
command -v ngspice >/dev/null || { echo "rerun: ngspice not found on PATH" >&2; exit 1; }
[ -f "$osdi" ] || { echo "rerun: $osdi is missing" >&2; exit 1; }
init=$(mktemp -d) || exit 1
trap 'rm -rf "$init"' EXIT
printf 'set num_threads=1\nosdi %s\n' "$osdi" > "$init/.spiceinit"
export SPICE_USERINIT_DIR=$init
failed=0

# sim LABEL DECK [ARG ...]
# Runs DECK and prints its figures, MISS and Error lines after LABEL. The arguments:
#   mos=SECTION, cap=SECTION  a model line of our own for that section of cornerMOShv.lib or
#                             cornerCAP.lib, in place of the deck's
#   LINE                      a .param, .csparam or .option line that overrides the deck's own
#                             value. ngspice keeps the last .param and .csparam but the first
#                             .option seed, so the .option lines go ahead of the deck and the
#                             others after it.
#   add=LINE                  a line put after the deck that sets something new
#   drop=CTL                  leaves out the deck's include of the control file CTL
#   status=N                  the exit status that the deck is known to end with (else 0)
# A deck without the line that an argument replaces, overrides or drops is not run, because the
# argument would then do nothing.
sim() {
    local label=$1 deck=$2 arg key pattern lib expect=0
    shift 2
    local patterns=() heads=() tails=()
    [ -f "$deck" ] || { echo "$label: $deck is missing"; failed=$((failed + 1)); return; }
    for arg in "$@"; do
        pattern=""
        case $arg in
            mos=* | cap=*)
                lib=cornerMOShv
                [ "${arg%%=*}" = cap ] && lib=cornerCAP
                pattern="^\.lib .*/$lib\.lib "
                heads+=(".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/$lib.lib ${arg%%=*}_${arg#*=}") ;;
            drop=*)
                pattern="^\.include .*/${arg#drop=}\$" ;;
            add=*)
                tails+=("${arg#add=}") ;;
            status=*)
                expect=${arg#status=} ;;
            .param\ * | .csparam\ * | .option\ *)
                if [[ $arg == .option* ]]; then heads+=("$arg"); else tails+=("$arg"); fi
                for key in $(echo "${arg#* }" | grep -oE '[a-z_0-9]+ *=' | tr -d ' ='); do
                    grep -qE "^\.(param|csparam|option) (.* )?$key *=" "$deck" ||
                        { echo "$label: $deck sets no $key"; failed=$((failed + 1)); return; }
                done ;;
            *)
                echo "$label: bad argument '$arg'"; failed=$((failed + 1)); return ;;
        esac
        [ -z "$pattern" ] && continue
        [ "$(grep -cE "$pattern" "$deck")" = 1 ] ||
            { echo "$label: $deck has not exactly one line for $arg"; failed=$((failed + 1)); return; }
        patterns+=(-e "$pattern")
    done
    {
        head -n 1 "$deck"
        [ ${#heads[@]} = 0 ] || printf '%s\n' "${heads[@]}"
        tail -n +2 "$deck" | grep -vE -e '^\.end$' "${patterns[@]}"
        [ ${#tails[@]} = 0 ] || printf '%s\n' "${tails[@]}"
        echo .end
    } | ngspice -b 2>&1 | grep -E '^[a-z0-9_]+ = |^MISS|^Error' | awk -v l="$label" '{print l, $0}'
    local status=("${PIPESTATUS[@]}")
    if [ "${status[1]}" != "$expect" ]; then
        echo "$label: ngspice exit ${status[1]}"; failed=$((failed + 1))
    elif [ "${status[2]}" != 0 ]; then
        echo "$label: no figure printed"; failed=$((failed + 1))
    fi
}

# STUDY DECKS
study=benches/study

cascode_bias() { for c in tt ss ff; do sim "$c" $study/cascode_bias.sp mos=$c; done; }
mirror_window() { for c in ss tt; do sim "$c" $study/mirror_window.sp mos=$c; done; }
unit_pair_sigma() { sim "seed 7, 3/10" $study/unit_pair_sigma.sp ".option seed=7" ".param w_unit=3u l_unit=10u"; }
headroom() { for c in ss tt ff; do sim "$c" $study/headroom_op.sp mos=$c; done; }
input_gate() { sim tt $study/input_gate_op.sp; }
clamp_probe() { sim tt $study/clamp_probe.sp; }
window_styles() { for c in ss tt; do sim "$c" $study/mirror_window_styles.sp mos=$c; done; }

# Its 3/10 ladder does not trip level 8, so the deck ends on a MISS with exit status 1.
case1() { sim tt $study/case1_level8_lag.sp status=1; }

wilson_step() {
    local c p
    for c in tt ss ff; do
        for p in 'cx=1e-18 online=0' 'cx=1e-18 online=1' 'cx=1p online=1'; do
            sim "$c $p:" $study/wilson_bias_step.sp mos=$c ".param $p"
        done
    done
}

ro_estimate() {
    signoff extract signoff/mirrors.toml mirror_n_basic mirror_n_cascode mirror_n_wilson mirror_p_basic \
        mirror_p_cascode mirror_p_wilson || { echo "ro_estimate: signoff extract failed"; failed=$((failed + 1)); return; }
    mkdir -p build/study
    bash $study/ro_estimate_cells.sh build/study/ro_cells.sp || { failed=$((failed + 1)); return; }
    ngspice -b $study/ro_estimate.sp | grep -E '^[a-z0-9_]+ = |^MISS' > build/study/ro_op.txt &&
        awk -f $study/ro_estimate.awk build/study/ro_op.txt || failed=$((failed + 1))
}

# nk held at each corner's trip_v from the comparator's sign-off
comparator_hand() {
    local p
    for p in "tt 3.3 1.6042" "ss 3.0 1.6624" "ss 3.3 1.6771" "ff 3.0 1.5281" "ff 3.3 1.5284"; do
        set -- $p
        sim "$1 $2" benches/comparator_hand.sp mos=$1 ".param vdd=$2 nk_trip=$3"
    done
}

# LADDER DECKS
# The wiring file and the nine decks are committed, so these two rewrite files of the project.
wiring() { bash $study/ladder_wiring.sh $study/ladder_wiring.txt || failed=$((failed + 1)); }
generate() { tclsh benches/ladder_gen.tcl "$@" || { failed=$((failed + 1)); return 1; }; }

# ramp_decks DIR TAG: the ramp decks of DIR at tt, ss and ff, 3.3 and 3.0 V
ramp_decks() {
    local dir=$1 tag=$2 s c v
    for s in wilson cascode basic; do for c in tt ss ff; do for v in 3.3 3.0; do
        sim "$tag$s $c $v" $dir/ladder_ramp_$s.sp mos=$c ".param vdd_v=$v"
    done; done; done
}

ramp() { generate && ramp_decks benches ""; }

window() {
    local s v
    for s in wilson cascode basic; do for v in 3.0 3.3; do
        sim "$s ss $v" benches/ladder_window_$s.sp mos=ss ".param vdd_v=$v"
    done; done
}

step() { local s; for s in wilson cascode basic; do sim "$s" benches/ladder_step_$s.sp; done; }

# the IREF step alone, x's capacitor from 1 to 22 um square
cx() {
    local w c v
    for w in 1 10 14 17 18 19 20 21 22; do for c in tt ss ff; do for v in 3.3 3.0; do
        sim "cx $w $c $v" benches/ladder_ramp_wilson.sp mos=$c ".param vdd_v=$v" ".param cx_w=${w}u cx_l=${w}u" \
            drop=ladder_dc.ctl drop=ladder_ramp.ctl
    done; done; done
}

cx_bcs() {
    local w c
    for w in 18 19 20 21; do for c in tt ss ff; do
        sim "cap_bcs cx $w $c" benches/ladder_ramp_wilson.sp mos=$c cap=bcs ".param cx_w=${w}u cx_l=${w}u" \
            drop=ladder_dc.ctl drop=ladder_ramp.ctl
    done; done
}

# the hand calculation's terms at levels 8 and 2, in place of the IREF step
hand() {
    local k
    for k in 8 2; do
        sim "hand $k" benches/ladder_ramp_wilson.sp drop=ladder_iref.ctl "add=.csparam hand_level = $k" \
            "add=.include benches/study/ladder_hand.ctl"
    done
}

# the design before the keep-alive stacks
nokeep() {
    generate -out build/study/nokeep -size keep=0 -size cx_w=19 -size cx_l=19 &&
        ramp_decks build/study/nokeep "nokeep "
}

from_half() {
    local s
    generate -out build/study/nokeep -size keep=0 -size cx_w=19 -size cx_l=19 || return
    for s in wilson cascode; do
        sim "from 0.5 $s" build/study/nokeep/ladder_ramp_$s.sp drop=ladder_iref.ctl ".csparam ramp_from_ua = 0.5"
    done
}

# basic with the input routes of the shortest p route
short() {
    local c v
    mkdir -p build/study/short
    awk '$1 == "route" && $2 == "p" {$4 = "44.6"; $5 = "8.93"} {print}' $study/ladder_wiring.txt > build/study/short/wiring.txt &&
        generate -out build/study/short -wiring build/study/short/wiring.txt || return
    for c in tt ss ff; do for v in 3.3 3.0; do
        sim "short basic $c $v" build/study/short/ladder_ramp_basic.sp mos=$c ".param vdd_v=$v" drop=ladder_iref.ctl
    done; done
}

for p in "${want[@]}"; do
    $p
done
if [ "$failed" = 0 ]; then exit 0; fi
echo "rerun: $failed runs failed"
exit 1
