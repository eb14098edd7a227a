# LADDER_WIRING_LIB names another copy of the library, e.g. a commit's, while lib/ is being edited
if {[info exists ::env(LADDER_WIRING_LIB)]} {
    lappend auto_path [file normalize $::env(LADDER_WIRING_LIB)]
} else {
    lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
}
package require gastrostim

set out [file normalize $::env(LADDER_WIRING_OUT)]
gastrostim::output $out

# LADDER UNITS
# the reference diode and levels 1 .. 8 in one array, as the converter draws them
gastrostim::mirror -style basic -dev sg13_hv_nmos -w 3 -l 10 -ratio {1 1 2 3 4 5 6 7 8} -dummies 1 \
    -name ladder_n_array_core
gastrostim::ring -type ptap -around ladder_n_array_core -name ladder_n_array

# INPUT GATE LINE
# The p diode and its eight copies, each 20/2 as four 5/2 units. A 10 um wide unit puts the
# middle row 24.6 um from the ring, past the kit's 20 um latch-up distance.
gastrostim::mirror -style basic -dev sg13_hv_pmos -w 5 -l 2 -ratio {4 4 4 4 4 4 4 4 4} -dummies 1 \
    -name ladder_p_input_core
gastrostim::ring -type ntap -around ladder_p_input_core -name ladder_p_input

# EXTRACTION
cd $out
foreach cell {ladder_n_array ladder_p_input} {
    load $cell
    select top cell
    puts "box $cell [box size]"
    extract all
    ext2spice cthresh 0
    ext2spice -o $cell.ext.spice
}
