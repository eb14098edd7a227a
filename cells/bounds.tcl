lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require gastrostim

# least routable unit, 0.44 x 0.64 um
gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 0.44 -l 0.64 -ratio {1 1 2 4} -dummies 1 -name bounds_n_least_core
gastrostim::ring -type ptap -around bounds_n_least_core -name bounds_n_least
gastrostim::mirror -style cascode -dev sg13_hv_pmos -w 0.44 -l 0.64 -ratio {1 1 2 4} -dummies 1 -name bounds_p_least_core
gastrostim::ring -type ntap -around bounds_p_least_core -name bounds_p_least

# the kit's greatest unit, 10 x 10 um: an array of these units is tied by its ring only when
# it stays two rows high
gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 10 -l 10 -ratio {1 1} -dummies 0 -name bounds_n_greatest_core
gastrostim::ring -type ptap -around bounds_n_greatest_core -name bounds_n_greatest
gastrostim::mirror -style cascode -dev sg13_hv_pmos -w 10 -l 10 -ratio {1 1} -dummies 0 -name bounds_p_greatest_core
gastrostim::ring -type ntap -around bounds_p_greatest_core -name bounds_p_greatest

# rings at their least space: a ptap ring's pSD keeps pSD.j1 from the n gates, while no rule
# holds an ntap ring off the pmos units inside their n-well's margin, so one grid step is its least
set least [gastrostim::ring::least gastrostim::ring ptap bounds_n_least_core [dict get $gastrostim::desc(bounds_n_least_core) box]]
gastrostim::ring -type ptap -around bounds_n_least_core -space [lindex $least 0] -name bounds_n_space
gastrostim::ring -type ntap -around bounds_p_least_core -space $gastrostim::um -name bounds_p_space

# longest cascode stacks whose units a ring at 0.43 um still ties
gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -bias 36 -name bounds_n_stack_core
gastrostim::ring -type ptap -around bounds_n_stack_core -space 0.43 -name bounds_n_stack
gastrostim::mirror -style cascode -dev sg13_hv_pmos -w 3 -l 10 -ratio {1 1 2 4} -dummies 1 -bias 28 -name bounds_p_stack_core
gastrostim::ring -type ntap -around bounds_p_stack_core -space 0.43 -name bounds_p_stack

# widest rows whose ring fits one square of Magic's GDS writer
gastrostim::array -units 77 -dev sg13_hv_nmos -w 3 -l 10 -name bounds_n_wide_core
gastrostim::ring -type ptap -around bounds_n_wide_core -name bounds_n_wide
gastrostim::comparator -bias -replicas 362 -name bounds_bias_wide_core
gastrostim::ring -type ptap -around bounds_bias_wide_core -name bounds_bias_wide
