namespace eval gastrostim::array {
    variable gap_x 0.80      ;# diffusion to diffusion between columns
    variable gap_y 1.00      ;# bbox to bbox between rows that share no channel
    variable margin 0.60     ;# channel edge to its first track slot
}

# PATTERNS

# group of each position
# One row is a list of groups; two rows are {bottom top}, where -1 marks a spare position.
proc gastrostim::array::pattern {groups kind {rows 1}} {
    set n 0
    foreach g $groups {incr n $g}
    if {$rows == 2} {
        if {$kind ne "centroid"} {error "gastrostim::array::pattern: no $kind pattern in two rows"}
        set grid [centroid_rows $groups]
        placed $groups [concat {*}$grid]
        return $grid
    }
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
            set row [centroid_row $groups $n]
        }
        default {error "gastrostim::array::pattern: no pattern '$kind'"}
    }
    placed $groups $row
    return $row
}

# each group exactly its count
proc gastrostim::array::placed {groups positions} {
    for {set k 0} {$k < [llength $groups]} {incr k} {
        if {[llength [lsearch -all $positions $k]] != [lindex $groups $k]} {
            error "gastrostim::array::pattern: group $k of {$groups} placed [llength [lsearch -all $positions $k]] times"
        }
    }
}

# odd groups, smallest first
# A single of group g keeps its group within half a pitch while it lies within g/2 pitches of
# the centre, so the smallest groups take the nearest positions.
proc gastrostim::array::odd_groups {groups} {
    set odd {}
    set k 0
    foreach g $groups {
        if {$g % 2} {lappend odd [list $k $g]}
        incr k
    }
    return [lmap entry [lsort -integer -index 1 $odd] {lindex $entry 0}]
}

# Odd groups take the positions nearest the centre, one each, then mirror pairs go from the
# centre outwards to the group that needs the most. The singles fill whole pairs, so the pairs
# left over match the groups' needs exactly.
proc gastrostim::array::centroid_row {groups n} {
    set row [lrepeat $n -1]
    set centre [expr {($n - 1) / 2.0}]
    set order {}
    for {set i 0} {$i < $n} {incr i} {lappend order [list $i [expr {abs($i - $centre)}]]}
    set order [lsort -real -index 1 [lsort -integer -index 0 $order]]
    set pairs [lmap g $groups {expr {$g / 2}}]

    # singles
    set used {}
    foreach k [odd_groups $groups] {
        foreach entry $order {
            set p [lindex $entry 0]
            if {$p ni $used} {
                lset row $p $k
                lappend used $p
                break
            }
        }
    }

    # mirror pairs, largest need first
    for {set i [expr {($n - 1) / 2}]} {$i >= 0} {incr i -1} {
        set j [expr {$n - 1 - $i}]
        if {$i == $j || $i in $used || $j in $used} continue
        set best [neediest $pairs]
        if {$best < 0} break
        lset row $i $best
        lset row $j $best
        lset pairs $best [expr {[lindex $pairs $best] - 1}]
    }
    return $row
}

# group with the most pairs still to place, or -1
proc gastrostim::array::neediest {pairs} {
    set best -1
    set most 0
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        if {[lindex $pairs $k] > $most} {set most [lindex $pairs $k]; set best $k}
    }
    return $best
}

# TWO ROWS
# Position (c, r) pairs with (M-1-c, 1-r), so every pair sits on the centre in x and y. Two rows
# of M columns hold 4t positions within t pitches of the centre in x for an odd M and 4t+2 for
# an even M, so a grid that fails at an odd ceil(N/2) columns is tried one column wider. Spare
# positions hold dummies.
proc gastrostim::array::centroid_rows {groups} {
    set n 0
    foreach g $groups {incr n $g}
    set columns [expr {($n + 1) / 2}]
    set grid [centroid_grid $groups $columns]
    if {$columns % 2 && ![common $groups [grid_centroids $grid [llength $groups]]]} {
        set wider [centroid_grid $groups [expr {$columns + 1}]]
        if {[common $groups [grid_centroids $wider [llength $groups]]]} {return $wider}
    }
    return $grid
}

