namespace eval gastrostim::mirror {}

# THE MIRROR CALL

proc gastrostim::mirror::defaults {} {
    return {style cascode dev sg13_hv_nmos w 3 l 10 wc "" lc "" ratio {1 1 2 4} dummies 1 pattern centroid bias 6 name ""}
}

proc gastrostim::mirror::check {cmd varname arglist} {
    upvar 1 $varname o
    dict with o {}
    gastrostim::choice $cmd style $style {basic cascode wilson}
    if {$style eq "basic" && ($wc ne "" || $lc ne "")} {
        gastrostim::fail $cmd "-wc and -lc size the upper row, which -style basic does not draw"
    }
    if {$style ne "cascode" && [lsearch -exact $arglist -bias] >= 0} {
        gastrostim::fail $cmd "-bias sets the cascode's bias stack, which -style $style does not draw"
    }
    if {$wc eq ""} {set wc $w; dict set o wc $w}
    if {$lc eq ""} {set lc $l; dict set o lc $l}

    # sizes
    gastrostim::choice $cmd dev $dev $gastrostim::device::kinds
    foreach option {w l wc lc} {
        gastrostim::number $cmd $option [set $option] 0
        gastrostim::device::within $cmd $option [set $option] $dev [string index $option 0]
    }

    # counts
    gastrostim::choice $cmd pattern $pattern {centroid interdigitated plain}
    gastrostim::number $cmd dummies $dummies 0 1
    gastrostim::number $cmd bias $bias 2 1
    if {$bias % 2} {gastrostim::fail $cmd "-bias must be an even number of units, not '$bias'"}
    if {[llength $ratio] < 2} {
        gastrostim::fail $cmd "-ratio needs the diode branch and at least one output, not '$ratio'"
    }
    foreach r $ratio {
        if {![regexp {^[1-9][0-9]*$} $r]} {
            gastrostim::fail $cmd "-ratio entries must be plain decimal whole numbers of at least 1, not '$r'"
        }
    }

    # wiring
    gastrostim::device::routable $cmd w l $dev $w $l
    if {$style ne "basic"} {
        gastrostim::device::routable $cmd wc lc $dev $wc $lc
    }
    dict set o name [gastrostim::newname $cmd mirror $name $replace]
}

proc gastrostim::mirror {args} {
    set cmd gastrostim::mirror
    set o [gastrostim::options $cmd [mirror::defaults] $args {replace}]
    mirror::check $cmd o $args
    return [mirror::draw $cmd $o]
}

proc gastrostim::mirror::draw {cmd o} {
    set desc [describe $o]
    if {[dict get $o style] eq "cascode"} {stack_bound $cmd $o}
    gastrostim::array::report $cmd $desc [dict get $o ratio]
    return [gastrostim::array::finish $cmd $desc [dict get $o replace]]
}

proc gastrostim::mirror::describe {o} {
    dict with o {}
    switch -- $style {
        basic   {return [basic_desc $name $dev $w $l $ratio $dummies $pattern]}
        cascode {return [cascode_desc $name $dev $w $l $wc $lc $ratio $dummies $pattern $bias]}
        wilson  {return [wilson_desc $name $dev $w $l $wc $lc $ratio $dummies $pattern]}
    }
}

# Every node of the bias stack takes a track, so a long stack pushes the unit rows away from
# the cell's edge. A stack that no ring can tie is refused with the longest one that it can.
proc gastrostim::mirror::stack_bound {cmd o} {
    set bias [dict get $o bias]
    if {![beyond [describe $o]]} return
    lassign [gastrostim::array::farthest [describe $o]] dev depth limit rule space
    for {set k [expr {$bias - 2}]} {$k >= 2} {incr k -2} {
        if {![beyond [describe [dict replace $o bias $k]]]} {
            gastrostim::fail $cmd "-bias $bias is above $k, the longest stack at these sizes that a ring can tie (a $dev unit lies [format %.2f $depth] um from a ring at [format %.2f $space] um, past the kit's $limit um to a tie, $rule)"
        }
    }
}

proc gastrostim::mirror::beyond {desc} {
    lassign [gastrostim::array::farthest $desc] dev depth limit
    return [expr {$dev ne "" && $depth > $limit + 1e-9}]
}

