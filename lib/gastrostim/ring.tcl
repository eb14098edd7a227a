namespace eval gastrostim::ring {
    variable diff 0.36      ;# tap diffusion width
    variable cont 0.16      ;# contact strip width, the kit's contact size
    variable m1 0.26        ;# Metal1 width over the contacts
    variable space 1.5      ;# default space from the cell inside
    variable well 1.0       ;# n-well past an ntap ring
    variable drop 0.5       ;# strap's Metal2 from its Via2 down to its Via1
    variable deck {}        ;# the kit's rule values, once read

    # The kit's rules that hold a ring off the cell inside: for each tap, the rule, the edge of
    # the ring that it spaces (tap diffusion, implant, contact, Metal1 or the Metal2 strap) and
    # the layers of the cell that it spaces that edge from.
    variable spacing {
        both {
            Act_b  diffusion {*diff*}
            Gat_d  diffusion {poly polycont *nmos *pmos}
            Cnt_e  diffusion {polycont}
            Cnt_f  contact   {poly polycont *nmos *pmos}
            Cnt_b  contact   {*diffc *diffcont polycont}
            M1_b   metal1    {metal1 via1 *diffc *diffcont polycont}
            Mn_b   strap     {metal2 via1 via2}
        }
        ptap {
            NW_f1  diffusion {nwell}
            pSD_j  implant   {nmos hvnmos}
            pSD_j1 implant   {nmos hvnmos}
            pSD_d  implant   {*ndiff*}
        }
        ntap {
            pSD_i  implant   {pmos hvpmos}
            pSD_i1 implant   {pmos hvpmos}
            pSD_c  implant   {*pdiff*}
        }
    }
}

# THE RING CALL

proc gastrostim::ring::defaults {} {
    variable space
    return [list type "" around "" net "" space $space name ""]
}

proc gastrostim::ring::check {cmd varname} {
    upvar 1 $varname o
    dict with o {}
    gastrostim::choice $cmd type $type {ptap ntap}
    if {$around eq ""} {gastrostim::fail $cmd "-around is needed"}
    gastrostim::number $cmd space $space 0
    if {$net ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        gastrostim::fail $cmd "-net must be a net name, not '$net'"
    }

    # cell inside
    if {[info exists gastrostim::desc($around)]} {
        set inner $gastrostim::desc($around)
    } elseif {[file exists [file join [gastrostim::output] $around.mag]]} {
        set inner [from_disk $around]
    } else {
        gastrostim::fail $cmd "no cell '$around' (not drawn in this session, not in [gastrostim::output])"
    }
    if {$name eq $around} {gastrostim::fail $cmd "-name must differ from -around"}
    dict set o inner $inner

    # body, ties and space
    set devices [devices $cmd $around]
    body $cmd $type $around $devices
    if {$type eq "ptap"} {wells $cmd $around $devices}
    clearance $cmd $type $around [dict get $inner box] $space
    latchup $cmd $type $around $devices [dict get $inner box] $space
    fits $cmd $type $around [dict get $inner box] $space
    dict set o net [tie $cmd $type $around $inner $net]
    dict set o name [gastrostim::newname $cmd ring $name $replace]
}

proc gastrostim::ring {args} {
    set cmd gastrostim::ring
    set o [gastrostim::options $cmd [ring::defaults] $args {replace}]
    ring::check $cmd o
    return [ring::draw $cmd $o]
}

# cell read from disk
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
# kit devices and their diffusion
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

