lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require gastrostim

# CONVERTER UNIT ARRAY
# Q1 and Q2 of the Wilson reference, then ladder levels 1 to 8, every gate on p
gastrostim::array -units 38 -groups {1 1 1 2 3 4 5 6 7 8} -rows 2 -gate p -drains {q p s1 s2 s3 s4 s5 s6 s7 s8} \
    -dev sg13_hv_nmos -w 3 -l 10 -dummies 1 -name adc8_units_core
gastrostim::ring -type ptap -around adc8_units_core -name adc8_units