# out1 ... outN
proc gastrostim::mirror::outputs {ratio} {
    set outs {}
    for {set k 1} {$k < [llength $ratio]} {incr k} {lappend outs out$k}
    return $outs
}

# WIDE-SWING CASCODE
# The units of the pattern, gates on iin, each under a cascode unit with its gate on ibias.
# The bias stack is K units in series at the right of the pattern, in K/2 columns of a
# cascode-size unit over a unit, every gate on ibias. With WC = W and LC = L, ibias sits at the
# Vgs of a unit at 1/K of its W/L, a few tenths of a volt above the unit row's saturation
# voltage.
proc gastrostim::mirror::cascode_desc {name dev w l wc lc ratio dummies pattern bias} {
    set rail [gastrostim::array::rail $dev]
    set row [gastrostim::array::pattern $ratio $pattern]
    set pairs [expr {$bias / 2}]

    # bias chain, down one column and up the next
    set nodes [list ibias]
    for {set j 1} {$j < $pairs} {incr j} {lappend nodes b$j}
    lappend nodes $rail
    set c0 [list $rail iin ibias]
    set c1 [list iin ibias]

    # units and cascodes
    lassign [dummy_columns $rail $dummies] unit cascode
    set col $dummies
    foreach g $row {
        set out [expr {$g == 0 ? "iin" : "out$g"}]
        lappend unit [dict create name "" role unit group $g left x$col right $rail gate iin lconn link rconn c0 gconn c0]
        lappend cascode [dict create name "" role cascode group $g left x$col right $out gate ibias lconn link rconn c1 gconn c1 drain right]
        incr col
    }

    # bias stack, drain on the end nearer ibias
    for {set j 0} {$j < $pairs} {incr j} {
        set in [lindex $nodes $j]
        set out [lindex $nodes [expr {$j + 1}]]
        if {$j % 2 == 0} {
            set top $in; set bottom $out
            set topdrain right; set bottomdrain left
        } else {
            set top $out; set bottom $in
            set topdrain left; set bottomdrain right
        }
        lappend cascode [dict create name "" role bias group -1 left bm$j right $top gate ibias lconn link rconn c1 gconn c1 drain $topdrain]
        lappend unit [dict create name "" role bias group -1 left bm$j right $bottom gate ibias lconn link rconn c0 gconn c0 drain $bottomdrain]
        if {$top ni $c1} {lappend c1 $top}
        if {$bottom ni $c0} {lappend c0 $bottom}
    }
    lassign [dummy_columns $rail $dummies] lower upper
    lappend unit {*}$lower
    lappend cascode {*}$upper

    # channels
    set outs [outputs $ratio]
    set c1 [concat $c1 $outs]
    set c1 [lsearch -all -inline -not -exact $c1 $rail]
    lappend c1 $rail

    lassign [two_rows $unit $cascode $rail $w $l $wc $lc $dummies] rows stack
    return [dict create name $name kind mirror style cascode dev $dev w $w l $l wc $wc lc $lc ratio $ratio \
                dummies $dummies pattern $pattern bias $bias body $rail row $row \
                offsets [gastrostim::array::centroids $row [llength $ratio]] \
                rows $rows stack $stack channels [dict create c0 $c0 c1 $c1] \
                ports [concat [list $rail iin ibias] $outs]]
}

# dummy columns, lower and upper row
proc gastrostim::mirror::dummy_columns {rail n} {
    return [list [lrepeat $n [gastrostim::array::dummy $rail c0]] [lrepeat $n [gastrostim::array::dummy $rail c1]]]
}

# units under their upper row, dummy rows round them: {rows stack}
proc gastrostim::mirror::two_rows {unit upper rail w l wc lc dummies} {
    if {$dummies == 0} {
        return [list [list [dict create gate bottom slots $unit w $w l $l] \
                           [dict create gate top slots $upper w $wc l $lc]] {c0 0 1 c1}]
    }
    lassign [dummy_columns $rail [llength $unit]] below above
    return [list [list [dict create gate top slots $below w $w l $l] \
                       [dict create gate bottom slots $unit w $w l $l] \
                       [dict create gate top slots $upper w $wc l $lc] \
                       [dict create gate bottom slots $above w $wc l $lc]] {0 c0 1 2 c1 3}]
}

