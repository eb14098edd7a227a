namespace eval gastrostim::ring {
    variable diff 0.36      ;# tap diffusion width
    variable cont 0.16      ;# contact strip width, the kit's contact size
    variable m1 0.26        ;# Metal1 width over the contacts
}

proc gastrostim::ring {args} {
    set cmd gastrostim::ring
    set o [gastrostim::options $cmd {type "" around "" net "" space 1.5 name ""} $args {replace}]
    dict with o {}
    gastrostim::choice $cmd type $type {ptap ntap}
    if {$around eq ""} {gastrostim::fail $cmd "-around is needed"}
    gastrostim::number $cmd space $space 0
    if {$net eq ""} {set net [expr {$type eq "ptap" ? "vss" : "vdd"}]}
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {gastrostim::fail $cmd "-net must be a net name, not '$net'"}

    # the cell inside, drawn in this session or read from the output folder
    if {[info exists gastrostim::desc($around)]} {
        set inner $gastrostim::desc($around)
    } elseif {[file exists [file join [gastrostim::output] $around.mag]]} {
        set inner [gastrostim::ring::from_disk $around]
    } else {
        gastrostim::fail $cmd "no cell '$around' (not drawn in this session, not in [gastrostim::output])"
    }
    if {$name eq $around} {gastrostim::fail $cmd "-name must differ from -around"}
    set devices [gastrostim::ring::devices $cmd $around]
    gastrostim::ring::body $cmd $type $around $devices
    if {$type eq "ptap"} {
        gastrostim::ring::wells $cmd $around $devices
        gastrostim::ring::clearance $cmd $around $devices $space
    }
    gastrostim::ring::latchup $cmd $type $around $devices [dict get $inner box] $space
    set name [gastrostim::newname $cmd ring $name $replace]

    set anew [expr {$replace && [gastrostim::taken $name] ne ""}]
    set desc [gastrostim::ring::draw $name $type $around $inner $net $space]
    gastrostim::schematic::write $desc
    set gastrostim::desc($name) $desc
    gastrostim::write [list $name]
    if {$anew} {gastrostim::replaced $cmd $name}
    return $name
}

# box and ports of a cell in the output folder, from its port labels
proc gastrostim::ring::from_disk {cell} {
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

# DEVICES INSIDE
# every kit device under CELL as {dev x1 y1 x2 y2}, its diffusion in CELL's um, read from the
# saved cells of the output folder
proc gastrostim::ring::devices {cmd cell {transform {1 0 0 0 1 0}}} {
    set path [file join [gastrostim::output] $cell.mag]
    if {![file readable $path]} {gastrostim::fail $cmd "no saved cell $cell in [gastrostim::output]"}
    set mag [gastrostim::readmag $path]
    set out {}
    foreach use [dict get $mag placements] {
        lassign $use child t
        set inner [compose $transform $t]
        if {[gastrostim::device::kitcell $child]} {
            set cpath [file join [gastrostim::output] $child.mag]
            if {![file readable $cpath]} {gastrostim::fail $cmd "no saved cell $child in [gastrostim::output]"}
            set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
            foreach {layer r} [dict get [gastrostim::readmag $cpath] rects] {
                if {![string match *diff* $layer]} continue
                lassign [apply_to $inner [lindex $r 0] [lindex $r 1]] ax ay
                lassign [apply_to $inner [lindex $r 2] [lindex $r 3]] bx by
                set x1 [expr {min($x1, $ax, $bx)}]; set x2 [expr {max($x2, $ax, $bx)}]
                set y1 [expr {min($y1, $ay, $by)}]; set y2 [expr {max($y2, $ay, $by)}]
            }
            regexp {^(sg13_hv_[np]mos)_} $child -> dev
            lappend out [list $dev $x1 $y1 $x2 $y2]
        } else {
            lappend out {*}[devices $cmd $child $inner]
        }
    }
    return $out
}

# Magic's "transform a b c d e f": x' = a x + b y + c, y' = d x + e y + f
proc gastrostim::ring::apply_to {t x y} {
    lassign $t a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}

proc gastrostim::ring::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a*$p + $b*$s}] [expr {$a*$q + $b*$t}] [expr {$a*$r + $b*$u + $c}] \
                 [expr {$d*$p + $e*$s}] [expr {$d*$q + $e*$t}] [expr {$d*$r + $e*$u + $f}]]
}

