namespace eval gastrostim {
    variable outdir ""
    variable count
    array set count {}
    variable desc              ;# cell name -> description, for cells drawn in this session
    array set desc {}
    variable um 0.005          ;# drawing grid in um (Magic's internal unit under the kit's rc)
    variable suffixes {.mag .sch .sym .spice .xschem.log}   ;# a cell's files in the views folder
    variable reserved {}       ;# names of the kit and of xschem's symbols, once read
    # Magic 8.3 crashes in getcell on a cell name of 126 characters or more, so a name that a
    # ring or another cell may place takes at most 125.
    variable placeable 125
}

# OUTPUT FOLDER

proc gastrostim::output {{dir ""}} {
    variable outdir
    if {$dir ne ""} {
        set outdir [folder [file normalize $dir]]
    } elseif {$outdir eq ""} {
        if {[info exists ::env(GASTROSTIM_VIEWS)] && $::env(GASTROSTIM_VIEWS) ne ""} {
            set outdir [folder [file normalize $::env(GASTROSTIM_VIEWS)]]
        } else {
            set outdir [folder [file normalize [file join [pwd] build views]]]
        }
    }
    return $outdir
}

# writable output folder
proc gastrostim::folder {dir} {
    set up $dir
    while {![file exists $up]} {set up [file dirname $up]}
    if {![file isdirectory $up]} {
        fail gastrostim::output "$up is a file, and the output must be a folder"
    }
    if {![file writable $up]} {
        fail gastrostim::output "$up is not writable"
    }
    return $dir
}

# OPTIONS AND VALUES

proc gastrostim::fail {cmd text} {
    return -code error -errorcode GASTROSTIM "$cmd: $text"
}

# option defaults and flags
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

# Values are read as plain decimals only, because Tcl reads 0x5 as 5, 010 as 8 and 1e1 as 10.
proc gastrostim::number {cmd option value min {integer 0}} {
    if {$integer} {
        if {![regexp {^-?(0|[1-9][0-9]*)$} $value] || $value < $min} {
            fail $cmd "-$option must be a plain decimal whole number of at least $min, not '$value'"
        }
    } elseif {![regexp {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)$} $value] || $value <= $min} {
        fail $cmd "-$option must be a plain decimal number above $min, not '$value'"
    }
    return $value
}

# NAMES

