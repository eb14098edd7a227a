namespace eval gastrostim::device {
    variable made
    array set made {}
    variable limits
    array set limits {}
    variable kinds {sg13_hv_nmos sg13_hv_pmos}
    variable pycell {nmos nmosHV pmos pmosHV}
    variable reads 0
}

# kit folder, from Magic's tech file
proc gastrostim::device::kit {} {
    return [file dirname [file dirname [file dirname [tech filename]]]]
}

proc gastrostim::device::kitcell {cell} {
    return [regexp {^sg13_hv_[np]mos_[A-Z0-9]+$} $cell]
}

proc gastrostim::device::readjson {cmd path} {
    if {![file readable $path]} {
        gastrostim::fail $cmd "the kit's file $path is missing"
    }
    package require json
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {json::json2dict $text} data]} {
        gastrostim::fail $cmd "the kit's file $path does not read as JSON"
    }
    return $data
}

# SIZE LIMITS
# W and L take the tighter of the Magic generator's lmin and wmin and the PCell library's
# stated sizes, which are the hv models' valid range.
proc gastrostim::device::limits {cmd dev} {
    variable limits
    variable pycell
    if {[info exists limits($dev)]} {return $limits($dev)}
    set kit [kit]
    set stated [dict get [readjson $cmd [file join $kit libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]] techParams]
    set rules [dict get [readjson $cmd [file join $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]] drc_rules]
    if {[catch {sg13g2::${dev}_defaults} generator]} {
        gastrostim::fail $cmd "the kit's Magic generator of $dev is not loaded (start Magic with the kit's rc file)"
    }
    set prefix [dict get $pycell [string range $dev 8 end]]

    # sizes
    set out {}
    foreach {key from} [list wmin minW wmax maxW lmin minL lmax maxL] {
        set name ${prefix}_$from
        if {![dict exists $stated $name] || ![regexp {^([0-9.]+)u$} [dict get $stated $name] -> um]} {
            gastrostim::fail $cmd "the kit states no $name in um"
        }
        dict set out $key $um
    }
    foreach key {wmin lmin} {
        dict set out $key [expr {max([dict get $out $key], [dict get $generator $key])}]
    }

    # rules
    foreach {key rule} {m1_area M1_d metal_space Mn_b latchup_pmos LU_a latchup_nmos LU_b well_tie NW_e1 well_space NW_d1} {
        if {![dict exists $rules $rule]} {gastrostim::fail $cmd "the kit's rule deck states no $rule"}
        dict set out $key [dict get $rules $rule]
    }
    set limits($dev) $out
    return $out
}

# W or L within the kit's range
proc gastrostim::device::within {cmd option value dev kind} {
    set lim [limits $cmd $dev]
    set lo [dict get $lim ${kind}min]
    set hi [dict get $lim ${kind}max]
    set what [expr {$kind eq "w" ? "width" : "length"}]
    if {$value < $lo - 1e-9} {
        gastrostim::fail $cmd "-$option $value is below $lo um, the least $what of $dev in the kit"
    }
    if {$value > $hi + 1e-9} {
        gastrostim::fail $cmd "-$option $value is above $hi um, the greatest $what of $dev in the kit"
    }
}

# strip Metal1 area, gate stub space
proc gastrostim::device::routable {cmd wopt lopt dev w l} {
    set lim [limits $cmd $dev]
    set area [dict get $lim m1_area]
    set space [dict get $lim metal_space]
    if {[metal1_short $dev $w $l $area] > 1e-9} {
        gastrostim::fail $cmd "-$wopt $w is below [least $dev $w $l w $area] um, the least width whose strips keep the kit's Metal1 area of $area um2"
    }
    if {[gate_short $dev $w $l $space] > 1e-9} {
        gastrostim::fail $cmd "-$lopt $l is below [least $dev $w $l l $space] um, the least length whose gate stub keeps the kit's Metal2 space of $space um"
    }
}

# shortfall in um, 0 or less fits
proc gastrostim::device::metal1_short {dev w l area} {
    lassign [dict get [make $dev $w $l bottom] m1] m1w m1h
    return [expr {$area / $m1w - $m1h}]
}

proc gastrostim::device::gate_short {dev w l space} {
    set geo [make $dev $w $l bottom]
    set offset [expr {[lindex [dict get $geo right] 0] - [lindex [dict get $geo gate] 0]}]
    return [expr {2.0 * ($gastrostim::route::wire + $space - $offset)}]
}

