# ring -- a closed tap ring around a cell.
#
#   gastrostim::ring -type ptap|ntap -around CELL ?-net NET? ?-space S? ?-name NAME?
# writes a new cell holding CELL and a closed ring of thick-oxide tap diffusion (hvpsd for ptap,
# hvnsd in an n-well for ntap) with contacts and Metal1 all round, S um (default 1.5) outside
# CELL's bounding box. The ring is the net NET (default vss for ptap, vdd for ntap); where CELL has
# a port of that name, a Metal3 strap joins it to the ring. The new cell carries CELL's ports at the
# same places (and NET as a last port if CELL has none of that name). Returns the cell name.
# CELL must be a cell drawn in this session or a .mag in the output folder.

namespace eval gastrostim::ringcell {
    variable diff 0.36      ;# tap diffusion width
    variable cont 0.16      ;# contact strip width (the kit's contact size)
    variable m1 0.26        ;# Metal1 width over the contacts
}

proc gastrostim::ring {args} {
    set cmd gastrostim::ring
    set o [gastrostim::options $cmd {type "" around "" net "" space 1.5 name ""} $args]
    dict with o {}
    gastrostim::choice $cmd type $type {ptap ntap}
    if {$around eq ""} {gastrostim::fail $cmd "-around is needed"}
    gastrostim::number $cmd space $space 0
    if {$net eq ""} {set net [expr {$type eq "ptap" ? "vss" : "vdd"}]}
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {gastrostim::fail $cmd "-net must be a net name, not '$net'"}
    # the cell inside: drawn in this session, or on disk in the output folder
    if {[info exists gastrostim::desc($around)]} {
        set inner $gastrostim::desc($around)
    } elseif {[file exists [file join [gastrostim::output] $around.mag]]} {
        set inner [gastrostim::ringcell::from_disk $around]
    } else {
        gastrostim::fail $cmd "no cell '$around' (not drawn in this session, not in [gastrostim::output])"
    }
    set name [gastrostim::newname $cmd ring $name]
    if {$name eq $around} {gastrostim::fail $cmd "-name must differ from -around"}
    set desc [gastrostim::ringcell::draw $name $type $around $inner $net $space]
    gastrostim::schematic::write $desc
    set gastrostim::desc($name) $desc
    gastrostim::write [list $name]
    return $name
}

# what the ring needs of a cell read from disk: its box, and its ports with their places, from the
# port labels of its .mag (a label line "rlabel LAYER x1 y1 x2 y2 ... NAME" followed by "port N ...")
proc gastrostim::ringcell::from_disk {cell} {
    set path [file join [gastrostim::output] $cell.mag]
    addpath [gastrostim::output]
    load $cell
    select top cell
    set b [box values]
    set found {}
    foreach lab [dict get [gastrostim::readmag $path] labels] {
        lassign $lab name layer x y index
        if {$index ne ""} {lappend found [list $index $name [gastrostim::snap $x] [gastrostim::snap $y] $layer]}
    }
    set ports {}
    set portxy {}
    foreach p [lsort -integer -index 0 $found] {
        lassign $p index name x y layer
        if {$name ni $ports} {
            lappend ports $name
            dict set portxy $name [list $x $y $layer]
        }
    }
    return [dict create box $b ports $ports portxy $portxy]
}

proc gastrostim::ringcell::draw {name type around inner net space} {
    variable diff
    variable cont
    variable m1
    lassign [dict get $inner box] x1 y1 x2 y2
    # ring centre line
    set h [expr {$diff / 2.0}]
    set rx1 [expr {$x1 - $space - $h}]
    set ry1 [expr {$y1 - $space - $h}]
    set rx2 [expr {$x2 + $space + $h}]
    set ry2 [expr {$y2 + $space + $h}]
    gastrostim::newcell $name
    box values 0 0 0 0
    getcell $around child 0 0
    identify core
    if {$type eq "ptap"} {
        set dl hvpsd; set cl hvpsc
    } else {
        set dl hvnsd; set cl hvnsc
        gastrostim::route::rect nwell [expr {$rx1 - $h - 1.0}] [expr {$ry1 - $h - 1.0}] [expr {$rx2 + $h + 1.0}] [expr {$ry2 + $h + 1.0}]
    }
    foreach {w layer} [list $diff $dl $m1 metal1 $cont $cl] {
        set g [expr {$w / 2.0}]
        # bottom, top, left, right; each side runs past the centre line of the others by its own
        # half width, so the corners are filled, the loop is closed, and the diffusion encloses
        # the contacts at the corners as along the sides
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry1 - $g}] [expr {$rx2 + $g}] [expr {$ry1 + $g}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry2 - $g}] [expr {$rx2 + $g}] [expr {$ry2 + $g}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry1 - $g}] [expr {$rx1 + $g}] [expr {$ry2 + $g}]
        gastrostim::route::rect $layer [expr {$rx2 - $g}] [expr {$ry1 - $g}] [expr {$rx2 + $g}] [expr {$ry2 + $g}]
    }
    # ports of the inner cell, at the same places; the ring's net joined to its port by a strap
    set ports [dict get $inner ports]
    set portxy [dict get $inner portxy]
    set index 1
    set newxy {}
    foreach p $ports {
        if {[dict exists $portxy $p]} {
            lassign [dict get $portxy $p] px py layer
            gastrostim::route::rect $layer [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
            gastrostim::route::portlabel $layer $p $px $py $index
            dict set newxy $p [list $px $py $layer]
            if {$p eq $net && $layer eq "metal3"} {
                # Metal3 to the right side of the ring, Via2 there, Metal2 down 0.5 um, Via1 onto the ring
                gastrostim::route::hwire metal3 $py $px [expr {$rx2 + 0.15}]
                gastrostim::route::via via2 $rx2 $py
                gastrostim::route::vwire metal2 $rx2 [expr {$py + 0.15}] [expr {$py - 0.65}]
                gastrostim::route::via via1 $rx2 [expr {$py - 0.5}]
            }
        }
        incr index
    }
    if {$net ni $ports} {
        lappend ports $net
        set py [expr {($ry1 + $ry2) / 2.0}]
        gastrostim::route::portlabel metal1 $net $rx1 $py $index
        dict set newxy $net [list [gastrostim::snap $rx1] [gastrostim::snap $py] metal1]
    }
    select clear
    set pins [dict get $inner ports]
    set box [list [gastrostim::snap [expr {$rx1 - $h - ($type eq "ntap" ? 1.0 : 0)}]] [gastrostim::snap [expr {$ry1 - $h - ($type eq "ntap" ? 1.0 : 0)}]] \
                 [gastrostim::snap [expr {$rx2 + $h + ($type eq "ntap" ? 1.0 : 0)}]] [gastrostim::snap [expr {$ry2 + $h + ($type eq "ntap" ? 1.0 : 0)}]]]
    return [dict create name $name kind ring type $type around $around net $net \
                ring [list [gastrostim::snap $rx1] [gastrostim::snap $ry1] [gastrostim::snap $rx2] [gastrostim::snap $ry2]] \
                width $diff box $box ports $ports portxy $newxy \
                instances [list [list x1 $around $pins $pins]]]
}
