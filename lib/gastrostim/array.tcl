# array -- units in a pattern, with dummies; and the drawing of a unit-array description.
#
#   gastrostim::array -units N ?-groups {n0 n1 ...}? ?-pattern centroid|interdigitated|plain?
#                     ?-dummies D? ?-dev sg13_hv_nmos|sg13_hv_pmos? ?-w W? ?-l L? ?-name NAME?
# places N unit devices in one row (with D dummy units at each end), group k of size n_k, every
# unit's gate on g<k>, its left diffusion on d<k> and its right diffusion on the common net s
# (vss for nmos, vdd for pmos). Without -groups, all N units are one group. Returns the cell name.
# `gastrostim::array::offsets CELL` gives each group's centroid offset from the array's centre, in
# unit pitches.
#
# Patterns, on a row of N = sum(n_k) positions with centre (N-1)/2:
#   centroid        each group takes mirror pairs (i, N-1-i), handed out from the centre outwards
#                   in turn to the groups that still need one; a group of odd size also takes one
#                   of the central positions. Each group's centroid lies within half a pitch of the
#                   centre, and exactly on it for a group of even size.
#   interdigitated  groups in turn, one unit each, while units are left (A B C A B C C ...).
#   plain           group after group (A A B B B B ...).
#
# The drawing (gastrostim::array::draw VARNAME) takes the name of a description dict, see mirror.tcl for one:
#   rows      bottom to top; each {gate bottom|top slots {slot per column}}; a slot is a dict
#             {name role group left right gate lconn rconn gconn}, conn = a channel name or "link"
#             (to the same-side strip of the slot in the row above) or "" for a slot with no device
#   stack     bottom to top, the rows (row index) and channels (name) in drawing order
#   channels  dict name -> the nets of its tracks, bottom to top
#   ports     port names in order; each is a net with a track
# Geometry: column pitch = diffusion width + 0.8 um; rows 1.0 um apart; a channel holds its tracks
# at 0.8 um pitch with 0.6 um to the rows; spines to the right of the last column.

namespace eval gastrostim::array {
    variable gap_x 0.80      ;# diffusion to diffusion between columns
    variable gap_y 1.00      ;# bbox to bbox between rows that share no channel
    variable margin 0.60     ;# channel edge to its outer tracks
}

# pattern GROUPS KIND -> list of group index for each position of the row
proc gastrostim::array::pattern {groups kind} {
    set n 0
    foreach g $groups {incr n $g}
    set row [lrepeat $n -1]
    switch -- $kind {
        plain {
            set i 0
            set k 0
            foreach g $groups {
                for {set j 0} {$j < $g} {incr j} {lset row $i $k; incr i}
                incr k
            }
        }
        interdigitated {
            set left $groups
            set i 0
            while {$i < $n} {
                for {set k 0} {$k < [llength $left]} {incr k} {
                    if {[lindex $left $k] > 0} {
                        lset row $i $k
                        lset left $k [expr {[lindex $left $k] - 1}]
                        incr i
                    }
                }
            }
        }
        centroid {
            # central positions for the odd groups, nearest the centre first, alternating sides
            set centre [expr {($n - 1) / 2.0}]
            set order {}
            for {set i 0} {$i < $n} {incr i} {lappend order [list $i [expr {abs($i - $centre)}]]}
            set order [lsort -real -index 1 [lsort -integer -index 0 $order]]
            set odd {}
            set pairs {}
            set k 0
            foreach g $groups {
                if {$g % 2} {lappend odd $k}
                lappend pairs [expr {$g / 2}]
                incr k
            }
            # singles take the central positions, one each, in group order
            set used {}
            set singles {}
            if {[llength $odd] > 0} {
                if {$n % 2} {
                    # odd row: one true centre; the remaining singles need a pair slot each, so the
                    # first single takes the centre and the others take half of a central pair
                    set c [expr {$n / 2}]
                    lset row $c [lindex $odd 0]
                    lappend used $c
                    set rest [lrange $odd 1 end]
                } else {
                    set rest $odd
                }
                # the rest of the singles: positions closest to the centre, alternating sides
                foreach k $rest {
                    foreach entry $order {
                        set p [lindex $entry 0]
                        if {$p ni $used} {
                            lset row $p $k
                            lappend used $p
                            break
                        }
                    }
                }
            }
            # mirror pairs from the centre outwards; a pair is free when neither side is used
            set slots {}
            for {set i [expr {($n - 1) / 2}]} {$i >= 0} {incr i -1} {
                set j [expr {$n - 1 - $i}]
                if {$i != $j && $i ni $used && $j ni $used} {lappend slots [list $i $j]}
            }
            # hand the pairs out in turn to the groups that still need one, largest need first
            foreach slot $slots {
                set best -1
                set most 0
                for {set k 0} {$k < [llength $pairs]} {incr k} {
                    if {[lindex $pairs $k] > $most} {set most [lindex $pairs $k]; set best $k}
                }
                if {$best < 0} break
                lassign $slot i j
                lset row $i $best
                lset row $j $best
                lset pairs $best [expr {[lindex $pairs $best] - 1}]
            }
            # any position left (a central pair split by odd groups) goes to groups still short
            for {set k 0} {$k < [llength $pairs]} {incr k} {
                while {[lindex $pairs $k] > 0} {
                    foreach entry $order {
                        set p [lindex $entry 0]
                        if {[lindex $row $p] < 0} {lset row $p $k; break}
                    }
                    foreach entry $order {
                        set p [lindex $entry 0]
                        if {[lindex $row $p] < 0} {lset row $p $k; break}
                    }
                    lset pairs $k [expr {[lindex $pairs $k] - 1}]
                }
            }
        }
        default {error "unknown pattern $kind"}
    }
    return $row
}