# A ptap ring ties the substrate under nmos units, an ntap ring the n-well of pmos units. A
# cell that holds both takes a ptap ring, and ties its own wells (checked by wells).
proc gastrostim::ring::body {cmd type around devices} {
    set kinds [lsort -unique [lmap d $devices {lindex $d 0}]]
    if {![llength $kinds]} {gastrostim::fail $cmd "$around holds no kit device to tie"}
    if {$type eq "ntap" && "sg13_hv_nmos" in $kinds} {
        gastrostim::fail $cmd "-type ntap cannot tie the body of the sg13_hv_nmos units in $around; they need -type ptap"
    }
    if {$type eq "ptap" && $kinds eq "sg13_hv_pmos"} {
        gastrostim::fail $cmd "-type ptap cannot tie the body of the sg13_hv_pmos units in $around; they need -type ntap"
    }
}

# The ring is the only tie of its body, so every device on that body must lie within the
# kit's latch-up distance of it: any part of a pmos diffusion within LU.a of the ntap ring,
# some part of an nmos diffusion within LU.b of the ptap ring.
proc gastrostim::ring::latchup {cmd type around devices box space} {
    variable diff
    set dev [expr {$type eq "ntap" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set lim [gastrostim::device::limits $cmd $dev]
    lassign $box x1 y1 x2 y2
    set ix1 [expr {$x1 - $space}]; set iy1 [expr {$y1 - $space}]
    set ix2 [expr {$x2 + $space}]; set iy2 [expr {$y2 + $space}]
    set worst 0.0
    foreach d $devices {
        lassign $d kind a b c e
        if {$kind ne $dev} continue
        if {$type eq "ntap"} {
            set depth [expr {min([deepest $a $c $ix1 $ix2], [deepest $b $e $iy1 $iy2])}]
        } else {
            set depth [expr {min([nearest $a $c $ix1 $ix2], [nearest $b $e $iy1 $iy2])}]
        }
        set worst [expr {max($worst, $depth)}]
    }
    set limit [dict get $lim [expr {$type eq "ntap" ? "latchup_pmos" : "latchup_nmos"}]]
    if {$worst > $limit + 1e-9} {
        set rule [expr {$type eq "ntap" ? "LU.a" : "LU.b"}]
        gastrostim::fail $cmd "a device of $around lies [format %.2f $worst] um inside the ring, past the kit's $limit um to a tie ($rule)"
    }
}

# Under a ptap ring each pmos device's n-well must be tied inside the cell: one n-well rect
# holds its diffusion and an ntap contact, and every part of the diffusion lies within LU.a of
# such a contact. The distance taken is that of the diffusion's farthest corner to the
# contact, which is never less than the kit's, which measures from the tie's diffusion.
proc gastrostim::ring::wells {cmd around devices} {
    set pmos [lsearch -all -inline -index 0 -exact $devices sg13_hv_pmos]
    if {![llength $pmos]} return
    set limit [dict get [gastrostim::device::limits $cmd sg13_hv_pmos] latchup_pmos]
    set wells {}
    set ties {}
    foreach shape [shapes $cmd $around {nwell hvnsubdiffcont nsubdiffcont}] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "nwell"} {lappend wells [list $x1 $y1 $x2 $y2]} else {lappend ties [list $x1 $y1 $x2 $y2]}
    }
    set worst -1.0
    foreach d $pmos {
        lassign $d - a b c e
        set best 1e9
        foreach well $wells {
            if {![inside [list $a $b $c $e] $well]} continue
            foreach tie $ties {
                if {![inside $tie $well]} continue
                set far 0.0
                foreach {x y} [list $a $b $a $e $c $b $c $e] {
                    set far [expr {max($far, [reach $x $y $tie])}]
                }
                set best [expr {min($best, $far)}]
            }
        }
        if {$best >= 1e9} {
            gastrostim::fail $cmd "a sg13_hv_pmos device of $around at ([format %.2f $a], [format %.2f $b]) um has no ntap inside its n-well, and a ptap ring ties only the substrate"
        }
        set worst [expr {max($worst, $best)}]
    }
    if {$worst > $limit + 1e-9} {
        gastrostim::fail $cmd "a sg13_hv_pmos device of $around lies [format %.2f $worst] um from the ntap of its n-well, past the kit's $limit um to a tie (LU.a)"
    }
}