# Pairs are filled from the centre outwards, two singles to a pair, and spare pairs take the
# outermost. With an odd number of spares the largest odd group's single shares a pair with a
# spare, as far out as its group allows.
proc gastrostim::array::centroid_grid {groups columns} {
    set n 0
    foreach g $groups {incr n $g}
    set grid [list [lrepeat $columns -1] [lrepeat $columns -1]]
    set centre [expr {($columns - 1) / 2.0}]

    # pairs by bottom column, nearest first
    set order {}
    for {set c 0} {$c < $columns} {incr c} {lappend order [list $c [expr {abs($c - $centre)}]]}
    set order [lmap entry [lsort -real -index 1 [lsort -integer -index 0 $order]] {lindex $entry 0}]
    set free $order

    # spare pairs
    set spares [expr {2 * $columns - $n}]
    for {set i 0} {$i < $spares / 2} {incr i} {set free [lrange $free 0 end-1]}

    # singles
    set odd [odd_groups $groups]
    set last ""
    if {$spares % 2} {
        set last [lindex $odd end]
        set odd [lrange $odd 0 end-1]
    }
    foreach {a b} $odd {
        set c [lindex $free 0]
        set free [lrange $free 1 end]
        lset grid 0 $c $a
        lset grid 1 [expr {$columns - 1 - $c}] $b
    }
    if {$last ne ""} {
        set reach [expr {[lindex $groups $last] / 2.0}]
        set pick [lindex $free 0]
        foreach c $free {
            if {abs($c - $centre) <= $reach + 1e-9} {set pick $c}
        }
        set free [lsearch -all -inline -not -exact $free $pick]
        lset grid 0 $pick $last
    }

    # pairs, largest need first
    set pairs [lmap g $groups {expr {$g / 2}}]
    foreach c $free {
        set best [neediest $pairs]
        if {$best < 0} break
        lset grid 0 $c $best
        lset grid 1 [expr {$columns - 1 - $c}] $best
        lset pairs $best [expr {[lindex $pairs $best] - 1}]
    }
    return $grid
}

# group offsets in pitches
proc gastrostim::array::centroids {row ngroups} {
    set n [llength $row]
    set centre [expr {($n - 1) / 2.0}]
    set out {}
    for {set k 0} {$k < $ngroups} {incr k} {
        set sum 0.0
        set count 0
        set i 0
        foreach g $row {
            if {$g == $k} {set sum [expr {$sum + $i}]; incr count}
            incr i
        }
        lappend out [expr {$count ? ($sum / $count - $centre) : 0.0}]
    }
    return $out
}

# group offsets {x y}, x in column pitches and y in row pitches
proc gastrostim::array::grid_centroids {grid ngroups} {
    set columns [llength [lindex $grid 0]]
    set cx [expr {($columns - 1) / 2.0}]
    set out {}
    for {set k 0} {$k < $ngroups} {incr k} {
        set sx 0.0
        set sy 0.0
        set count 0
        set r 0
        foreach row $grid {
            set c 0
            foreach g $row {
                if {$g == $k} {set sx [expr {$sx + $c}]; set sy [expr {$sy + $r}]; incr count}
                incr c
            }
            incr r
        }
        if {$count} {
            lappend out [list [expr {$sx / $count - $cx}] [expr {$sy / $count - 0.5}]]
        } else {
            lappend out {0.0 0.0}
        }
    }
    return $out
}

# within half a pitch, even groups on centre, in every direction given
proc gastrostim::array::common {groups offsets} {
    foreach g $groups o $offsets {
        foreach v $o {
            if {abs($v) > 0.5 + 1e-9} {return 0}
            if {$g % 2 == 0 && abs($v) > 1e-9} {return 0}
        }
    }
    return 1
}

proc gastrostim::array::offsets {cell} {
    set cmd gastrostim::array::offsets
    if {![info exists gastrostim::desc($cell)]} {
        gastrostim::fail $cmd "no cell '$cell' is drawn in this session"
    }
    set desc $gastrostim::desc($cell)
    if {![dict exists $desc offsets]} {
        gastrostim::fail $cmd "$cell is a [dict get $desc kind] cell, which places no pattern of groups"
    }
    return [dict get $desc offsets]
}

# pattern line
proc gastrostim::array::report {cmd desc groups} {
    set offsets [dict get $desc offsets]
    set kind [expr {[common $groups $offsets] ? "common-centroid" : "not common-centroid"}]
    set name [dict get $desc name]
    set pattern [dict get $desc pattern]
    if {[dict exists $desc grid]} {
        set xs [join [lmap o $offsets {format %.2f [lindex $o 0]}] { }]
        set ys [join [lmap o $offsets {format %.2f [lindex $o 1]}] { }]
        puts "$cmd: $name: $pattern in two rows, $kind, group offsets in x $xs and in y $ys pitches"
        return
    }
    set text [join [lmap o $offsets {format %.2f $o}] { }]
    puts "$cmd: $name: $pattern, $kind, group offsets $text pitches"
}

# THE ARRAY CALL

proc gastrostim::array::defaults {} {
    return {units "" groups "" pattern centroid rows auto gate "" drains "" dummies 1 dev sg13_hv_nmos w 3 l 10 name ""}
}