# LATCH-UP
# The ring is the only tie of its body, so every part of each device on that body must lie
# within the kit's latch-up distance of it: a pmos diffusion within LU.a of the ntap ring, an
# nmos diffusion within LU.b of the ptap ring.
proc gastrostim::ring::latchup {cmd type around devices box space} {
    set dev [expr {$type eq "ntap" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set lim [gastrostim::device::limits $cmd $dev]
    lassign $box x1 y1 x2 y2
    set ix1 [expr {$x1 - $space}]; set iy1 [expr {$y1 - $space}]
    set ix2 [expr {$x2 + $space}]; set iy2 [expr {$y2 + $space}]
    set worst 0.0
    foreach d $devices {
        lassign $d kind a b c e
        if {$kind ne $dev} continue
        set depth [expr {min([deepest $a $c $ix1 $ix2], [deepest $b $e $iy1 $iy2])}]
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

proc gastrostim::ring::inside {r outer} {
    lassign $r x1 y1 x2 y2
    lassign $outer a b c d
    return [expr {$x1 >= $a - 1e-9 && $y1 >= $b - 1e-9 && $x2 <= $c + 1e-9 && $y2 <= $d + 1e-9}]
}

# point to rect
proc gastrostim::ring::reach {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {max(0.0, $x1 - $x, $x - $x2)}]
    set dy [expr {max(0.0, $y1 - $y, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# rects of matching layers
proc gastrostim::ring::shapes {cmd cell patterns {transform {1 0 0 0 1 0}}} {
    set path [file join [gastrostim::output] $cell.mag]
    if {![file readable $path]} {gastrostim::fail $cmd "no saved cell $cell in [gastrostim::output]"}
    set mag [gastrostim::readmag $path]
    set out {}
    foreach {layer r} [dict get $mag rects] {
        if {![matches $layer $patterns]} continue
        lassign [apply_to $transform [lindex $r 0] [lindex $r 1]] ax ay
        lassign [apply_to $transform [lindex $r 2] [lindex $r 3]] bx by
        lappend out [list $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    }
    foreach use [dict get $mag placements] {
        lassign $use child t
        lappend out {*}[shapes $cmd $child $patterns [compose $transform $t]]
    }
    return $out
}

proc gastrostim::ring::matches {layer patterns} {
    foreach p $patterns {
        if {[string match $p $layer]} {return 1}
    }
    return 0
}

# depth of a span in a ring
proc gastrostim::ring::deepest {a b lo hi} {
    set mid [expr {($lo + $hi) / 2.0}]
    set x [expr {min(max($mid, $a), $b)}]
    return [expr {min($x - $lo, $hi - $x)}]
}

# LEAST SPACE

proc gastrostim::ring::rule {cmd key} {
    variable deck
    if {![dict size $deck]} {
        set path [file join [gastrostim::device::kit] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
        set deck [dict get [gastrostim::device::readjson $cmd $path] drc_rules]
    }
    if {![dict exists $deck $key]} {gastrostim::fail $cmd "the kit's rule deck states no $key"}
    return [dict get $deck $key]
}

# ring edges out from the tap's inner edge
proc gastrostim::ring::outsets {cmd type} {
    variable diff
    variable cont
    variable m1
    set implant [rule $cmd [expr {$type eq "ptap" ? "pSD_c1" : "pSD_d1"}]]
    return [dict create diffusion 0.0 implant [expr {-$implant}] contact [expr {($diff - $cont) / 2.0}] \
                metal1 [expr {($diff - $m1) / 2.0}] strap [expr {($diff - $gastrostim::route::wire) / 2.0}]]
}

# The greatest least space of any cell whose shapes reach its box: a cell that a ring at this
# space cannot tie is refused before it is drawn. NW.f1 counts only with WELL.
proc gastrostim::ring::most {cmd type well} {
    variable spacing
    set outset [outsets $cmd $type]
    set need 0.0
    foreach {key edge layers} [concat [dict get $spacing both] [dict get $spacing $type]] {
        if {$key eq "NW_f1" && !$well} continue
        set need [expr {max($need, [rule $cmd $key] - [dict get $outset $edge])}]
    }
    return $need
}

# The space at which every rule of the tap holds: the rule's value, less how far its edge of
# the ring lies out from the tap's inner edge, less how deep the nearest shape of its layers
# lies inside the box. Magic writes a ptap's pSD past its diffusion by exactly pSD.c1, and
# cuts the pSD of the cell back to pSD.d1 from an ntap's diffusion, so the implant's edge
# lies that much nearer the cell.
proc gastrostim::ring::least {cmd type around box} {
    variable spacing
    set outset [outsets $cmd $type]
    set rules [concat [dict get $spacing both] [dict get $spacing $type]]

    # least depth of each layer
    set patterns {}
    foreach {key edge layers} $rules {lappend patterns {*}$layers}
    lassign $box x1 y1 x2 y2
    set depth {}
    foreach shape [shapes $cmd $around [lsort -unique $patterns]] {
        lassign $shape layer a b c d
        set in [expr {min($a - $x1, $b - $y1, $x2 - $c, $y2 - $d)}]
        if {![dict exists $depth $layer] || $in < [dict get $depth $layer]} {dict set depth $layer $in}
    }

    # greatest need over the rules
    set best {0.0 "" 0}
    foreach {key edge layers} $rules {
        set value [rule $cmd $key]
        dict for {layer in} $depth {
            if {![matches $layer $layers]} continue
            set need [expr {$value - [dict get $outset $edge] - $in}]
            if {$need > [lindex $best 0]} {set best [list $need $key $value]}
        }
    }
    set um $gastrostim::um
    lset best 0 [expr {double([gastrostim::snap [expr {ceil([lindex $best 0] / $um - 1e-6) * $um}]])}]
    return $best
}

proc gastrostim::ring::clearance {cmd type around box space} {
    lassign [least $cmd $type $around $box] need key value
    if {$key ne "" && $space < $need - 1e-9} {
        set rule [regsub {_} $key .]
        gastrostim::fail $cmd "-space $space is below $need um, the least that keeps the kit's $rule of $value um between the ring and $around"
    }
}

# BODY NET
# The ring joins the body of the devices that it ties, through the strap to the cell's port of
# that net, so the body must be one net, a Metal3 port of the cell, and -net if given.
proc gastrostim::ring::tie {cmd type around inner net} {
    set dev [expr {$type eq "ptap" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set nets {}
    foreach pair [bodies $cmd $around] {
        lassign $pair kind body
        if {$kind eq $dev && $body ni $nets} {lappend nets $body}
    }
    if {![llength $nets]} {gastrostim::fail $cmd "the schematic of $around holds no $dev device"}
    if {[llength $nets] > 1} {
        gastrostim::fail $cmd "the $dev devices of $around have their bodies on [join [lmap n $nets {expr {$n eq "" ? "a net inside" : $n}}] {, }], and a ring ties one net"
    }
    set body [lindex $nets 0]
    if {$body eq "" || $body ni [dict get $inner ports]} {
        gastrostim::fail $cmd "the body net of the $dev devices of $around is not a port of $around, so a ring cannot join it"
    }
    set portxy [dict get $inner portxy]
    set layer [expr {[dict exists $portxy $body] ? [lindex [dict get $portxy $body] 2] : "no layer"}]
    if {$layer ne "metal3"} {
        gastrostim::fail $cmd "the port $body of $around lies on $layer, and the ring's strap lands on metal3 only"
    }
    if {$net ne "" && $net ne $body} {
        gastrostim::fail $cmd "-net $net is not $body, the body net of the $dev devices of $around, which the $type ring ties"
    }
    return $body
}

# A body on a net inside a cell below that is none of its ports reads "".
proc gastrostim::ring::bodies {cmd cell} {
    set out {}
    set instances {}
    if {[info exists gastrostim::desc($cell)]} {
        set desc $gastrostim::desc($cell)
        if {[dict exists $desc rows]} {
            foreach row [dict get $desc rows] {
                foreach slot [dict get $row slots] {
                    if {[dict get $slot role] eq ""} continue
                    lappend out [list [gastrostim::array::rowdev $desc $row] [gastrostim::array::rowbody $desc $row]]
                }
            }
        }
        if {[dict exists $desc instances]} {set instances [dict get $desc instances]}
    } else {
        lassign [sheet $cmd $cell] out instances
    }
    foreach inst $instances {
        lassign $inst - child pins nets
        foreach pair [bodies $cmd $child] {
            lassign $pair dev body
            set i [lsearch -exact $pins $body]
            lappend out [list $dev [expr {$i < 0 ? "" : [lindex $nets $i]}]]
        }
    }
    return [lsort -unique $out]
}

# The devices {dev body} and instances {name cell pins nets} of a schematic that the library
# wrote: a kit device is followed by the labels of its D, G, S and B, and an instance by one
# label for each pin of its symbol, in the symbol's order.
proc gastrostim::ring::sheet {cmd cell} {
    set dir [gastrostim::output]
    set path [file join $dir $cell.sch]
    if {![file readable $path]} {
        gastrostim::fail $cmd "no schematic $cell.sch in $dir to read the body nets of $cell from"
    }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set parts {}
    foreach line $lines {
        if {![regexp {^C \{([^\}]+)\.sym\}} $line -> symbol]} continue
        if {$symbol eq "lab_pin"} {
            if {![llength $parts] || ![regexp {lab=([^\s\}]+)} $line -> net]} {
                gastrostim::fail $cmd "$path holds a label that belongs to no device or instance"
            }
            lset parts end 1 [concat [lindex $parts end 1] [list $net]]
        } elseif {$symbol ne "iopin"} {
            lappend parts [list $symbol {}]
        }
    }
    set devices {}
    set instances {}
    set i 0
    foreach part $parts {
        lassign $part symbol nets
        if {[regexp {^sg13g2_pr/(sg13_hv_[np]mos)$} $symbol -> dev]} {
            if {[llength $nets] != 4} {
                gastrostim::fail $cmd "$path holds a $dev with [llength $nets] labels, not one on each of D, G, S and B"
            }
            lappend devices [list $dev [lindex $nets 3]]
            continue
        }
        set pins [pins $cmd $symbol]
        if {[llength $pins] != [llength $nets]} {
            gastrostim::fail $cmd "$path places $symbol with [llength $nets] labels, not one on each of its [llength $pins] pins"
        }
        lappend instances [list x[incr i] $symbol $pins $nets]
    }
    return [list $devices $instances]
}

# pins of a saved symbol
proc gastrostim::ring::pins {cmd cell} {
    set dir [gastrostim::output]
    set path [file join $dir $cell.sym]
    if {![file readable $path]} {gastrostim::fail $cmd "no symbol $cell.sym in $dir"}
    set f [open $path]; set text [read $f]; close $f
    return [lmap {- pin} [regexp -all -line -inline {^B 5 .*\{name=(\S+) dir=} $text] {set pin}]
}

# SIZE

# reach past the inner box
proc gastrostim::ring::margin {type space} {
    variable diff
    variable well
    return [expr {$space + $diff + ($type eq "ntap" ? $well : 0)}]
}

# The ring's cell must fit one square of Magic's GDS writer (gastrostim::gds::step).
proc gastrostim::ring::fits {cmd type around box space} {
    lassign $box x1 y1 x2 y2
    set step [gastrostim::gds::step $cmd]
    set grow [expr {2 * [margin $type $space]}]
    foreach {side size} [list wide [expr {$x2 - $x1 + $grow}] high [expr {$y2 - $y1 + $grow}]] {
        if {$size > $step + 1e-6} {
            gastrostim::fail $cmd "a ring around $around at -space $space would be [format %.3f $size] um $side, past the [format %.1f $step] um square in which Magic's GDS writer draws ThickGateOx (TGO.e, TGO.f)"
        }
    }
}

# DRAWING

proc gastrostim::ring::draw {cmd o} {
    variable diff
    variable cont
    variable m1
    variable well
    variable drop
    dict with o {}
    set anew [expr {$replace && [gastrostim::taken $name] ne ""}]
    set half [expr {$gastrostim::route::wire / 2.0}]
    lassign [dict get $inner box] x1 y1 x2 y2

    # centre line
    set h [expr {$diff / 2.0}]
    set rx1 [expr {$x1 - $space - $h}]
    set ry1 [expr {$y1 - $space - $h}]
    set rx2 [expr {$x2 + $space + $h}]
    set ry2 [expr {$y2 + $space + $h}]

    # cell inside
    gastrostim::newcell $name
    box values 0 0 0 0
    getcell $around child 0 0
    identify core

    # tap layers, and an ntap ring's n-well
    if {$type eq "ptap"} {
        set tap hvpsd; set contact hvpsc
    } else {
        set tap hvnsd; set contact hvnsc
        gastrostim::route::rect nwell [expr {$rx1 - $h - $well}] [expr {$ry1 - $h - $well}] [expr {$rx2 + $h + $well}] [expr {$ry2 + $h + $well}]
    }

    # Each side runs past the others' centre lines by its own half width, which fills the
    # corners and keeps the diffusion's enclosure of the contacts there.
    foreach {w layer} [list $diff $tap $m1 metal1 $cont $contact] {
        set g [expr {$w / 2.0}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry1 - $g}] [expr {$rx2 + $g}] [expr {$ry1 + $g}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry2 - $g}] [expr {$rx2 + $g}] [expr {$ry2 + $g}]
        gastrostim::route::rect $layer [expr {$rx1 - $g}] [expr {$ry1 - $g}] [expr {$rx1 + $g}] [expr {$ry2 + $g}]
        gastrostim::route::rect $layer [expr {$rx2 - $g}] [expr {$ry1 - $g}] [expr {$rx2 + $g}] [expr {$ry2 + $g}]
    }

    # ports in place
    set ports [dict get $inner ports]
    set portxy [dict get $inner portxy]
    set index 1
    set newxy {}
    foreach p $ports {
        if {[dict exists $portxy $p]} {
            lassign [dict get $portxy $p] px py layer
            gastrostim::route::rect $layer [expr {$px - $half}] [expr {$py - $half}] [expr {$px + $half}] [expr {$py + $half}]
            gastrostim::route::portlabel $layer $p $px $py $index
            dict set newxy $p [list $px $py $layer]

            # strap: Metal3 to the right side, Via2, Metal2 down, Via1 onto the ring
            if {$p eq $net} {
                gastrostim::route::hwire metal3 $py $px [expr {$rx2 + $half}]
                gastrostim::route::via via2 $rx2 $py
                gastrostim::route::vwire metal2 $rx2 [expr {$py + $half}] [expr {$py - $drop - $half}]
                gastrostim::route::via via1 $rx2 [expr {$py - $drop}]
            }
        }
        incr index
    }
    select clear

    # description, schematic and files
    set margin [expr {$type eq "ntap" ? $well : 0}]
    set box [list [gastrostim::snap [expr {$rx1 - $h - $margin}]] [gastrostim::snap [expr {$ry1 - $h - $margin}]] \
                 [gastrostim::snap [expr {$rx2 + $h + $margin}]] [gastrostim::snap [expr {$ry2 + $h + $margin}]]]
    set desc [dict create name $name kind ring type $type around $around net $net \
                  ring [list [gastrostim::snap $rx1] [gastrostim::snap $ry1] [gastrostim::snap $rx2] [gastrostim::snap $ry2]] \
                  width $diff box $box ports $ports portxy $newxy \
                  instances [list [list x1 $around $ports $ports]]]
    gastrostim::schematic::write $desc
    set gastrostim::desc($name) $desc
    gastrostim::write [list $name]
    if {$anew} {gastrostim::replaced $cmd $name}
    return $name
}
