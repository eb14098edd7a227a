namespace eval gastrostim::route {
    variable wire 0.30       ;# Metal2 stubs and Metal3 tracks, 0.05 um round a via
    variable via  0.20       ;# one Via1 or Via2 cut as Magic draws it
    variable pitch 0.80      ;# track pitch in a channel
}

proc gastrostim::route::half {} {
    variable wire
    return [expr {$wire / 2.0}]
}

proc gastrostim::route::rect {layer x1 y1 x2 y2} {
    set s gastrostim::snap
    box values [$s [expr {min($x1,$x2)}]] [$s [expr {min($y1,$y2)}]] [$s [expr {max($x1,$x2)}]] [$s [expr {max($y1,$y2)}]]
    paint $layer
}

proc gastrostim::route::vwire {layer x y1 y2} {
    set h [half]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc gastrostim::route::hwire {layer y x1 x2} {
    set h [half]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc gastrostim::route::via {type x y} {
    variable via
    set h [expr {$via / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# square of LAYER, one wire wide
proc gastrostim::route::pad {layer x y} {
    set h [half]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 with its Metal1 patch
# A gate contact or a tap carries too little Metal1 round the cut, so a patch the width of a
# wire gives the Metal1 enclosure of the Via1.
proc gastrostim::route::via1 {x y} {
    pad metal1 $x $y
    via via1 $x $y
}

proc gastrostim::route::portlabel {layer name x y index} {
    set s gastrostim::snap
    box values [$s $x] [$s $y] [$s $x] [$s $y]
    label $name c $layer
    magic::port make $index
    magic::port class inout
    magic::port use signal
}