proc gastrostim::array::check {cmd varname} {
    upvar 1 $varname o
    dict with o {}
    if {$units eq ""} {gastrostim::fail $cmd "-units is needed"}
    gastrostim::number $cmd units $units 1 1
    gastrostim::choice $cmd pattern $pattern {centroid interdigitated plain}
    gastrostim::choice $cmd rows $rows {1 2 auto}
    if {$rows eq "2" && $pattern ne "centroid"} {
        gastrostim::fail $cmd "-rows 2 places the centroid pattern only, not -pattern $pattern"
    }
    gastrostim::choice $cmd dev $dev $gastrostim::device::kinds
    gastrostim::number $cmd dummies $dummies 0 1
    gastrostim::number $cmd w $w 0
    gastrostim::number $cmd l $l 0
    gastrostim::device::within $cmd w $w $dev w
    gastrostim::device::within $cmd l $l $dev l
    if {$groups eq ""} {dict set o groups [list $units]; set groups [list $units]}
    set sum 0
    foreach g $groups {
        if {![regexp {^[1-9][0-9]*$} $g]} {
            gastrostim::fail $cmd "-groups entries must be plain decimal whole numbers of at least 1, not '$g'"
        }
        incr sum $g
    }
    if {$sum != $units} {gastrostim::fail $cmd "-groups {$groups} add up to $sum, not -units $units"}
    nets $cmd $gate $drains $groups [rail $dev]
    gastrostim::device::routable $cmd w l $dev $w $l
    dict set o name [gastrostim::newname $cmd array $name $replace]
}

# -gate and -drains
proc gastrostim::array::nets {cmd gate drains groups rail} {
    set named {}
    if {$gate ne ""} {lappend named -gate $gate}
    if {$drains ne ""} {
        if {[llength $drains] != [llength $groups]} {
            gastrostim::fail $cmd "-drains needs one net for each of the [llength $groups] groups, not [llength $drains]"
        }
        foreach net $drains {lappend named -drains $net}
    }
    set seen {}
    foreach {option net} $named {
        set what [expr {$option eq "-gate" ? "-gate" : "-drains entries"}]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            gastrostim::fail $cmd "$what must be letters, digits and _, starting with a letter, not '$net'"
        }
        if {$net eq $rail} {
            gastrostim::fail $cmd "$option must not name $rail, the sources' rail"
        }
        if {$option eq "-drains" && $net in $seen} {
            gastrostim::fail $cmd "-drains names $net twice, and two groups on one drain are one group"
        }
        if {$option eq "-drains"} {lappend seen $net}
    }
}

proc gastrostim::array {args} {
    set cmd gastrostim::array
    set o [gastrostim::options $cmd [array::defaults] $args {replace}]
    array::check $cmd o
    return [array::place $cmd $o]
}

proc gastrostim::array::place {cmd o} {
    dict with o {}
    set rail [rail $dev]
    set count [llength $groups]

    # nets of each group
    set gates {}
    set outs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gates [expr {$gate eq "" ? "g$k" : $gate}]
        lappend outs [expr {$drains eq "" ? "d$k" : [lindex $drains $k]}]
    }
    set tracks [list $rail]
    foreach net [concat $gates $outs] {
        if {$net ni $tracks} {lappend tracks $net}
    }

    if {[two_rows $groups $pattern $rows]} {
        set desc [grid_desc $o $rail $gates $outs $tracks]
    } else {
        set row [pattern $groups $pattern]
        set ends [lrepeat $dummies [dummy $rail c0]]
        set slots $ends
        foreach g $row {
            lappend slots [unit $g $gates $outs $rail c0]
        }
        lappend slots {*}$ends
        set desc [dict create name $name kind array dev $dev w $w l $l body $rail \
                      groups $groups pattern $pattern row $row dummies $dummies \
                      offsets [centroids $row $count] \
                      rows [list [dict create gate bottom slots $slots]] \
                      stack {c0 0} channels [dict create c0 $tracks] ports $tracks count [list units $units]]
    }
    report $cmd $desc $groups
    return [finish $cmd $desc $replace]
}

# A centroid call without -rows takes two rows only where one row cannot be common-centroid
# and two rows can.
proc gastrostim::array::two_rows {groups pattern rows} {
    if {$rows ne "auto"} {return [expr {$rows == 2}]}
    if {$pattern ne "centroid"} {return 0}
    set count [llength $groups]
    if {[common $groups [centroids [pattern $groups centroid] $count]]} {return 0}
    return [common $groups [grid_centroids [pattern $groups centroid 2] $count]]
}

# unit slot of group G, or a dummy for a spare position
proc gastrostim::array::unit {g gates outs rail channel} {
    if {$g < 0} {return [dummy $rail $channel]}
    return [dict create name "" role unit group $g left [lindex $outs $g] right $rail gate [lindex $gates $g] \
                lconn $channel rconn $channel gconn $channel]
}

