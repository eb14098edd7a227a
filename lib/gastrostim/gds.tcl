namespace eval gastrostim::gds {
    variable steps
    array set steps {}
}

# GDS WRITER'S SQUARE
# Magic's GDS writer joins a cell's layers to its subcells' in squares of 20 halos, the halo
# being twice the greatest grow or shrink of any layer of the style plus one internal unit.
# Where a square's edge cuts a ring, the grow-min of ThickGateOx widens the cut pieces and
# leaves slivers inside the ring (TGO.e, TGO.f), so a ringed cell must fit one square. The
# style read is the first of the tech file Magic loaded, which "gds write" uses.
proc gastrostim::gds::step {cmd {path ""}} {
    variable steps
    if {$path eq ""} {set path [tech filename]}
    if {[info exists steps($path)]} {return $steps($path)}
    set lines [style_lines $cmd $path]
    set unit [expr {round([cif scale out] * 1e6) / 1e6}]
    set halo [halo $cmd $path $lines]
    set radius [expr {int(2 * $halo / ($unit * 1000.0) + 1e-6) + 1}]
    set steps($path) [expr {20 * $radius * $unit}]
    return $steps($path)
}

# the lines of the first style of the cifoutput section, includes followed
proc gastrostim::gds::style_lines {cmd path} {
    set lines [tech_lines $cmd $path]
    set inside 0
    set style 0
    set out {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} [regsub {#.*} $line {}]]
        if {![llength $words]} continue
        set key [lindex $words 0]
        if {!$inside} {
            if {$key eq "cifoutput"} {set inside 1}
            continue
        }
        if {$key eq "end"} break
        if {$key eq "style"} {
            if {$style} break
            set style 1
            continue
        }
        if {$style} {lappend out $words}
    }
    if {!$style} {gastrostim::fail $cmd "the kit's tech file $path has no cifoutput style"}
    return $out
}

proc gastrostim::gds::tech_lines {cmd path} {
    if {![file readable $path]} {gastrostim::fail $cmd "the kit's tech file $path is missing"}
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*include\s+(\S+)} $line -> name]} {
            set inc [file join [file dirname $path] $name]
            if {![file readable $inc]} {append inc .tech}
            lappend out {*}[tech_lines $cmd $inc]
        } else {
            lappend out $line
        }
    }
    return $out
}

# Greatest grow or shrink of any layer, in nm, as Magic adds them up: grow, grow-min and
# grow-grid add to the grow, shrink to the shrink, bloat-or its largest distance; a layer
# built from other layers starts from their greatest. Operations after mask-hints, bbox and
# net do not count.
proc gastrostim::gds::halo {cmd path lines} {
    set nm ""
    set grow {}
    set shrink {}
    set layer ""
    set stopped 0
    foreach words $lines {
        set args [lrange $words 1 end]
        switch -- [lindex $words 0] {
            scalefactor {
                set units {"" 10 centimicrons 10 nanometers 1 angstroms 0.1}
                if {![dict exists $units [lindex $args 1]]} {
                    gastrostim::fail $cmd "the kit's tech file $path gives the GDS style a scalefactor in '[lindex $args 1]'"
                }
                set nm [dict get $units [lindex $args 1]]
            }
            stepsize {gastrostim::fail $cmd "the kit's tech file $path sets the GDS writer's stepsize, which this library does not read"}
            layer - templayer {
                set layer [lindex $args 0]
                dict set grow $layer 0
                dict set shrink $layer 0
                set stopped 0
                from $layer [lindex $args 1] grow shrink
            }
            grow - grow-min - grow-grid {
                if {$layer ne "" && !$stopped} {dict incr grow $layer [lindex $args 0]}
            }
            shrink {
                if {$layer ne "" && !$stopped} {dict incr shrink $layer [lindex $args 0]}
            }
            bloat-or {
                if {$layer ne "" && !$stopped} {
                    set most 0
                    set least 0
                    foreach {type distance} [lrange $args 1 end] {
                        if {$distance > $most} {set most $distance} elseif {-$distance > $least} {set least [expr {-$distance}]}
                    }
                    dict incr grow $layer $most
                    dict incr shrink $layer $least
                }
            }
            and - and-not - or - interact {
                if {$layer ne "" && !$stopped} {from $layer [lindex $args 0] grow shrink}
            }
            mask-hints - bbox - net {set stopped 1}
        }
    }
    if {$nm eq ""} {gastrostim::fail $cmd "the kit's tech file $path gives the GDS style no scalefactor"}
    set most 0
    foreach layer [dict keys $grow] {
        set most [expr {max($most, [dict get $grow $layer], [dict get $shrink $layer])}]
    }
    if {!$most} {gastrostim::fail $cmd "the kit's tech file $path grows no layer of its GDS style"}
    return [expr {$most * $nm}]
}

# LAYER takes the greatest grow and shrink of the earlier layers named in LIST
proc gastrostim::gds::from {layer list growvar shrinkvar} {
    upvar 1 $growvar grow $shrinkvar shrink
    foreach name [split $list ,] {
        if {$name eq $layer || ![dict exists $grow $name]} continue
        dict set grow $layer [expr {max([dict get $grow $layer], [dict get $grow $name])}]
        dict set shrink $layer [expr {max([dict get $shrink $layer], [dict get $shrink $name])}]
    }
}
