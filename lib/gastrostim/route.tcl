# route -- straps, vias, tracks and ports, in um on the kit's grid (Magic with `units microns`).
#
# Layers: the unit devices bring Metal1 and Metal2 on their diffusion strips; stubs from device
# terminals run vertically in Metal2; channel tracks run horizontally in Metal3; spines that join
# one net's tracks in several channels run vertically in Metal2 beside the array. Every via is one
# 0.19 um cut (contact area 0.20 um) with Metal2/Metal3 widths of 0.30 um, so each metal encloses
# it by 0.05 um.

namespace eval gastrostim::route {
    variable wire 0.30       ;# Metal2 stub and Metal3 track width
    variable via  0.20       ;# contact area of Via1 / Via2 as Magic draws it
    variable pitch 0.80      ;# track pitch in a channel
}

proc gastrostim::route::rect {layer x1 y1 x2 y2} {
    set s gastrostim::snap
    box values [$s [expr {min($x1,$x2)}]] [$s [expr {min($y1,$y2)}]] [$s [expr {max($x1,$x2)}]] [$s [expr {max($y1,$y2)}]]
    paint $layer
}

# a vertical wire of width `wire` at x from y1 to y2
proc gastrostim::route::vwire {layer x y1 y2} {
    variable wire
    set h [expr {$wire / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# a horizontal wire at y from x1 to x2
proc gastrostim::route::hwire {layer y x1 x2} {
    variable wire
    set h [expr {$wire / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# a via (via1 or via2) centred at x y
proc gastrostim::route::via {type x y} {
    variable via
    set h [expr {$via / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a port label on LAYER at x y, with its index
proc gastrostim::route::portlabel {layer name x y index} {
    set s gastrostim::snap
    box values [$s $x] [$s $y] [$s $x] [$s $y]
    label $name c $layer
    magic::port make $index
    magic::port class inout
    magic::port use signal
}
