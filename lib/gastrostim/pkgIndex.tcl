package ifneeded gastrostim 0.1 [list apply {{dir} {
    foreach f {gastrostim.tcl device.tcl gds.tcl array.tcl route.tcl schematic.tcl mirror.tcl comparator.tcl ring.tcl adc8.tcl} {
        uplevel #0 [list source [file join $dir $f]]
    }
    package provide gastrostim 0.1
}} $dir]