# TWO-ROW ARRAY
# The lower unit row takes its tracks in the channel below it and the upper row in the channel
# above, in the reverse order, so each net lies as far from both rows. Spines join the two
# channels. With dummies, a dummy row below and above reaches the rail's track, the outermost
# of each channel.
proc gastrostim::array::grid_desc {o rail gates outs tracks} {
    dict with o {}
    set grid [pattern $groups centroid 2]
    set ends0 [lrepeat $dummies [dummy $rail c0]]
    set ends1 [lrepeat $dummies [dummy $rail c1]]
    set lower $ends0
    set upper $ends1
    foreach g [lindex $grid 0] {lappend lower [unit $g $gates $outs $rail c0]}
    foreach g [lindex $grid 1] {lappend upper [unit $g $gates $outs $rail c1]}
    lappend lower {*}$ends0
    lappend upper {*}$ends1
    set columns [llength $lower]
    if {$dummies > 0} {
        set rowlist [list [dict create gate top slots [lrepeat $columns [dummy $rail c0]]] \
                         [dict create gate bottom slots $lower] \
                         [dict create gate top slots $upper] \
                         [dict create gate bottom slots [lrepeat $columns [dummy $rail c1]]]]
        set stack {0 c0 1 2 c1 3}
    } else {
        set rowlist [list [dict create gate bottom slots $lower] [dict create gate top slots $upper]]
        set stack {c0 0 1 c1}
    }
    return [dict create name $name kind array dev $dev w $w l $l body $rail \
                groups $groups pattern $pattern grid $grid dummies $dummies \
                offsets [grid_centroids $grid [llength $groups]] \
                rows $rowlist stack $stack channels [dict create c0 $tracks c1 [lreverse $tracks]] \
                ports $tracks count [list units $units 2]]
}

# body net
proc gastrostim::array::rail {dev} {
    return [expr {$dev eq "sg13_hv_nmos" ? "vss" : "vdd"}]
}

# dummy slot
proc gastrostim::array::dummy {rail channel} {
    return [dict create name "" role dummy group -1 left $rail right $rail gate $rail \
                lconn $channel rconn $channel gconn $channel]
}

# name, draw, check, write
proc gastrostim::array::finish {cmd desc {replace 0}} {
    set desc [name_devices $desc]
    set name [dict get $desc name]
    set anew [expr {$replace && [gastrostim::taken $name] ne ""}]
    draw desc
    tieable $cmd $desc
    if {[dict exists $desc count]} {fits $desc}
    gastrostim::schematic::write $desc
    set ::gastrostim::desc($name) $desc
    gastrostim::write [concat [dict get $desc kitcells] [list $name]]
    if {$anew} {gastrostim::replaced $cmd $name}
    return $name
}

# ring within one GDS square
# A cell whose columns hold a counted option's devices (-units, -replicas), one or two to a
# column as its count says, must leave room for its ring at the default space within one square
# of Magic's GDS writer.
proc gastrostim::array::fits {desc} {
    set cmd gastrostim::[dict get $desc kind]
    lassign [dict get $desc count] option count per
    if {$per eq ""} {set per 1}
    lassign [dict get $desc box] x1 - x2 -
    set type [expr {[dict get $desc dev] eq "sg13_hv_pmos" && ![mixed $desc] ? "ntap" : "ptap"}]
    set space $gastrostim::ring::space
    set width [expr {$x2 - $x1 + 2 * [gastrostim::ring::margin $type $space]}]
    set step [gastrostim::gds::step $cmd]
    if {$width <= $step + 1e-6} return
    set over [expr {int(ceil(($width - $step) / [dict get $desc rowpitch] - 1e-9))}]
    set most [expr {$per == 2 ? 2 * (($count + 1) / 2 - $over) : $count - $over}]
    gastrostim::fail $cmd "-$option $count is above $most, the most whose $type ring at -space $space fits the [format %.1f $step] um square in which Magic's GDS writer draws ThickGateOx (TGO.e, TGO.f)"
}

# device names, bottom row first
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

# THE DRAWING
# A description holds
#   rows      bottom to top, each {gate bottom|top slots {...} ?w W? ?l L? ?dev DEV body NET?};
#             a slot is {name role group left right gate lconn rconn gconn ?drain?}, where a
#             conn is a channel, "link" (the same strip of the slot above) or "" (no device)
#   stack     rows (by index), channels and taps (by name), bottom to top
#   channels  channel -> the nets of its tracks, bottom to top
#   taps      tap -> its net, for a description whose rows carry their own dev: an ntap strip
#             across the cell inside the n-well of the p rows around it
#   columns   "row" gives each row its own pitch; otherwise every row takes the widest
#   ports     port names in order; each is a net with a track
# Spines of nets with tracks in several channels, or with a tap, run right of the last column.
# In a description of mixed rows each run of p rows and taps, with the channels between
# them, lies in one n-well band, which must hold a tap.

