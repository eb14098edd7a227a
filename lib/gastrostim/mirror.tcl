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
        gastrostim::fail $cmd "-wc and -lc size the upper row, which -style basic has not"
    }
    if {$style ne "cascode" && [lsearch -exact $arglist -bias] >= 0} {
        gastrostim::fail $cmd "-bias sets the cascode's bias stack, which -style $style has not"
    }
    if {$wc eq ""} {set wc $w; dict set o wc $w}
    if {$lc eq ""} {set lc $l; dict set o lc $l}
    gastrostim::choice $cmd dev $dev $gastrostim::device::kinds
    foreach option {w l wc lc} {
        gastrostim::number $cmd $option [set $option] 0
        gastrostim::device::within $cmd $option [set $option] $dev [string index $option 0]
    }
    gastrostim::choice $cmd pattern $pattern {centroid interdigitated plain}
    gastrostim::number $cmd dummies $dummies 0 1
    gastrostim::number $cmd bias $bias 2 1
    if {$bias % 2} {gastrostim::fail $cmd "-bias must be an even number of units, not '$bias'"}
    if {[llength $ratio] < 2} {
        gastrostim::fail $cmd "-ratio needs the diode branch and at least one output, not '$ratio'"
    }
    foreach r $ratio {
        if {![string is integer -strict $r] || $r < 1} {
            gastrostim::fail $cmd "-ratio entries must be whole numbers of at least 1, not '$r'"
        }
    }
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
    dict with o {}
    switch -- $style {
        basic   {set desc [basic_desc $name $dev $w $l $ratio $dummies $pattern]}
        cascode {set desc [cascode_desc $name $dev $w $l $wc $lc $ratio $dummies $pattern $bias]}
        wilson  {set desc [wilson_desc $name $dev $w $l $wc $lc $ratio $dummies $pattern]}
    }
    gastrostim::array::report $cmd $desc $ratio
    return [gastrostim::array::finish $desc $replace]
}

