namespace eval gastrostim::schematic {
    variable header "v {xschem version=3.4.7 file_version=1.2}"
}

proc gastrostim::schematic::write {desc} {
    set dir [gastrostim::output]
    file mkdir $dir
    set name [dict get $desc name]
    set sch [sch_text $desc]
    set sym [sym_text $desc]
    set f [open [file join $dir $name.sch] w]; puts -nonewline $f $sch; close $f
    set f [open [file join $dir $name.sym] w]; puts -nonewline $f $sym; close $f
}

proc gastrostim::schematic::sch_text {desc} {
    variable header
    set name [dict get $desc name]

    # title
    set out "$header\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append out "T {$name: [about $desc]} 0 -160 0 0 0.4 0.4 {}\n"

    # ports
    set y 0
    set i 1
    foreach p [dict get $desc ports] {
        append out "C {iopin.sym} -200 $y 0 0 {name=p$i lab=$p sim_pinnumber=$i}\n"
        incr y 40
        incr i
    }

    # cells of cells, labels on the symbol's pins at x - 150
    set n 1
    if {[dict exists $desc instances]} {
        set x 200
        foreach inst [dict get $desc instances] {
            lassign $inst iname cell - nets
            append out "C {$cell.sym} $x 0 0 0 {name=$iname}\n"
            set py 0
            foreach net $nets {
                append out "C {lab_pin.sym} [expr {$x - 150}] [expr {-40 + 20 * $py}] 0 0 {name=l$n lab=$net}\n"
                incr n
                incr py
            }
        }
        return $out
    }

    # devices
    set r 0
    foreach row [dict get $desc rows] {
        set sym [gastrostim::array::rowdev $desc $row]
        set body [gastrostim::array::rowbody $desc $row]
        set w [expr {[dict exists $row w] ? [dict get $row w] : [dict get $desc w]}]
        set l [expr {[dict exists $row l] ? [dict get $row l] : [dict get $desc l]}]
        set col 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ne ""} {
                set x [expr {200 + $col * 160}]
                set y [expr {600 - $r * 160}]
                append out "C {sg13g2_pr/$sym.sym} $x $y 0 0 {name=[dict get $slot name]\nl=${l}u\nw=${w}u\nng=1\nm=1\nmodel=$sym\nspiceprefix=X\n}\n"
                # terminals; the kit's pmos symbol has D at the bottom pin, its nmos symbol at the top
                set dside [expr {[dict exists $slot drain] ? [dict get $slot drain] : "left"}]
                set sside [expr {$dside eq "left" ? "right" : "left"}]
                set dy [expr {$sym eq "sg13_hv_pmos" ? 30 : -30}]
                foreach {dx dy net flip} [list 20 $dy [dict get $slot $dside] 1 -20 0 [dict get $slot gate] 0 \
                                              20 [expr {-$dy}] [dict get $slot $sside] 1 20 0 $body 1] {
                    append out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l$n lab=$net}\n"
                    incr n
                }
            }
            incr col
        }
        incr r
    }
    return $out
}

proc gastrostim::schematic::about {desc} {
    switch -- [dict get $desc kind] {
        mirror {
            set upper ""
            switch -- [dict get $desc style] {
                cascode {set upper ", cascode units W=[dict get $desc wc]u L=[dict get $desc lc]u"}
                wilson  {set upper ", upper units W=[dict get $desc wc]u L=[dict get $desc lc]u"}
            }
            return "[dict get $desc style] mirror of [dict get $desc dev] units W=[dict get $desc w]u L=[dict get $desc l]u$upper, ratio {[dict get $desc ratio]}, [dict get $desc dummies] dummy a row end"
        }
        array {return "array of [dict get $desc dev] units W=[dict get $desc w]u L=[dict get $desc l]u, groups {[dict get $desc groups]}, [dict get $desc pattern]"}
        ring {return "[dict get $desc type] ring around [dict get $desc around]"}
        default {
            if {[dict exists $desc about]} {return [dict get $desc about]}
            return [dict get $desc kind]
        }
    }
}

proc gastrostim::schematic::sym_text {desc} {
    variable header
    set ports [dict get $desc ports]
    set h [expr {20 * [llength $ports] + 20}]
    set out "$header\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append out "L 4 -130 -50 130 -50 {}\nL 4 -130 [expr {-50 + $h}] 130 [expr {-50 + $h}] {}\n"
    append out "L 4 -130 -50 -130 [expr {-50 + $h}] {}\nL 4 130 -50 130 [expr {-50 + $h}] {}\n"
    set y -40
    foreach p $ports {
        append out "B 5 -152.5 [expr {$y - 2.5}] -147.5 [expr {$y + 2.5}] {name=$p dir=inout}\n"
        append out "L 7 -150 $y -130 $y {}\n"
        append out "T {$p} -125 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        incr y 20
    }
    append out "T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}\nT {@name} 0 -90 0 0 0.2 0.2 {hcenter=true}\n"
    return $out
}