# centroid offsets of each group, in pitches, from the row's centre
proc gastrostim::array::centroids {row ngroups} {
    set n [llength $row]
    set centre [expr {($n - 1) / 2.0}]
    set out {}
    for {set k 0} {$k < $ngroups} {incr k} {
        set sum 0.0
        set cnt 0
        set i 0
        foreach g $row {
            if {$g == $k} {set sum [expr {$sum + $i}]; incr cnt}
            incr i
        }
        lappend out [expr {$cnt ? ($sum / $cnt - $centre) : 0.0}]
    }
    return $out
}

proc gastrostim::array::offsets {cell} {
    if {![info exists gastrostim::desc($cell)]} {
        gastrostim::fail gastrostim::array::offsets "no cell '$cell' was drawn in this session"
    }
    return [dict get $gastrostim::desc($cell) offsets]
}

# the user's call
proc gastrostim::array {args} {
    set cmd gastrostim::array
    set o [gastrostim::options $cmd {units "" groups "" pattern centroid dummies 1 dev sg13_hv_nmos w 3 l 10 name ""} $args]
    dict with o {}
    if {$units eq ""} {gastrostim::fail $cmd "-units is needed"}
    gastrostim::number $cmd units $units 1 1
    gastrostim::choice $cmd pattern $pattern {centroid interdigitated plain}
    gastrostim::choice $cmd dev $dev $gastrostim::device::kinds
    gastrostim::number $cmd dummies $dummies 0 1
    gastrostim::number $cmd w $w 0
    gastrostim::number $cmd l $l 0
    if {$groups eq ""} {set groups [list $units]}
    set sum 0
    foreach g $groups {
        if {![string is integer -strict $g] || $g < 1} {
            gastrostim::fail $cmd "-groups entries must be whole numbers of at least 1, not '$g'"
        }
        incr sum $g
    }
    if {$sum != $units} {gastrostim::fail $cmd "-groups {$groups} add up to $sum, not -units $units"}
    set name [gastrostim::newname $cmd array $name]
    set rail [expr {$dev eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    set row [gastrostim::array::pattern $groups $pattern]
    set slots {}
    for {set d 0} {$d < $dummies} {incr d} {
        lappend slots [dict create name "" role dummy group -1 left $rail right $rail gate $rail lconn c0 rconn c0 gconn c0]
    }
    foreach g $row {
        lappend slots [dict create name "" role unit group $g left d$g right $rail gate g$g lconn c0 rconn c0 gconn c0]
    }
    for {set d 0} {$d < $dummies} {incr d} {
        lappend slots [dict create name "" role dummy group -1 left $rail right $rail gate $rail lconn c0 rconn c0 gconn c0]
    }
    set tracks [list $rail]
    set ports [list $rail]
    for {set k 0} {$k < [llength $groups]} {incr k} {lappend tracks g$k; lappend ports g$k}
    for {set k 0} {$k < [llength $groups]} {incr k} {lappend tracks d$k; lappend ports d$k}
    set desc [dict create name $name kind array dev $dev w $w l $l rail $rail body $rail \
                  groups $groups pattern $pattern row $row dummies $dummies \
                  offsets [gastrostim::array::centroids $row [llength $groups]] \
                  rows [list [dict create gate bottom slots $slots]] \
                  stack {c0 0} channels [dict create c0 $tracks] ports $ports]
    return [gastrostim::array::finish $desc]
}

# name the devices, draw the description, write its files; returns the cell name. Nothing is
# written until the drawing is done.
proc gastrostim::array::finish {desc} {
    set desc [name_devices $desc]
    draw desc
    gastrostim::schematic::write $desc
    set name [dict get $desc name]
    set gastrostim::desc($name) $desc
    gastrostim::write [concat [dict get $desc kitcells] [list $name]]
    return $name
}

# give every device slot a name M1, M2 ... (bottom row first, left to right)
proc gastrostim::array::name_devices {desc} {
    set i 1
    set rows {}
    foreach row [dict get $desc rows] {
        set slots {}
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ne ""} {dict set slot name M$i; incr i}
            lappend slots $slot
        }
        dict set row slots $slots
        lappend rows $row
    }
    dict set desc rows $rows
    return $desc
}