proc gastrostim::array::draw {varname} {
    upvar 1 $varname desc
    plan desc frame
    gastrostim::newcell [dict get $desc name]
    devices desc frame
    stubs desc frame
    tracks frame
    taps frame
    spines frame
    well desc frame
    ports desc frame
    select clear
    dict set desc box [outline $desc frame]
    dict set desc rowpitch $frame(px,0)
}

# device cells, pitches and heights
proc gastrostim::array::plan {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    units_of desc frame
    heights desc frame
}

# cell box, wells included
proc gastrostim::array::outline {desc framevar} {
    upvar 1 $framevar frame
    if {[mixed $desc]} {
        set x1 $frame(xleft); set y1 0.0; set x2 $frame(xright); set y2 $frame(ytop)
        foreach band $frame(bands) {
            lassign $band a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        return [lmap v [list $x1 $y1 $x2 $y2] {gastrostim::snap $v}]
    }
    set grow [expr {[dict get $desc dev] eq "sg13_hv_pmos" ? 0.6 : 0}]
    return [list [gastrostim::snap [expr {$frame(xleft) - $grow}]] [expr {$grow ? -0.6 : 0.0}] \
                [gastrostim::snap [expr {$frame(xright) + $grow}]] [gastrostim::snap [expr {$frame(ytop) + $grow}]]]
}

# LATCH-UP TIES
# A ring is the only tie of the body that it takes, so a cell with a device farther from a
# ring at the space that every cell can take than the kit's latch-up distance is refused
# before it is drawn. Mixed cells tie their own n-wells, so only their nmos count.
proc gastrostim::array::tieable {cmd desc} {
    lassign [farthest $desc] dev depth limit rule space
    if {$dev ne "" && $depth > $limit + 1e-9} {
        gastrostim::fail $cmd "a $dev device of [dict get $desc name] lies [format %.2f $depth] um from a ring at [format %.2f $space] um, past the kit's $limit um to a tie ($rule), so no ring can tie it"
    }
}

# worst device: {dev depth limit rule space}
proc gastrostim::array::farthest {desc} {
    plan desc frame
    set mixed [mixed $desc]
    set type [expr {$mixed || [dict get $desc dev] eq "sg13_hv_nmos" ? "ptap" : "ntap"}]
    set space [gastrostim::ring::most gastrostim::array $type $mixed]
    lassign [outline $desc frame] x1 y1 x2 y2
    set x1 [expr {$x1 - $space}]; set y1 [expr {$y1 - $space}]
    set x2 [expr {$x2 + $space}]; set y2 [expr {$y2 + $space}]
    set worst {}
    set excess -1e9
    set r 0
    foreach row [dict get $desc rows] {
        set dev $frame(dev,$r)
        if {$dev eq "sg13_hv_pmos" && $mixed} {incr r; continue}
        set lim [gastrostim::device::limits gastrostim::array $dev]
        lassign [dict get $frame(geo,$r) diff] dx1 dx2
        lassign [dict get $frame(geo,$r) diffy] dy1 dy2
        set col 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ne ""} {
                set x [gastrostim::snap [expr {$col * $frame(px,$r)}]]
                set a [expr {$x + $dx1}]; set c [expr {$x + $dx2}]
                set b [expr {$frame(rowy,$r) + $dy1}]; set e [expr {$frame(rowy,$r) + $dy2}]
                # every part of the diffusion within LU.a (pmos) or LU.b (nmos)
                set depth [expr {min([gastrostim::ring::deepest $a $c $x1 $x2], [gastrostim::ring::deepest $b $e $y1 $y2])}]
                if {$dev eq "sg13_hv_pmos"} {
                    set limit [dict get $lim latchup_pmos]
                    set rule LU.a
                } else {
                    set limit [dict get $lim latchup_nmos]
                    set rule LU.b
                }
                if {$depth - $limit > $excess} {
                    set excess [expr {$depth - $limit}]
                    set worst [list $dev $depth $limit $rule $space]
                }
            }
            incr col
        }
        incr r
    }
    return $worst
}

# rows of their own dev
proc gastrostim::array::mixed {desc} {
    foreach row [dict get $desc rows] {
        if {[dict exists $row dev]} {return 1}
    }
    return 0
}

proc gastrostim::array::rowdev {desc row} {
    if {[dict exists $row dev]} {return [dict get $row dev]}
    return [dict get $desc dev]
}

proc gastrostim::array::rowbody {desc row} {
    if {[dict exists $row body]} {return [dict get $row body]}
    return [dict get $desc body]
}