# The n-well of a mixed cell reaches the edge of its box, so a ptap ring must keep the kit's
# space from an n-well to a substrate tie.
proc gastrostim::ring::clearance {cmd around devices space} {
    if {[lsearch -index 0 -exact $devices sg13_hv_pmos] < 0} return
    set least [dict get [gastrostim::device::limits $cmd sg13_hv_pmos] well_ptap]
    if {$space < $least - 1e-9} {
        gastrostim::fail $cmd "-space $space is below $least um, the kit's space from the n-well of $around to a substrate tie (NW.f1)"
    }
}

proc gastrostim::ring::inside {r outer} {
    lassign $r x1 y1 x2 y2
    lassign $outer a b c d
    return [expr {$x1 >= $a - 1e-9 && $y1 >= $b - 1e-9 && $x2 <= $c + 1e-9 && $y2 <= $d + 1e-9}]
}

# distance from a point to a rect
proc gastrostim::ring::reach {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {max(0.0, $x1 - $x, $x - $x2)}]
    set dy [expr {max(0.0, $y1 - $y, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# every rect of LAYERS in CELL and the cells under it, as {layer x1 y1 x2 y2} in CELL's um
proc gastrostim::ring::shapes {cmd cell layers {transform {1 0 0 0 1 0}}} {
    set path [file join [gastrostim::output] $cell.mag]
    if {![file readable $path]} {gastrostim::fail $cmd "no saved cell $cell in [gastrostim::output]"}
    set mag [gastrostim::readmag $path]
    set out {}
    foreach {layer r} [dict get $mag rects] {
        if {$layer ni $layers} continue
        lassign [apply_to $transform [lindex $r 0] [lindex $r 1]] ax ay
        lassign [apply_to $transform [lindex $r 2] [lindex $r 3]] bx by
        lappend out [list $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    }
    foreach use [dict get $mag placements] {
        lassign $use child t
        lappend out {*}[shapes $cmd $child $layers [compose $transform $t]]
    }
    return $out
}

# farthest and nearest distance to the sides lo, hi over the span a..b
proc gastrostim::ring::deepest {a b lo hi} {
    set mid [expr {($lo + $hi) / 2.0}]
    set x [expr {min(max($mid, $a), $b)}]
    return [expr {min($x - $lo, $hi - $x)}]
}

proc gastrostim::ring::nearest {a b lo hi} {
    return [expr {min(min($a - $lo, $hi - $a), min($b - $lo, $hi - $b))}]
}

# DRAWING
proc gastrostim::ring::draw {name type around inner net space} {
    variable diff
    variable cont
    variable m1
    lassign [dict get $inner box] x1 y1 x2 y2

    # centre line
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

    # Each side runs past the others' centre lines by its own half width, which fills the
    # corners and keeps the diffusion's enclosure of the contacts there.
    foreach {w layer} [list $diff $dl $m1 metal1 $cont $cl] {
        set g [expr {$w / 2.0}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry1 - $g}] [expr {$rx2 + $g}] [expr {$ry1 + $g}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry2 - $g}] [expr {$rx2 + $g}] [expr {$ry2 + $g}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry1 - $g}] [expr {$rx1 + $g}] [expr {$ry2 + $g}]
        gastrostim::route::rect $layer [expr {$rx2 - $g}] [expr {$ry1 - $g}] [expr {$rx2 + $g}] [expr {$ry2 + $g}]
    }

    # ports in place; the ring's net strapped to its port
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
                # Metal3 to the right side, Via2, Metal2 down 0.5 um, Via1 onto the ring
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
    set well [expr {$type eq "ntap" ? 1.0 : 0}]
    set box [list [gastrostim::snap [expr {$rx1 - $h - $well}]] [gastrostim::snap [expr {$ry1 - $h - $well}]] \
                 [gastrostim::snap [expr {$rx2 + $h + $well}]] [gastrostim::snap [expr {$ry2 + $h + $well}]]]
    return [dict create name $name kind ring type $type around $around net $net \
                ring [list [gastrostim::snap $rx1] [gastrostim::snap $ry1] [gastrostim::snap $rx2] [gastrostim::snap $ry2]] \
                width $diff box $box ports $ports portxy $newxy \
                instances [list [list x1 $around $pins $pins]]]
}
