# mirror -- a ratioed current mirror on one common-centroid unit array.
#
#   gastrostim::mirror -style cascode -dev sg13_hv_nmos|sg13_hv_pmos -w W -l L -ratio {r0 r1 ...}
#                      ?-wc WC? ?-lc LC? ?-dummies D? ?-pattern centroid|interdigitated|plain?
#                      ?-bias K? ?-name NAME?
# r0 is the diode branch and r1 ... the outputs, in unit devices. Returns the cell name.
#
# cascode (wide-swing, low-voltage cascode with its own bias branch; thesis "Current Mode Analog
# to Digital Converters Based on Current Multiplication and Division Technique", §3.3 and Figure
# 3.8 for the stacked form that this one replaces, architecture §1 and §4.2):
#   row 0  one unit per ratio unit (the pattern), gate on iin, source on the rail
#   row 1  one cascode unit over each unit, gate on ibias; the diode branch's cascode drain is iin,
#          group k's drains are outk. Cascode units are WC x LC (default W x L): a cascode's
#          mismatch hardly reaches the output current, so it may be short, which cuts the channel
#          charge that a converter node must move before it trips (design review case R4.1)
#   bias   K units in series (K/2 columns of two, at the right of the pattern: one cascode-size
#          unit over one unit each), every gate on ibias, from ibias to the rail: with WC = W and
#          LC = L, ibias = Vgs of a unit at 1/K of its W/L, which keeps the unit row's Vds a few
#          tenths of a volt above its saturation voltage
#   dummies D columns at each row end and a dummy row below and above; every terminal on the rail
# Ports, in order: the rail (vss for nmos, vdd for pmos), iin, ibias, out1 ... outN.
# An nmos cell sinks: iin, ibias and the outputs take current in; a pmos cell sources it.
# Units: W x L each; the array holds sum(r) units, as many cascode units, K bias units and the
# dummies (the dummy row and row-end dummies beside the cascode row are cascode-size).
# basic and wilson are not drawn yet.

namespace eval gastrostim::mirror {}

proc gastrostim::mirror {args} {
    set cmd gastrostim::mirror
    set o [gastrostim::options $cmd {style cascode dev sg13_hv_nmos w 3 l 10 wc "" lc "" ratio {1 1 2 4} dummies 1 pattern centroid bias 6 name ""} $args]
    dict with o {}
    if {$wc eq ""} {set wc $w}
    if {$lc eq ""} {set lc $l}
    gastrostim::choice $cmd style $style {basic cascode wilson}
    gastrostim::choice $cmd dev $dev $gastrostim::device::kinds
    gastrostim::number $cmd w $w 0
    gastrostim::number $cmd l $l 0
    gastrostim::number $cmd wc $wc 0
    gastrostim::number $cmd lc $lc 0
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
    if {$style ne "cascode"} {
        gastrostim::fail $cmd "-style $style is not drawn yet (only cascode is)"
    }
    set name [gastrostim::newname $cmd mirror $name]
    set desc [gastrostim::mirror::cascode_desc $name $dev $w $l $wc $lc $ratio $dummies $pattern $bias]
    return [gastrostim::array::finish $desc]
}

# the description of a wide-swing cascode mirror
proc gastrostim::mirror::cascode_desc {name dev w l wc lc ratio dummies pattern bias} {
    set rail [expr {$dev eq "sg13_hv_nmos" ? "vss" : "vdd"}]
    set row [gastrostim::array::pattern $ratio $pattern]
    set nb [expr {$bias / 2}]
    set dummy [dict create name "" role dummy group -1 left $rail right $rail gate $rail]
    set none [dict create name "" role "" group -1 left "" right "" gate "" lconn "" rconn "" gconn ""]
    # bias chain: node(0) = ibias enters column 0 at the top; each column turns the chain round
    set nodes [list ibias]
    for {set j 1} {$j < $nb} {incr j} {lappend nodes b$j}
    lappend nodes $rail
    set c0 [list $rail iin ibias]
    set c1 [list iin ibias]
    set unit {}
    set casc {}
    set d0 {}
    set d1 {}
    for {set d 0} {$d < $dummies} {incr d} {
        lappend unit [dict merge $dummy {lconn c0 rconn c0 gconn c0}]
        lappend casc [dict merge $dummy {lconn c1 rconn c1 gconn c1}]
    }
    set col $dummies
    foreach g $row {
        set out [expr {$g == 0 ? "iin" : "out$g"}]
        lappend unit [dict create name "" role unit group $g left x$col right $rail gate iin lconn link rconn c0 gconn c0]
        lappend casc [dict create name "" role cascode group $g left x$col right $out gate ibias lconn link rconn c1 gconn c1 drain right]
        incr col
    }
    for {set j 0} {$j < $nb} {incr j} {
        set in [lindex $nodes $j]
        set out [lindex $nodes [expr {$j + 1}]]
        if {$j % 2 == 0} {
            set top $in; set bottom $out
        } else {
            set top $out; set bottom $in
        }
        # the drain is the end nearer ibias: the right strip where the chain enters, else the link
        set tdrain [expr {$j % 2 == 0 ? "right" : "left"}]
        set bdrain [expr {$j % 2 == 0 ? "left" : "right"}]
        lappend casc [dict create name "" role bias group -1 left bm$j right $top gate ibias lconn link rconn c1 gconn c1 drain $tdrain]
        lappend unit [dict create name "" role bias group -1 left bm$j right $bottom gate ibias lconn link rconn c0 gconn c0 drain $bdrain]
        if {$top ni $c1} {lappend c1 $top}
        if {$bottom ni $c0} {lappend c0 $bottom}
    }
    for {set d 0} {$d < $dummies} {incr d} {
        lappend unit [dict merge $dummy {lconn c0 rconn c0 gconn c0}]
        lappend casc [dict merge $dummy {lconn c1 rconn c1 gconn c1}]
    }
    set outs {}
    for {set k 1} {$k < [llength $ratio]} {incr k} {lappend outs out$k}
    set c1 [concat $c1 $outs]
    set c1 [lsearch -all -inline -not -exact $c1 $rail]
    lappend c1 $rail
    set rows {}
    if {$dummies > 0} {
        set ncol [llength $unit]
        set below {}
        set above {}
        for {set c 0} {$c < $ncol} {incr c} {
            lappend below [dict merge $dummy {lconn c0 rconn c0 gconn c0}]
            lappend above [dict merge $dummy {lconn c1 rconn c1 gconn c1}]
        }
        lappend rows [dict create gate top slots $below w $w l $l]
        lappend rows [dict create gate bottom slots $unit w $w l $l]
        lappend rows [dict create gate top slots $casc w $wc l $lc]
        lappend rows [dict create gate bottom slots $above w $wc l $lc]
        set stack {0 c0 1 2 c1 3}
    } else {
        lappend rows [dict create gate bottom slots $unit w $w l $l]
        lappend rows [dict create gate top slots $casc w $wc l $lc]
        set stack {c0 0 1 c1}
    }
    return [dict create name $name kind mirror style cascode dev $dev w $w l $l wc $wc lc $lc ratio $ratio \
                dummies $dummies pattern $pattern bias $bias rail $rail body $rail row $row \
                offsets [gastrostim::array::centroids $row [llength $ratio]] \
                rows $rows stack $stack channels [dict create c0 $c0 c1 $c1] \
                ports [concat [list $rail iin ibias] $outs]]
}
