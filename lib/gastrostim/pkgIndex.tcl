# Package index of gastrostim, the Tcl layout library for current-mode blocks on IHP SG13G2.
# Load in Magic 8.3 (started with the kit's rc file):
#   lappend auto_path /path/to/gastrostim/lib ; package require gastrostim
package ifneeded gastrostim 0.1 [list apply {{dir} {
    foreach f {gastrostim.tcl device.tcl array.tcl route.tcl schematic.tcl mirror.tcl ring.tcl adc8.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
    package provide gastrostim 0.1
}} $dir]
