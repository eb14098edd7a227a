lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require gastrostim

# N MIRRORS
gastrostim::mirror -style basic -dev sg13_hv_nmos -w 5 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_n_basic_core
gastrostim::ring -type ptap -around mirror_n_basic_core -name mirror_n_basic
gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_n_cascode_core
gastrostim::ring -type ptap -around mirror_n_cascode_core -name mirror_n_cascode
gastrostim::mirror -style wilson -dev sg13_hv_nmos -w 5 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_n_wilson_core
gastrostim::ring -type ptap -around mirror_n_wilson_core -name mirror_n_wilson

# P MIRRORS
gastrostim::mirror -style basic -dev sg13_hv_pmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_p_basic_core
gastrostim::ring -type ntap -around mirror_p_basic_core -name mirror_p_basic
gastrostim::mirror -style cascode -dev sg13_hv_pmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_p_cascode_core
gastrostim::ring -type ntap -around mirror_p_cascode_core -name mirror_p_cascode
gastrostim::mirror -style wilson -dev sg13_hv_pmos -w 3 -l 10 -wc 6 -lc 7 -ratio {1 1 2 4} -dummies 1 -name mirror_p_wilson_core
gastrostim::ring -type ntap -around mirror_p_wilson_core -name mirror_p_wilson