# where a name stands: session, folder or ""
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
        lassign [longest $cmd] most bound
        if {[string length $name] > $most} {
            fail $cmd "-name is [string length $name] characters long, above $most, $bound"
        }
        set owner [kitname $cmd $name]
        if {$owner ne ""} {
            fail $cmd "-name $name is a name of the kit ($owner), which a cell of ours must not take"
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

# longest name, as {length bound}
proc gastrostim::longest {cmd} {
    variable suffixes
    variable placeable
    set dir [output]
    while {![file exists $dir]} {set dir [file dirname $dir]}
    if {[catch {exec getconf NAME_MAX $dir} limit] || ![string is integer -strict $limit]} {
        fail $cmd "getconf gives no longest file name for $dir"
    }
    set suffix ""
    foreach s $suffixes {
        if {[string length $s] > [string length $suffix]} {set suffix $s}
    }
    set files [expr {$limit - [string length $suffix]}]
    if {$placeable <= $files} {
        return [list $placeable "the longest that Magic places (its getcell crashes on a longer one)"]
    }
    return [list $files "the longest that leaves room for $suffix in a file name of at most $limit bytes"]
}

# KIT NAMES
# A cell of ours under a name of the kit is taken for the kit's: xschem places the kit's symbol
# or xschem's own, which the kit's xschemrc puts on the symbol path, LVS reads it as the kit's
# device, and Magic writes it over a device cell that the generator made. The names are read
# from the kit once: its xschem symbols, the cells of its LEF and primitive GDS libraries, the
# devices of its Magic extraction, and its Magic generators, each of which names its cells
# TYPE_HASH.

# what of the kit a name is
proc gastrostim::kitname {cmd name} {
    variable reserved
    if {![dict size $reserved]} {set reserved [kitnames $cmd]}
    if {[dict exists $reserved names $name]} {return [dict get $reserved names $name]}
    foreach type [dict get $reserved generators] {
        if {$name eq $type || [regexp "^${type}_\[A-Z0-9\]+\$" $name]} {
            return "a cell of its Magic generator $type"
        }
    }
    return ""
}

proc gastrostim::kitnames {cmd} {
    set kit [device::kit]
    set names {}

    # xschem symbols, the kit's and xschem's own
    set xschem [lindex [auto_execok xschem] 0]
    if {$xschem eq ""} {fail $cmd "xschem is not on the PATH, so -name cannot be held to its symbols"}
    while {[file type $xschem] eq "link"} {
        set xschem [file join [file dirname $xschem] [file readlink $xschem]]
    }
    set devices [file join [file dirname [file dirname $xschem]] share xschem xschem_library devices]
    if {![file isdirectory $devices]} {fail $cmd "xschem's symbol library $devices is missing"}
    foreach {folder owner} [list [file join $kit libs.tech xschem] "xschem symbol" $devices "xschem's own symbol"] {
        set paths [lsort [under $folder .sym]]
        if {![llength $paths]} {fail $cmd "no xschem symbol in $folder"}
        foreach path $paths {
            set name [file rootname [file tail $path]]
            if {![dict exists $names $name]} {dict set names $name "$owner [string range $path [string length $folder/] end]"}
        }
    }

    # LEF macros and primitive cells
    set lefs [lsort [glob -nocomplain [file join $kit libs.ref * lef *.lef]]]
    if {![llength $lefs]} {fail $cmd "no LEF file in [file join $kit libs.ref]"}
    foreach path $lefs {
        set f [open $path]; set text [read $f]; close $f
        foreach {- macro} [regexp -all -line -inline {^MACRO\s+(\S+)} $text] {
            if {![dict exists $names $macro]} {dict set names $macro "cell $macro of [file tail $path]"}
        }
    }
    set gds [file join $kit libs.ref sg13g2_pr gds sg13g2_pr.gds]
    foreach cell [structures $cmd $gds] {
        if {![dict exists $names $cell]} {dict set names $cell "cell $cell of sg13g2_pr.gds"}
    }

    # Magic extraction devices, from the tech file and the files it includes
    set tech [tech filename]
    set files [list $tech]
    set f [open $tech]; set text [read $f]; close $f
    foreach {- part} [regexp -all -line -inline {^\s*include\s+(\S+)} $text] {
        lappend files [file join [file dirname $tech] $part.tech]
    }
    foreach path $files {
        if {![file readable $path]} {fail $cmd "the kit's Magic tech file $path is missing"}
        set f [open $path]; set text [read $f]; close $f
        foreach {- device} [regexp -all -line -inline {^\s*device\s+\S+\s+([A-Za-z][A-Za-z0-9_]*)\s} $text] {
            if {$device ne "None" && ![dict exists $names $device]} {
                dict set names $device "device $device of its Magic extraction"
            }
        }
    }

    # Magic generators
    set generators [lmap p [info procs ::sg13g2::*_defaults] {string range [namespace tail $p] 0 end-9}]
    if {![llength $generators]} {
        fail $cmd "the kit's Magic generators are not loaded (start Magic with the kit's rc file)"
    }
    return [dict create names $names generators $generators]
}

# files under a folder
proc gastrostim::under {dir suffix} {
    set out [glob -nocomplain -types f -directory $dir *$suffix]
    foreach sub [glob -nocomplain -types d -directory $dir *] {
        lappend out {*}[under $sub $suffix]
    }
    return $out
}

# cell names of a GDS file
proc gastrostim::structures {cmd path} {
    if {![file readable $path]} {fail $cmd "the kit's file $path is missing"}
    set f [open $path rb]; set data [read $f]; close $f
    set out {}
    set at 0
    set end [string length $data]
    while {$at + 4 <= $end} {
        binary scan $data @${at}SuSu size kind
        if {$size < 4} break
        # STRNAME
        if {$kind == 0x0606} {
            lappend out [string trimright [string range $data [expr {$at + 4}] [expr {$at + $size - 1}]] \0]
        }
        incr at $size
    }
    if {![llength $out]} {fail $cmd "the kit's file $path holds no cell"}
    return $out
}

# cells that place a cell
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

# holders of a cell drawn anew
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

# Every call writes last, so a call that stops writes nothing.
proc gastrostim::write {cells} {
    set dir [output]
    file mkdir $dir
    foreach cell $cells {
        magic::cellname filepath $cell $dir
        magic::writeall force $cell
    }
}

# empty edit cell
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

# saved .mag in um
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
