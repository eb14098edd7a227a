# device -- one unit device: the kit's own generator (sg13g2::sg13_hv_nmos / _pmos, guard ring
# off, one finger, no via on the gate pad) and the geometry the array needs from it.
#
# gastrostim::device::make DEV W L GATE -> dict of the device cell:
#   cell     the kit cell's name (the kit names it by a hash of its parameters)
#   bbox     {x1 y1 x2 y2} in um about the device's origin
#   diff     {x1 x2}: the diffusion's extent in x (sets the column pitch)
#   left     {x y1 y2}: centre x of the left diffusion strip and the extent in y of its Metal2
#   right    the same for the right strip
#   gate     {x y}: centre of the gate contact (GATE = bottom or top)
# The kit draws Via1 and Metal2 on both diffusion strips; the array adds its own Via1 on the gate.

namespace eval gastrostim::device {
    variable made
    array set made {}
    variable kinds {sg13_hv_nmos sg13_hv_pmos}
}

proc gastrostim::device::make {dev w l gate} {
    variable made
    set key [list $dev $w $l $gate]
    if {[info exists made($key)] && [lsearch -exact [cellname list allcells] [dict get $made($key) cell]] >= 0} {
        return $made($key)
    }
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bottom"}]
    set cell [magic::gencell_makecell sg13g2::$dev w $w l $l nf 1 m 1 guard 0 \
                  topc $topc botc $botc viagate 0 viasrc 100 viadrn 100]
    set geo [dict create cell $cell dev $dev w $w l $l gate_side $gate]
    # Read the drawn geometry back from the cell as Magic saves it.
    set tmp [file join [tmpdir] $cell]
    cellname filepath $cell [tmpdir]
    writeall force $cell
    set mag [gastrostim::readmag $tmp.mag]
    set rects [dict get $mag rects]
    set labels {}
    foreach lab [dict get $mag labels] {lappend labels [lindex $lab 0] [lrange $lab 2 3]}
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    set dx1 1e9; set dx2 -1e9
    foreach {layer r} $rects {
        lassign $r x1 y1 x2 y2
        if {$layer eq "checkpaint"} continue
        set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
        set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
        if {[string match *diff* $layer]} {
            set dx1 [expr {min($dx1,$x1)}]; set dx2 [expr {max($dx2,$x2)}]
        }
    }
    dict set geo bbox [list $bx1 $by1 $bx2 $by2]
    dict set geo diff [list $dx1 $dx2]
    set strips {}
    foreach {name pos} $labels {
        lassign $pos x y
        if {$name eq "G"} {
            dict set geo gate [list $x $y]
            continue
        }
        # the Metal2 over this strip
        set y1 1e9; set y2 -1e9
        foreach {layer r} $rects {
            lassign $r rx1 ry1 rx2 ry2
            if {$layer eq "metal2" && $rx1 <= $x && $x <= $rx2} {
                set y1 [expr {min($y1,$ry1)}]; set y2 [expr {max($y2,$ry2)}]
            }
        }
        lappend strips [list $x $y1 $y2]
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != 2 || ![dict exists $geo gate]} {
        error "gastrostim::device: the kit cell $cell has not the two strips and gate expected"
    }
    dict set geo left [lindex $strips 0]
    dict set geo right [lindex $strips 1]
    set made($key) $geo
    return $geo
}

proc gastrostim::device::tmpdir {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base gastrostim-[pid]]
    file mkdir $dir
    return $dir
}