# WIDE-SWING CASCODE
# Row 0 holds the units of the pattern with their gates on iin, row 1 a cascode unit over each
# with its gate on ibias. The bias stack is K units in series at the right of the pattern, in
# K/2 columns of a cascode-size unit over a unit, every gate on ibias: with WC = W and LC = L,
# ibias sits at the Vgs of a unit at 1/K of its W/L, a few tenths of a volt above the unit
# row's saturation voltage. Dummies take D columns at each row end and a row below and above,
# every terminal on the rail.
proc gastrostim::mirror::cascode_desc {name dev w l wc lc ratio dummies pattern bias} {
    set rail [expr {$dev eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    set row [gastrostim::array::pattern $ratio $pattern]
    set nb [expr {$bias / 2}]
    set dummy [dict create name "" role dummy group -1 left $rail right $rail gate $rail]

    # bias chain, entering at the top of its first column and turning at each column
    set nodes [list ibias]
    for {set j 1} {$j < $nb} {incr j} {lappend nodes b$j}
    lappend nodes $rail
    set c0 [list $rail iin ibias]
    set c1 [list iin ibias]

    # unit and cascode rows
    lassign [dummy_columns $dummy $dummies] unit casc
    set col $dummies
    foreach g $row {
        set out [expr {$g == 0 ? "iin" : "out$g"}]
        lappend unit [dict create name "" role unit group $g left x$col right $rail gate iin lconn link rconn c0 gconn c0]
        lappend casc [dict create name "" role cascode group $g left x$col right $out gate ibias lconn link rconn c1 gconn c1 drain right]
        incr col
    }

    # bias stack
    for {set j 0} {$j < $nb} {incr j} {
        set in [lindex $nodes $j]
        set out [lindex $nodes [expr {$j + 1}]]
        if {$j % 2 == 0} {
            set top $in; set bottom $out
        } else {
            set top $out; set bottom $in
        }
        # drain on the end nearer ibias
        set tdrain [expr {$j % 2 == 0 ? "right" : "left"}]
        set bdrain [expr {$j % 2 == 0 ? "left" : "right"}]
        lappend casc [dict create name "" role bias group -1 left bm$j right $top gate ibias lconn link rconn c1 gconn c1 drain $tdrain]
        lappend unit [dict create name "" role bias group -1 left bm$j right $bottom gate ibias lconn link rconn c0 gconn c0 drain $bdrain]
        if {$top ni $c1} {lappend c1 $top}
        if {$bottom ni $c0} {lappend c0 $bottom}
    }

    lassign [dummy_columns $dummy $dummies] lower higher
    lappend unit {*}$lower
    lappend casc {*}$higher

    # channels
    set outs {}
    for {set k 1} {$k < [llength $ratio]} {incr k} {lappend outs out$k}
    set c1 [concat $c1 $outs]
    set c1 [lsearch -all -inline -not -exact $c1 $rail]
    lappend c1 $rail

    lassign [two_rows $unit $casc $dummy $w $l $wc $lc $dummies] rows stack
    return [dict create name $name kind mirror style cascode dev $dev w $w l $l wc $wc lc $lc ratio $ratio \
                dummies $dummies pattern $pattern bias $bias rail $rail body $rail row $row \
                offsets [gastrostim::array::centroids $row [llength $ratio]] \
                rows $rows stack $stack channels [dict create c0 $c0 c1 $c1] \
                ports [concat [list $rail iin ibias] $outs]]
}

# N dummy slots of the lower row and N of the upper row
proc gastrostim::mirror::dummy_columns {dummy n} {
    set lower {}
    set upper {}
    for {set d 0} {$d < $n} {incr d} {
        lappend lower [dict merge $dummy {lconn c0 rconn c0 gconn c0}]
        lappend upper [dict merge $dummy {lconn c1 rconn c1 gconn c1}]
    }
    return [list $lower $upper]
}

# the units under their upper row, with a row of dummies below and above when there are
# dummies; returns {rows stack}
proc gastrostim::mirror::two_rows {unit upper dummy w l wc lc dummies} {
    if {$dummies == 0} {
        return [list [list [dict create gate bottom slots $unit w $w l $l] \
                           [dict create gate top slots $upper w $wc l $lc]] {c0 0 1 c1}]
    }
    lassign [dummy_columns $dummy [llength $unit]] below above
    return [list [list [dict create gate top slots $below w $w l $l] \
                       [dict create gate bottom slots $unit w $w l $l] \
                       [dict create gate top slots $upper w $wc l $lc] \
                       [dict create gate bottom slots $above w $wc l $lc]] {0 c0 1 2 c1 3}]
}

# BASIC
# One row of units with their gates on iin: the diode branch's drains on iin, group k's on outk.
# Dummies take D columns at each row end and a row below and above.
proc gastrostim::mirror::basic_desc {name dev w l ratio dummies pattern} {
    set rail [expr {$dev eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    set row [gastrostim::array::pattern $ratio $pattern]
    set dummy [dict create name "" role dummy group -1 left $rail right $rail gate $rail]
    set outs {}
    for {set k 1} {$k < [llength $ratio]} {incr k} {lappend outs out$k}

    set unit {}
    for {set d 0} {$d < $dummies} {incr d} {lappend unit [dict merge $dummy {lconn c0 rconn c0 gconn c0}]}
    foreach g $row {
        set out [expr {$g == 0 ? "iin" : "out$g"}]
        lappend unit [dict create name "" role unit group $g left $out right $rail gate iin lconn c0 rconn c0 gconn c0]
    }
    for {set d 0} {$d < $dummies} {incr d} {lappend unit [dict merge $dummy {lconn c0 rconn c0 gconn c0}]}

    set c0 [concat [list $rail iin] $outs]
    set channels [dict create c0 $c0]
    if {$dummies > 0} {
        set below {}
        set above {}
        foreach slot $unit {
            lappend below [dict merge $dummy {lconn c0 rconn c0 gconn c0}]
            lappend above [dict merge $dummy {lconn c1 rconn c1 gconn c1}]
        }
        set rows [list [dict create gate top slots $below w $w l $l] \
                      [dict create gate bottom slots $unit w $w l $l] \
                      [dict create gate bottom slots $above w $w l $l]]
        set stack {0 c0 1 c1 2}
        dict set channels c1 [list $rail]
    } else {
        set rows [list [dict create gate bottom slots $unit w $w l $l]]
        set stack {c0 0}
    }
    return [dict create name $name kind mirror style basic dev $dev w $w l $l wc $w lc $l ratio $ratio \
                dummies $dummies pattern $pattern rail $rail body $rail row $row \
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
    set rail [expr {$dev eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    set row [gastrostim::array::pattern $ratio $pattern]
    set dummy [dict create name "" role dummy group -1 left $rail right $rail gate $rail]
    set outs {}
    for {set k 1} {$k < [llength $ratio]} {incr k} {lappend outs out$k}

    lassign [dummy_columns $dummy $dummies] unit upper
    set col $dummies
    foreach g $row {
        switch -- $g {
            0 {set mid q; set link c; set out iin}
            1 {set mid p; set link c; set out out1}
            default {set mid x$col; set link link; set out out$g}
        }
        set lconn0 [expr {$link eq "c" ? "c0" : "link"}]
        set lconn1 [expr {$link eq "c" ? "c1" : "link"}]
        lappend unit [dict create name "" role unit group $g left $mid right $rail gate p lconn $lconn0 rconn c0 gconn c0]
        lappend upper [dict create name "" role cascode group $g left $mid right $out gate iin lconn $lconn1 rconn c1 gconn c1 drain right]
        incr col
    }
    lassign [dummy_columns $dummy $dummies] lower higher
    lappend unit {*}$lower
    lappend upper {*}$higher

    set c0 [list $rail p q]
    set c1 [concat [list iin p q] $outs [list $rail]]
    lassign [two_rows $unit $upper $dummy $w $l $wc $lc $dummies] rows stack
    return [dict create name $name kind mirror style wilson dev $dev w $w l $l wc $wc lc $lc ratio $ratio \
                dummies $dummies pattern $pattern rail $rail body $rail row $row \
                offsets [gastrostim::array::centroids $row [llength $ratio]] \
                rows $rows stack $stack channels [dict create c0 $c0 c1 $c1] \
                ports [concat [list $rail iin] $outs]]
}
