# The library's mirror cells of the specification (signoff/mirrors.limits.toml), drawn with
# explicit names so that no name depends on call order. Run in Magic with the kit's rc file:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/mirrors.tcl
# Units W = 3 um, L = 10 um (30 um2 of gate): at 1 uA a pair of these gives sigma 1.17 % (nmos)
# and 0.54 % (pmos) over seeds 1..40 of mos_tt_mismatch, 1.20 % and 0.50 % over seeds 1..400
# (benches/study/unit_pair_sigma.sp, doc/cells/mirror_n_cascode.md): inside the cells' 1.5 % row;
# the nmos unit sits close to the converter's 1.25 % rule (architecture §4.1), and L is already the
# kit's longest (10 um), so the converter's units need their own look when adc8 is drawn.
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require gastrostim

gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_n_cascode_core
gastrostim::ring -type ptap -around mirror_n_cascode_core -name mirror_n_cascode
gastrostim::mirror -style cascode -dev sg13_hv_pmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_p_cascode_core
gastrostim::ring -type ntap -around mirror_p_cascode_core -name mirror_p_cascode
