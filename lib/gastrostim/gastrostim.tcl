namespace eval gastrostim {
    variable outdir ""
    variable count
    array set count {}
    variable desc              ;# cell name -> description, for cells drawn in this session
    array set desc {}
    variable um 0.005          ;# drawing grid in um (Magic's internal unit under the kit's rc)
}

# OUTPUT FOLDER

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

# OPTIONS AND VALUES

proc gastrostim::fail {cmd text} {
    return -code error -errorcode GASTROSTIM "$cmd: $text"
}

# SPEC maps each option (without its dash) to its default; FLAGS are options that take no
# value and read 1 when given
proc gastrostim::options {cmd spec arglist {flags {}}} {
    set values $spec
    foreach flag $flags {dict set values $flag 0}
    set n [llength $arglist]
    for {set i 0} {$i < $n} {incr i} {
        set key [lindex $arglist $i]
        set option [string range $key 1 end]
        if {[string match -* $key] && $option in $flags} {
            dict set values $option 1
            continue
        }
        if {![string match -* $key] || ![dict exists $spec $option]} {
            set known [concat [dict keys $spec] $flags]
            fail $cmd "unknown option '$key' (options: [join [lmap k $known {string cat - $k}] { }])"
        }
        if {$i + 1 >= $n} {
            fail $cmd "option $key needs a value"
        }
        incr i
        dict set values $option [lindex $arglist $i]
    }
    return $values
}

proc gastrostim::choice {cmd option value choices} {
    if {$value ni $choices} {
        fail $cmd "-$option must be one of [join $choices {, }], not '$value'"
    }
    return $value
}

# a number above MIN, or with INTEGER a whole number of at least MIN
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

# NAMES

# where a cell of this name already stands: "session", "folder" or ""
proc gastrostim::taken {name} {
    variable desc
    if {[info exists desc($name)]} {return session}
    if {[file exists [file join [output] $name.mag]]} {return folder}
    return ""
}

proc gastrostim::newname {cmd kind name {replace 0}} {
    variable count
    if {$name ne ""} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail $cmd "-name must be letters, digits and _, starting with a letter, not '$name'"
        }
        set where [taken $name]
        if {$where ne "" && !$replace} {
            set place [expr {$where eq "session" ? "in this session" : "in [output]"}]
            fail $cmd "a cell '$name' is already drawn $place; give -replace to draw it anew"
        }
        return $name
    }
    if {![info exists count($kind)]} {set count($kind) 0}
    while {1} {
        set candidate $kind$count($kind)
        incr count($kind)
        if {[taken $candidate] eq ""} {return $candidate}
    }
}

# cells of the session and of the output folder that place NAME
proc gastrostim::holders {name} {
    variable desc
    set found {}
    foreach cell [::array names desc] {
        if {![dict exists $desc($cell) instances]} continue
        foreach inst [dict get $desc($cell) instances] {
            if {[lindex $inst 1] eq $name && $cell ni $found} {lappend found $cell}
        }
    }
    foreach path [glob -nocomplain -directory [output] *.mag] {
        set cell [file rootname [file tail $path]]
        if {$cell eq $name || $cell in $found} continue
        if {$name in [dict get [readmag $path] uses]} {lappend found $cell}
    }
    return [lsort $found]
}

# a cell drawn anew under its old name: say which cells hold it, and drop the kit device
# cells that no cell of the output folder places any more
proc gastrostim::replaced {cmd name} {
    set held [holders $name]
    if {[llength $held]} {
        puts "$cmd: $name drawn anew; [join $held {, }] [expr {[llength $held] > 1 ? "hold" : "holds"}] it and must be drawn again"
    }
    set used {}
    set kitcells {}
    foreach path [glob -nocomplain -directory [output] *.mag] {
        set cell [file rootname [file tail $path]]
        if {[gastrostim::device::kitcell $cell]} {lappend kitcells $cell}
        lappend used {*}[dict get [readmag $path] uses]
    }
    foreach cell $kitcells {
        if {$cell ni $used} {file delete [file join [output] $cell.mag]}
    }
}

# GRID AND FILES

proc gastrostim::snap {v} {
    variable um
    return [format %.3f [expr {round($v / $um) * $um}]]
}

# save CELLS into the output folder; every call writes last, so a call that stops writes nothing
proc gastrostim::write {cells} {
    set dir [output]
    file mkdir $dir
    foreach cell $cells {
        magic::cellname filepath $cell $dir
        magic::writeall force $cell
    }
}

# NAME as the edit cell, empty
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

# a saved .mag in um: rects {layer {x1 y1 x2 y2} ...}, labels {{name layer x y index} ...}
# with x y the label's centre and index its port number or "", uses {cell ...} and
# placements {{cell {a b c d e f}} ...}, the transform of each use.
# File units are 0.01 um (one lambda of the kit) times a/b of "magscale a b".
proc gastrostim::readmag {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set u 0.01
    set layer ""
    set rects {}
    set labels {}
    set uses {}
    set placements {}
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
        } elseif {[regexp {^use (\S+)} $line -> cell]} {
            if {$cell ni $uses} {lappend uses $cell}
            lappend placements [list $cell {}]
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d e f] && [llength $placements]} {
            lset placements end 1 [list $a $b [expr {$c*$u}] $d $e [expr {$f*$u}]]
        }
    }
    return [dict create rects $rects labels $labels uses $uses placements $placements]
}