# device cells and column pitches
proc gastrostim::array::units_of {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    variable gap_x
    set kitcells {}
    set widest 0.0
    set r 0
    foreach row [dict get $desc rows] {
        set w [expr {[dict exists $row w] ? [dict get $row w] : [dict get $desc w]}]
        set l [expr {[dict exists $row l] ? [dict get $row l] : [dict get $desc l]}]
        set frame(dev,$r) [rowdev $desc $row]
        set frame(geo,$r) [gastrostim::device::make $frame(dev,$r) $w $l [dict get $row gate]]
        set c [dict get $frame(geo,$r) cell]
        if {$c ni $kitcells} {lappend kitcells $c}
        lassign [dict get $frame(geo,$r) diff] dx1 dx2
        set frame(diff,$r) [expr {$dx2 - $dx1}]
        set widest [expr {max($widest, $frame(diff,$r))}]
        set frame(ncol,$r) [llength [dict get $row slots]]
        incr r
    }
    set frame(rows) $r
    set frame(ncol) [llength [dict get [lindex [dict get $desc rows] 0] slots]]
    set frame(px) [gastrostim::snap [expr {$widest + $gap_x}]]
    set own [expr {[dict exists $desc columns] && [dict get $desc columns] eq "row"}]
    for {set r 0} {$r < $frame(rows)} {incr r} {
        set frame(px,$r) [expr {$own ? [gastrostim::snap [expr {$frame(diff,$r) + $gap_x}]] : $frame(px)}]
    }
    dict set desc kitcells $kitcells
}

# vertical plan
proc gastrostim::array::heights {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    variable gap_y
    variable margin
    set pitch $gastrostim::route::pitch
    set taps [expr {[dict exists $desc taps] ? [dict get $desc taps] : {}}]
    if {[dict size $taps]} {
        set tie [dict get [gastrostim::device::limits gastrostim::array sg13_hv_pmos] well_tie]
        set tapheight [expr {2 * $tie + $gastrostim::ring::diff}]
    }

    # stack, bottom to top
    set y 0.0
    set prev ""
    set frame(tracks) {}
    set frame(taps) {}
    foreach item [dict get $desc stack] {
        if {[string is integer -strict $item]} {
            # row
            lassign [dict get $frame(geo,$item) bbox] bx1 by1 bx2 by2
            if {$prev eq "row"} {set y [expr {$y + $gap_y}]}
            set frame(rowy,$item) [gastrostim::snap [expr {$y - $by1}]]
            set frame(extent,$item) [list $y [expr {$y + $by2 - $by1}]]
            set y [expr {$y + $by2 - $by1}]
            set prev row
        } elseif {[dict exists $taps $item]} {
            # tap
            set frame(extent,$item) [list $y [expr {$y + $tapheight}]]
            lappend frame(taps) [dict get $taps $item] [gastrostim::snap [expr {$y + $tapheight / 2.0}]]
            set y [expr {$y + $tapheight}]
            set prev tap
        } else {
            # channel
            set nets [dict get [dict get $desc channels] $item]
            set y0 [expr {$y + $margin + $pitch / 2.0}]
            set k 0
            foreach net $nets {
                set ty [gastrostim::snap [expr {$y0 + $k * $pitch}]]
                set frame(track,$item,$net) $ty
                lappend frame(tracks) $net $ty
                incr k
            }
            set y [expr {$y + 2 * $margin + [llength $nets] * $pitch}]
            set prev channel
        }
    }
    set frame(ytop) $y

    # spines
    set spines {}
    set seen {}
    dict for {ch nets} [dict get $desc channels] {
        foreach net $nets {
            if {$net in $seen && $net ni $spines} {lappend spines $net}
            lappend seen $net
        }
    }
    foreach {net ty} $frame(taps) {
        if {$net ni $seen} {error "gastrostim::array: the tap on $net has no track of its net to join"}
        if {$net ni $spines} {lappend spines $net}
    }
    set frame(spines) $spines

    # extent
    set px $frame(px)
    set frame(xleft) [expr {-$px / 2.0}]
    set last 0.0
    for {set r 0} {$r < $frame(rows)} {incr r} {
        set last [expr {max($last, ($frame(ncol,$r) - 1) * $frame(px,$r) + $frame(px,$r) / 2.0)}]
    }
    set frame(spinex0) [expr {$last + 0.6}]
    set frame(xright) [expr {$frame(spinex0) + [llength $spines] * $pitch + 0.4}]
    set frame(bands) [expr {[mixed $desc] ? [bands $desc frame] : {}}]
}