# The strip's Metal1 and offset grow with W and L one for one above the kit's smallest
# contacts, so a few steps of the shortfall on the 0.01 um grid land on the least size.
proc gastrostim::device::least {dev w l kind rule} {
    set size [expr {$kind eq "w" ? $w : $l}]
    for {set step 0} {$step < 8} {incr step} {
        set short [expr {$kind eq "w" ? [metal1_short $dev $size $l $rule] : [gate_short $dev $w $size $rule]}]
        if {$short <= 1e-9} {return $size}
        set size [expr {ceil(($size + $short) * 100.0 - 1e-6) / 100.0}]
        if {$kind eq "w"} {set w $size} else {set l $size}
    }
    error "gastrostim::device: no routable $kind of $dev found"
}

# UNIT DEVICE
# The kit's own generator, with no guard ring, one finger and no via on the gate pad. The
# geometry is in um about the device's origin:
#   cell   the kit cell's name (a hash of its parameters)
#   bbox   {x1 y1 x2 y2}
#   diff   {x1 x2}, the diffusion's extent in x; diffy {y1 y2} in y
#   left   {x y1 y2}, centre x of the left strip and the extent in y of its Metal2; right alike
#   gate   {x y}, centre of the gate contact (GATE is bottom or top)
#   m1     {w h}, the Metal1 over one strip
proc gastrostim::device::make {dev w l gate} {
    variable made
    variable reads
    set key [list $dev $w $l $gate]
    if {[info exists made($key)] && [lsearch -exact [cellname list allcells] [dict get $made($key) cell]] >= 0} {
        return $made($key)
    }
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bottom"}]

    # The kit's generator prints "Box tool must be present" when no box is set yet.
    box values 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::$dev w $w l $l nf 1 m 1 guard 0 \
                  topc $topc botc $botc viagate 0 viasrc 100 viadrn 100]
    set geo [dict create cell $cell dev $dev w $w l $l]

    # geometry as Magic saves it
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set tmp [file join $base gastrostim-[pid]-[incr reads]]
    file mkdir $tmp
    cellname filepath $cell $tmp
    writeall force $cell
    set mag [gastrostim::readmag [file join $tmp $cell.mag]]
    file delete -force $tmp
    set rects [dict get $mag rects]

    # extents
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9
    foreach {layer r} $rects {
        lassign $r x1 y1 x2 y2
        if {$layer eq "checkpaint"} continue
        set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
        set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
        if {[string match *diff* $layer]} {
            set dx1 [expr {min($dx1,$x1)}]; set dx2 [expr {max($dx2,$x2)}]
            set dy1 [expr {min($dy1,$y1)}]; set dy2 [expr {max($dy2,$y2)}]
        }
    }
    dict set geo bbox [list $bx1 $by1 $bx2 $by2]
    dict set geo diff [list $dx1 $dx2]
    dict set geo diffy [list $dy1 $dy2]

    # strips and gate
    set strips {}
    foreach lab [dict get $mag labels] {
        lassign $lab name - x y
        if {$name eq "G"} {
            dict set geo gate [list $x $y]
            continue
        }
        set y1 1e9; set y2 -1e9
        set seed {}
        foreach {layer r} $rects {
            lassign $r rx1 ry1 rx2 ry2
            if {$rx1 > $x || $x > $rx2} continue
            if {$layer eq "metal2"} {
                set y1 [expr {min($y1,$ry1)}]; set y2 [expr {max($y2,$ry2)}]
            }
            if {[string match *diffc $layer]} {set seed $r}
        }
        lappend strips [list $x $y1 $y2]
        dict set geo m1 [strip_metal1 $rects $seed]
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != 2 || ![dict exists $geo gate]} {
        error "gastrostim::device: the kit cell $cell does not hold the two strips and the gate expected"
    }
    dict set geo left [lindex $strips 0]
    dict set geo right [lindex $strips 1]
    set made($key) $geo
    return $geo
}

# Metal1 over a strip, {w h}
# Magic saves Metal1 under a contact as the contact, so the contact rects count as Metal1.
proc gastrostim::device::strip_metal1 {rects seed} {
    lassign $seed sx1 sy1 sx2 sy2
    set mx1 $sx1; set my1 $sy1; set mx2 $sx2; set my2 $sy2
    foreach {layer r} $rects {
        if {$layer ni {metal1 via1} && ![string match *diffc $layer]} continue
        lassign $r rx1 ry1 rx2 ry2
        if {$rx2 < $sx1 - 0.2 || $rx1 > $sx2 + 0.2 || $ry2 < $sy1 - 0.2 || $ry1 > $sy2 + 0.2} continue
        set mx1 [expr {min($mx1,$rx1)}]; set my1 [expr {min($my1,$ry1)}]
        set mx2 [expr {max($mx2,$rx2)}]; set my2 [expr {max($my2,$ry2)}]
    }
    return [list [expr {$mx2 - $mx1}] [expr {$my2 - $my1}]]
}
