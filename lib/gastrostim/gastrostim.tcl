# gastrostim -- the package: options, output folder, cell naming, the registry of descriptions.
#
# Every drawing call (array, mirror, ring, adc8) first builds a plain Tcl dict, the cell's
# description (devices with their nets, the placement grid, the ports); the layout writer draws
# it in Magic and the schematic writer writes it as xschem .sch and .sym. Nothing is written to
# the output folder until the description is complete and drawn; a bad option, value or unknown
# cell stops the call with one line that names it and writes nothing.
#
# Output folder: `gastrostim::output DIR` sets it; by default $env(GASTROSTIM_VIEWS) or
# ./build/views. Names: -name NAME sets a cell's name; without it a counter per kind gives
# mirror0, array0, ring0 ... (for interactive use; the project's own cells always pass -name).

namespace eval gastrostim {
    variable outdir ""
    variable count
    array set count {}
    variable desc              ;# cell name -> description dict, for cells drawn in this session
    array set desc {}
    variable um 0.005          ;# the drawing grid (Magic internal unit with the kit's rc), in um
}

# gastrostim::output ?DIR? -- set or return the output folder.
proc gastrostim::output {{dir ""}} {
    variable outdir
    if {$dir ne ""} {
        set outdir [file normalize $dir]
    } elseif {$outdir eq ""} {
        if {[info exists ::env(GASTROSTIM_VIEWS)] && $::env(GASTROSTIM_VIEWS) ne ""} {
            set outdir [file normalize $::env(GASTROSTIM_VIEWS)]
        } else {
            set outdir [file normalize [file join [pwd] build views]]
        }
    }
    return $outdir
}

# gastrostim::fail CMD TEXT -- stop a call with one line naming the command and what is wrong.
proc gastrostim::fail {cmd text} {
    return -code error -errorcode GASTROSTIM "$cmd: $text"
}

# gastrostim::options CMD SPEC ARGS -- parse "-key value" pairs.
# SPEC is a dict: option name (without the dash) -> default value. Returns the dict of values.
# An unknown option, or an option without its value, stops the call.
proc gastrostim::options {cmd spec arglist} {
    set values $spec
    set n [llength $arglist]
    for {set i 0} {$i < $n} {incr i} {
        set key [lindex $arglist $i]
        if {![string match -* $key] || ![dict exists $spec [string range $key 1 end]]} {
            fail $cmd "unknown option '$key' (options: [join [lmap k [dict keys $spec] {string cat - $k}] { }])"
        }
        if {$i + 1 >= $n} {
            fail $cmd "option $key needs a value"
        }
        incr i
        dict set values [string range $key 1 end] [lindex $arglist $i]
    }
    return $values
}

# gastrostim::choice CMD OPTION VALUE CHOICES -- the value must be one of CHOICES.
proc gastrostim::choice {cmd option value choices} {
    if {$value ni $choices} {
        fail $cmd "-$option must be one of [join $choices {, }], not '$value'"
    }
    return $value
}

# gastrostim::number CMD OPTION VALUE MIN ?INTEGER? -- a number greater than MIN (a size in um).
proc gastrostim::number {cmd option value min {integer 0}} {
    if {$integer} {
        if {![string is integer -strict $value] || $value < $min} {
            fail $cmd "-$option must be a whole number of at least $min, not '$value'"
        }
    } elseif {![string is double -strict $value] || $value <= $min} {
        fail $cmd "-$option must be a number above $min, not '$value'"
    }
    return $value
}

# gastrostim::newname CMD KIND NAME -- the name given, or the next counter name of KIND.
proc gastrostim::newname {cmd kind name} {
    variable count
    if {$name ne ""} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail $cmd "-name must be letters, digits and _, starting with a letter, not '$name'"
        }
        return $name
    }
    if {![info exists count($kind)]} {set count($kind) 0}
    while {1} {
        set candidate $kind$count($kind)
        incr count($kind)
        if {![info exists gastrostim::desc($candidate)]} {return $candidate}
    }
}

# gastrostim::snap V -- a length in um on the drawing grid.
proc gastrostim::snap {v} {
    variable um
    return [format %.3f [expr {round($v / $um) * $um}]]
}

# gastrostim::write CELLS -- save the Magic cells and the description's schematic views into the
# output folder. Called last by every drawing call, so that a call that stops writes nothing.
proc gastrostim::write {cells} {
    set dir [output]
    file mkdir $dir
    foreach cell $cells {
        magic::cellname filepath $cell $dir
        magic::writeall force $cell
    }
}

# gastrostim::newcell NAME -- make NAME the edit cell, empty: a cell of this name drawn before in
# this session is emptied and drawn anew.
proc gastrostim::newcell {name} {
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        load $name
        box values -100000 -100000 100000 100000
        select area
        delete
        select clear
    } else {
        magic::cellname create $name
        load $name
    }
}

# gastrostim::readmag PATH -- what a saved .mag holds, in um: a dict of
#   rects   {layer {x1 y1 x2 y2} layer {...} ...}
#   labels  {{name layer x y index} ...}, x y the label's centre, index its port number or ""
# File units are 0.01 um (one lambda of the kit) times a/b of the line "magscale a b".
proc gastrostim::readmag {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set u 0.01
    set layer ""
    set rects {}
    set labels {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} {
            set u [expr {0.01 * $ma / $mb}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects $layer [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> ll x1 y1 x2 y2 name]} {
            lappend labels [list $name $ll [expr {($x1 + $x2) / 2.0 * $u}] [expr {($y1 + $y2) / 2.0 * $u}] ""]
        } elseif {[regexp {^port (\d+)} $line -> index] && [llength $labels]} {
            lset labels end 4 $index
        }
    }
    return [dict create rects $rects labels $labels]
}
