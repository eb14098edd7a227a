lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require gastrostim

# units of 3 x 10 um: pair sigma 1.20 % (n) and 0.50 % (p) over 400 seeds at 1 uA
gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_n_cascode_core
gastrostim::ring -type ptap -around mirror_n_cascode_core -name mirror_n_cascode
gastrostim::mirror -style cascode -dev sg13_hv_pmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -name mirror_p_cascode_core
gastrostim::ring -type ntap -around mirror_p_cascode_core -name mirror_p_cascode