# draw DESC into a new Magic cell of its name; records the kit cells used in DESC(kitcells)
proc gastrostim::array::draw {varname} {
    upvar 1 $varname desc
    variable gap_x
    variable gap_y
    variable margin
    set pitch $gastrostim::route::pitch
    set name [dict get $desc name]
    set dev [dict get $desc dev]
    # the device cell of each row: its size (the row's own w and l, else the description's) and
    # the side of its gate contact; the column pitch fits the widest
    set rows [dict get $desc rows]
    set kitcells {}
    set widest 0.0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set w [expr {[dict exists $row w] ? [dict get $row w] : [dict get $desc w]}]
        set l [expr {[dict exists $row l] ? [dict get $row l] : [dict get $desc l]}]
        set geo($r) [gastrostim::device::make $dev $w $l [dict get $row gate]]
        set c [dict get $geo($r) cell]
        if {$c ni $kitcells} {lappend kitcells $c}
        lassign [dict get $geo($r) diff] dx1 dx2
        set widest [expr {max($widest, $dx2 - $dx1)}]
    }
    set px [gastrostim::snap [expr {$widest + $gap_x}]]
    set rows [dict get $desc rows]
    set ncol [llength [dict get [lindex $rows 0] slots]]
    # vertical positions, bottom to top
    set y 0.0
    set prev ""
    foreach item [dict get $desc stack] {
        if {[string is integer -strict $item]} {
            lassign [dict get $geo($item) bbox] bx1 by1 bx2 by2
            if {$prev eq "row"} {set y [expr {$y + $gap_y}]}
            set rowy($item) [gastrostim::snap [expr {$y - $by1}]]
            set y [expr {$y + $by2 - $by1}]
            set prev row
        } else {
            set nets [dict get [dict get $desc channels] $item]
            set y0 [expr {$y + $margin + $pitch / 2.0}]
            set k 0
            foreach net $nets {
                set tracky($item,$net) [gastrostim::snap [expr {$y0 + $k * $pitch}]]
                incr k
            }
            set y [expr {$y + 2 * $margin + [llength $nets] * $pitch}]
            set prev channel
        }
    }
    set ytop $y
    # nets that need a spine: tracks in more than one channel
    set spines {}
    set seen {}
    dict for {ch nets} [dict get $desc channels] {
        foreach net $nets {
            if {$net in $seen && $net ni $spines} {lappend spines $net}
            lappend seen $net
        }
    }
    set xleft [expr {-$px / 2.0}]
    set xlastcol [expr {($ncol - 1) * $px}]
    set spinex0 [expr {$xlastcol + $px / 2.0 + 0.6}]
    set xright [expr {$spinex0 + [llength $spines] * $pitch + 0.4}]
    # the cell
    gastrostim::newcell $name
    # devices
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set col 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ne ""} {
                set x [expr {$col * $px}]
                box values [gastrostim::snap $x] $rowy($r) [gastrostim::snap $x] $rowy($r)
                getcell [dict get $geo($r) cell] child 0 0
                identify [dict get $slot name]
            }
            incr col
        }
    }
    # stubs and links
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set gy [lindex [dict get $geo($r) gate] 1]
        set col 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] eq ""} {incr col; continue}
            set x [expr {$col * $px}]
            set y $rowy($r)
            foreach side {left right} conn {lconn rconn} {
                lassign [dict get $geo($r) $side] sx sy1 sy2
                set sx [expr {$x + $sx}]
                set ch [dict get $slot $conn]
                set net [dict get $slot $side]
                if {$ch eq "link"} {
                    # a link joins this strip to the same strip of the slot above, where that slot
                    # links down; the lower slot of the two draws it
                    if {$r + 1 < [llength $rows]} {
                        set above [lindex [dict get [lindex $rows [expr {$r + 1}]] slots] $col]
                        if {[dict get $above $conn] eq "link"} {
                            set ra [expr {$r + 1}]
                            lassign [dict get $geo($ra) $side] ax ay1 -
                            set ax [expr {$x + $ax}]
                            set ylo [expr {$y + $sy2 - 0.1}]
                            set yhi [expr {$rowy($ra) + $ay1 + 0.1}]
                            if {abs($ax - $sx) < 0.001} {
                                gastrostim::route::vwire metal2 $sx $ylo $yhi
                            } else {
                                # strips of rows of two sizes: a jog in the gap between the rows
                                set ym [gastrostim::snap [expr {($y + [lindex [dict get $geo($r) bbox] 3] + $rowy($ra) + [lindex [dict get $geo($ra) bbox] 1]) / 2.0}]]
                                gastrostim::route::vwire metal2 $sx $ylo [expr {$ym + 0.15}]
                                gastrostim::route::hwire metal2 $ym [expr {min($sx, $ax) - 0.15}] [expr {max($sx, $ax) + 0.15}]
                                gastrostim::route::vwire metal2 $ax [expr {$ym - 0.15}] $yhi
                            }
                        }
                    }
                } elseif {$ch ne ""} {
                    set ty $tracky($ch,$net)
                    if {$ty < $y} {
                        gastrostim::route::vwire metal2 $sx [expr {$y + $sy1 + 0.1}] [expr {$ty - 0.15}]
                    } else {
                        gastrostim::route::vwire metal2 $sx [expr {$y + $sy2 - 0.1}] [expr {$ty + 0.15}]
                    }
                    gastrostim::route::via via2 $sx $ty
                }
            }
            set ch [dict get $slot gconn]
            if {$ch ne ""} {
                set net [dict get $slot gate]
                set ty $tracky($ch,$net)
                set yg [expr {$y + $gy}]
                # a Metal1 patch around the Via1, so that Metal1 encloses it by 0.05 um all round
                gastrostim::route::rect metal1 [expr {$x - 0.15}] [expr {$yg - 0.15}] [expr {$x + 0.15}] [expr {$yg + 0.15}]
                gastrostim::route::via via1 $x $yg
                if {$ty < $yg} {
                    gastrostim::route::vwire metal2 $x [expr {$yg + 0.15}] [expr {$ty - 0.15}]
                } else {
                    gastrostim::route::vwire metal2 $x [expr {$yg - 0.15}] [expr {$ty + 0.15}]
                }
                gastrostim::route::via via2 $x $ty
            }
            incr col
        }
    }
    # tracks, full width
    foreach key [array names tracky] {
        gastrostim::route::hwire metal3 $tracky($key) $xleft $xright
    }
    # spines
    set k 0
    foreach net $spines {
        set sx [expr {$spinex0 + $k * $pitch}]
        set ys {}
        foreach key [array names tracky *,$net] {lappend ys $tracky($key)}
        set ys [lsort -real $ys]
        gastrostim::route::vwire metal2 $sx [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}]
        foreach ty $ys {gastrostim::route::via via2 $sx $ty}
        incr k
    }
    # well: one n-well over the whole array of pmos units
    if {$dev eq "sg13_hv_pmos"} {
        gastrostim::route::rect nwell [expr {$xleft - 0.6}] -0.6 [expr {$xright + 0.6}] [expr {$ytop + 0.6}]
    }
    # ports, at the right end of the lowest track of each port's net
    set index 1
    set portxy {}
    foreach p [dict get $desc ports] {
        set best ""
        foreach key [array names tracky *,$p] {
            if {$best eq "" || $tracky($key) < $best} {set best $tracky($key)}
        }
        if {$best eq ""} {error "gastrostim::array: port $p has no track"}
        gastrostim::route::portlabel metal3 $p [expr {$xright - 0.15}] $best $index
        dict set portxy $p [list [gastrostim::snap [expr {$xright - 0.15}]] $best metal3]
        incr index
    }
    select clear
    dict set desc kitcells $kitcells
    dict set desc pitch $px
    dict set desc portxy $portxy
    dict set desc box [list [gastrostim::snap [expr {$xleft - ($dev eq "sg13_hv_pmos" ? 0.6 : 0)}]] \
                           [expr {$dev eq "sg13_hv_pmos" ? -0.6 : 0.0}] \
                           [gastrostim::snap [expr {$xright + ($dev eq "sg13_hv_pmos" ? 0.6 : 0)}]] \
                           [gastrostim::snap [expr {$ytop + ($dev eq "sg13_hv_pmos" ? 0.6 : 0)}]]]
}