# BASIC
# One row of units with their gates on iin, the diode branch's drains on iin and group k's on
# outk, between dummy rows.
proc gastrostim::mirror::basic_desc {name dev w l ratio dummies pattern} {
    set rail [gastrostim::array::rail $dev]
    set row [gastrostim::array::pattern $ratio $pattern]
    set outs [outputs $ratio]

    # units
    set unit [lrepeat $dummies [gastrostim::array::dummy $rail c0]]
    foreach g $row {
        set out [expr {$g == 0 ? "iin" : "out$g"}]
        lappend unit [dict create name "" role unit group $g left $out right $rail gate iin lconn c0 rconn c0 gconn c0]
    }
    lappend unit {*}[lrepeat $dummies [gastrostim::array::dummy $rail c0]]

    # rows
    set channels [dict create c0 [concat [list $rail iin] $outs]]
    if {$dummies > 0} {
        set n [llength $unit]
        set rows [list [dict create gate top slots [lrepeat $n [gastrostim::array::dummy $rail c0]] w $w l $l] \
                      [dict create gate bottom slots $unit w $w l $l] \
                      [dict create gate bottom slots [lrepeat $n [gastrostim::array::dummy $rail c1]] w $w l $l]]
        set stack {0 c0 1 c1 2}
        dict set channels c1 [list $rail]
    } else {
        set rows [list [dict create gate bottom slots $unit w $w l $l]]
        set stack {c0 0}
    }
    return [dict create name $name kind mirror style basic dev $dev w $w l $l wc $w lc $l ratio $ratio \
                dummies $dummies pattern $pattern body $rail row $row \
                offsets [gastrostim::array::centroids $row [llength $ratio]] \
                rows $rows stack $stack channels $channels \
                ports [concat [list $rail iin] $outs]]
}

# IMPROVED WILSON
# The improved Wilson of Current Mode Analog to Digital Converters Based on Current
# Multiplication and Division Technique (M.Sc. thesis, Dokuz Eylul University, 2007), section
# 3.4, Figure 3.12, with more outputs. The diode branch's units (Q1) sit under upper devices
# (Q3) whose drain and gate are iin, so iin = Vgs + Vgs. Output 1 is the Wilson's own output:
# its units (Q2) are diodes on the gate line p, under upper devices (Q4) with their gates on
# iin. Every further output is units on p under upper devices on iin, so each output sees the
# same stack as Q4 and each unit the same Vds as Q1 and Q2 (one Vgs). The sources of the upper
# devices of the diode branch (q) and of output 1 (p) are joined by tracks, the others by links.
proc gastrostim::mirror::wilson_desc {name dev w l wc lc ratio dummies pattern} {
    set rail [gastrostim::array::rail $dev]
    set row [gastrostim::array::pattern $ratio $pattern]
    set outs [outputs $ratio]

    # units and upper devices
    lassign [dummy_columns $rail $dummies] unit upper
    set col $dummies
    foreach g $row {
        switch -- $g {
            0 {set mid q; set tracked 1; set out iin}
            1 {set mid p; set tracked 1; set out out1}
            default {set mid x$col; set tracked 0; set out out$g}
        }
        set lower_conn [expr {$tracked ? "c0" : "link"}]
        set upper_conn [expr {$tracked ? "c1" : "link"}]
        lappend unit [dict create name "" role unit group $g left $mid right $rail gate p lconn $lower_conn rconn c0 gconn c0]
        lappend upper [dict create name "" role cascode group $g left $mid right $out gate iin lconn $upper_conn rconn c1 gconn c1 drain right]
        incr col
    }
    lassign [dummy_columns $rail $dummies] lower higher
    lappend unit {*}$lower
    lappend upper {*}$higher

    set c0 [list $rail p q]
    set c1 [concat [list iin p q] $outs [list $rail]]
    lassign [two_rows $unit $upper $rail $w $l $wc $lc $dummies] rows stack
    return [dict create name $name kind mirror style wilson dev $dev w $w l $l wc $wc lc $lc ratio $ratio \
                dummies $dummies pattern $pattern body $rail row $row \
                offsets [gastrostim::array::centroids $row [llength $ratio]] \
                rows $rows stack $stack channels [dict create c0 $c0 c1 $c1] \
                ports [concat [list $rail iin] $outs]]
}