# n-well bands of mixed rows
# A band runs from the first to the last of adjacent p rows and taps. It must hold a tap, and
# every n row must keep the kit's space to it.
proc gastrostim::array::bands {desc framevar} {
    upvar 1 $framevar frame
    set lim [gastrostim::device::limits gastrostim::array sg13_hv_pmos]
    set tie [dict get $lim well_tie]
    set space [dict get $lim well_space]
    set taps [expr {[dict exists $desc taps] ? [dict get $desc taps] : {}}]
    set runs {}
    set open {}
    foreach item [dict get $desc stack] {
        set inband [dict exists $taps $item]
        set nrow 0
        if {[string is integer -strict $item]} {
            set inband [expr {$frame(dev,$item) eq "sg13_hv_pmos"}]
            set nrow [expr {!$inband}]
        }
        if {$inband} {
            lassign $frame(extent,$item) y1 y2
            if {![llength $open]} {set open [list $y1 $y2 0]}
            lset open 1 $y2
            if {[dict exists $taps $item]} {lset open 2 1}
        } elseif {$nrow && [llength $open]} {
            lappend runs $open
            set open {}
        }
    }
    if {[llength $open]} {lappend runs $open}
    set out {}
    foreach run $runs {
        lassign $run y1 y2 tied
        if {!$tied} {
            error "gastrostim::array: the n-well band from [format %.2f $y1] to [format %.2f $y2] um holds no tap"
        }
        for {set r 0} {$r < $frame(rows)} {incr r} {
            if {$frame(dev,$r) ne "sg13_hv_nmos"} continue
            lassign $frame(extent,$r) ry1 ry2
            if {$ry1 < $y2 + $space - 1e-9 && $ry2 > $y1 - $space + 1e-9} {
                error "gastrostim::array: row $r of sg13_hv_nmos lies within $space um of an n-well band"
            }
        }
        lappend out [list [expr {$frame(xleft) - $tie}] $y1 [expr {$frame(xright) + $tie}] $y2]
    }
    return $out
}

proc gastrostim::array::devices {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    set r 0
    foreach row [dict get $desc rows] {
        set col 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ne ""} {
                set x [gastrostim::snap [expr {$col * $frame(px,$r)}]]
                box values $x $frame(rowy,$r) $x $frame(rowy,$r)
                getcell [dict get $frame(geo,$r) cell] child 0 0
                identify [dict get $slot name]
            }
            incr col
        }
        incr r
    }
}

# strip and gate stubs
proc gastrostim::array::stubs {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    set h [gastrostim::route::half]
    set rows [dict get $desc rows]
    for {set r 0} {$r < $frame(rows)} {incr r} {
        set row [lindex $rows $r]
        set gy [lindex [dict get $frame(geo,$r) gate] 1]
        set col 0
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] eq ""} {incr col; continue}
            set x [expr {$col * $frame(px,$r)}]
            set y $frame(rowy,$r)

            # strips
            foreach side {left right} conn {lconn rconn} {
                lassign [dict get $frame(geo,$r) $side] sx sy1 sy2
                set sx [expr {$x + $sx}]
                set channel [dict get $slot $conn]
                if {$channel eq "link"} {
                    if {$r + 1 < $frame(rows)} {
                        set above [lindex [dict get [lindex $rows [expr {$r + 1}]] slots] $col]
                        if {$above ne "" && [dict get $above $conn] eq "link"} {
                            link frame $r $side $col $sx [expr {$y + $sy2 - 0.1}]
                        }
                    }
                } elseif {$channel ne ""} {
                    set ty $frame(track,$channel,[dict get $slot $side])
                    beside frame $r $ty [dict get $slot $side]
                    if {$ty < $y} {
                        gastrostim::route::vwire metal2 $sx [expr {$y + $sy1 + 0.1}] [expr {$ty - $h}]
                    } else {
                        gastrostim::route::vwire metal2 $sx [expr {$y + $sy2 - 0.1}] [expr {$ty + $h}]
                    }
                    gastrostim::route::via via2 $sx $ty
                }
            }

            # gate
            set channel [dict get $slot gconn]
            if {$channel ne ""} {
                set ty $frame(track,$channel,[dict get $slot gate])
                beside frame $r $ty [dict get $slot gate]
                set yg [expr {$y + $gy}]
                gastrostim::route::via1 $x $yg
                if {$ty < $yg} {
                    gastrostim::route::vwire metal2 $x [expr {$yg + $h}] [expr {$ty - $h}]
                } else {
                    gastrostim::route::vwire metal2 $x [expr {$yg - $h}] [expr {$ty + $h}]
                }
                gastrostim::route::via via2 $x $ty
            }
            incr col
        }
    }
}

# A stub runs straight in Metal2, so its track must lie in a channel next to its own row.
proc gastrostim::array::beside {framevar r ty net} {
    upvar 1 $framevar frame
    lassign $frame(extent,$r) y1 y2
    set lo [expr {min($ty, $y1)}]
    set hi [expr {max($ty, $y2)}]
    for {set o 0} {$o < $frame(rows)} {incr o} {
        if {$o == $r} continue
        lassign $frame(extent,$o) o1 o2
        if {$o1 >= $lo - 1e-9 && $o2 <= $hi + 1e-9} {
            error "gastrostim::array: a stub of row $r to its track of $net would cross row $o"
        }
    }
}

# strip to the strip above
# Rows of two sizes jog in the gap between them.
proc gastrostim::array::link {framevar r side col sx ylo} {
    upvar 1 $framevar frame
    set h [gastrostim::route::half]
    set ra [expr {$r + 1}]
    lassign [dict get $frame(geo,$ra) $side] ax ay1 -
    set ax [expr {$col * $frame(px,$ra) + $ax}]
    set yhi [expr {$frame(rowy,$ra) + $ay1 + 0.1}]
    if {abs($ax - $sx) < 0.001} {
        gastrostim::route::vwire metal2 $sx $ylo $yhi
        return
    }
    set ym [gastrostim::snap [expr {($frame(rowy,$r) + [lindex [dict get $frame(geo,$r) bbox] 3] + $frame(rowy,$ra) + [lindex [dict get $frame(geo,$ra) bbox] 1]) / 2.0}]]
    gastrostim::route::vwire metal2 $sx $ylo [expr {$ym + $h}]
    gastrostim::route::hwire metal2 $ym [expr {min($sx, $ax) - $h}] [expr {max($sx, $ax) + $h}]
    gastrostim::route::vwire metal2 $ax [expr {$ym - $h}] $yhi
}

proc gastrostim::array::tracks {framevar} {
    upvar 1 $framevar frame
    foreach {net ty} $frame(tracks) {
        gastrostim::route::hwire metal3 $ty $frame(xleft) $frame(xright)
    }
}

proc gastrostim::array::spines {framevar} {
    upvar 1 $framevar frame
    set pitch $gastrostim::route::pitch
    set h [gastrostim::route::half]
    set k 0
    foreach net $frame(spines) {
        set sx [expr {$frame(spinex0) + $k * $pitch}]
        set ys [lsort -real [lmap {n ty} $frame(tracks) {if {$n ne $net} continue; set ty}]]
        set ts [lmap {n ty} $frame(taps) {if {$n ne $net} continue; set ty}]
        set all [lsort -real [concat $ys $ts]]
        gastrostim::route::vwire metal2 $sx [expr {[lindex $all 0] - $h}] [expr {[lindex $all end] + $h}]
        foreach ty $ys {gastrostim::route::via via2 $sx $ty}
        foreach ty $ts {gastrostim::route::via1 $sx $ty}
        incr k
    }
}

# ntap strips
proc gastrostim::array::taps {framevar} {
    upvar 1 $framevar frame
    set diff $gastrostim::ring::diff
    set inset [expr {($diff - $gastrostim::ring::cont) / 2.0}]
    foreach {net ty} $frame(taps) {
        set x1 $frame(xleft)
        set x2 $frame(xright)
        set h [expr {$diff / 2.0}]
        gastrostim::route::rect hvnsd $x1 [expr {$ty - $h}] $x2 [expr {$ty + $h}]
        set h [expr {$gastrostim::ring::m1 / 2.0}]
        gastrostim::route::rect metal1 [expr {$x1 + $inset / 2.0}] [expr {$ty - $h}] [expr {$x2 - $inset / 2.0}] [expr {$ty + $h}]
        set h [expr {$gastrostim::ring::cont / 2.0}]
        gastrostim::route::rect hvnsc [expr {$x1 + $inset}] [expr {$ty - $h}] [expr {$x2 - $inset}] [expr {$ty + $h}]
    }
}

# n-well
proc gastrostim::array::well {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    if {[mixed $desc]} {
        foreach band $frame(bands) {gastrostim::route::rect nwell {*}$band}
        return
    }
    if {[dict get $desc dev] eq "sg13_hv_pmos"} {
        gastrostim::route::rect nwell [expr {$frame(xleft) - 0.6}] -0.6 [expr {$frame(xright) + 0.6}] [expr {$frame(ytop) + 0.6}]
    }
}

# ports at the lowest track
proc gastrostim::array::ports {descvar framevar} {
    upvar 1 $descvar desc $framevar frame
    set index 1
    set portxy {}
    set x [expr {$frame(xright) - [gastrostim::route::half]}]
    foreach p [dict get $desc ports] {
        set ys [lmap {n ty} $frame(tracks) {if {$n ne $p} continue; set ty}]
        if {![llength $ys]} {error "gastrostim::array: port $p has no track"}
        set best [lindex [lsort -real $ys] 0]
        gastrostim::route::portlabel metal3 $p $x $best $index
        dict set portxy $p [list [gastrostim::snap $x] $best metal3]
        incr index
    }
    dict set desc portxy $portxy
}
