namespace eval gastrostim::comparator {
    # size pair: device, cells, what it sizes
    variable sizes {
        f  {sg13_hv_nmos core "the comparator's follower"}
        l  {sg13_hv_pmos both "the limiter"}
        p1 {sg13_hv_pmos both "the first inverter's p switch"}
        n1 {sg13_hv_nmos both "the first inverter's n stack"}
        p2 {sg13_hv_pmos core "the comparator's output inverter"}
        n2 {sg13_hv_nmos core "the comparator's output inverter"}
        r  {sg13_hv_nmos bias "the bias cell's follower replica"}
        s  {sg13_hv_pmos bias "the bias cell's replica source pair"}
    }
}

# THE COMPARATOR CALL

proc gastrostim::comparator::defaults {} {
    return {wf 1 lf 1 wl 8.8 ll 10 wp1 0.44 lp1 1 wn1 0.44 ln1 10 wp2 0.44 lp2 0.64 wn2 0.44 ln2 0.64
            wr 10 lr 1 replicas 30 ws 0.44 ls 10 name ""}
}

proc gastrostim::comparator::check {cmd varname arglist} {
    upvar 1 $varname o
    variable sizes
    set cell [expr {[dict get $o bias] ? "bias" : "core"}]

    # options of the other cell
    foreach {key spec} $sizes {
        lassign $spec dev where what
        if {$where eq "both" || $where eq $cell} continue
        foreach option [list w$key l$key] {
            if {[lsearch -exact $arglist -$option] < 0} continue
            if {$cell eq "bias"} {
                gastrostim::fail $cmd "-$option sizes $what, which -bias does not draw"
            }
            gastrostim::fail $cmd "-$option sizes $what; give -bias to draw that cell"
        }
    }
    if {$cell eq "core" && [lsearch -exact $arglist -replicas] >= 0} {
        gastrostim::fail $cmd "-replicas counts the bias cell's follower replica; give -bias to draw that cell"
    }

    # sizes
    foreach {key spec} $sizes {
        lassign $spec dev where
        if {$where ne "both" && $where ne $cell} continue
        foreach option [list w$key l$key] {
            set value [dict get $o $option]
            gastrostim::number $cmd $option $value 0
            gastrostim::device::within $cmd $option $value $dev [string index $option 0]
        }
        gastrostim::device::routable $cmd w$key l$key $dev [dict get $o w$key] [dict get $o l$key]
    }
    if {$cell eq "bias"} {gastrostim::number $cmd replicas [dict get $o replicas] 1 1}
    set kind [expr {$cell eq "bias" ? "comparator_bias" : "comparator"}]
    dict set o name [gastrostim::newname $cmd $kind [dict get $o name] [dict get $o replace]]
}

proc gastrostim::comparator {args} {
    set cmd gastrostim::comparator
    set o [gastrostim::options $cmd [comparator::defaults] $args {bias replace}]
    comparator::check $cmd o $args
    return [comparator::draw $cmd $o]
}

proc gastrostim::comparator::draw {cmd o} {
    if {[dict get $o bias]} {
        set desc [bias_desc $o]
    } else {
        set desc [core_desc $o]
    }
    set counts [dict create sg13_hv_nmos 0 sg13_hv_pmos 0]
    foreach row [dict get $desc rows] {
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ne ""} {dict incr counts [dict get $row dev]}
        }
    }
    set n [dict get $counts sg13_hv_nmos]
    set p [dict get $counts sg13_hv_pmos]
    puts "$cmd: [dict get $desc name]: [expr {$n + $p}] devices ($n sg13_hv_nmos, $p sg13_hv_pmos) in [llength [dict get $desc rows]] rows, the p rows in one n-well tied to vdd inside the cell"
    return [gastrostim::array::finish $cmd $desc [dict get $o replace]]
}

# device slot, drain left by default
proc gastrostim::comparator::slot {role left gate right lconn gconn rconn {drain left}} {
    return [dict create name "" role $role group -1 left $left right $right gate $gate \
                lconn $lconn rconn $rconn gconn $gconn drain $drain]
}

proc gastrostim::comparator::row {dev gate w l slots} {
    return [dict create gate $gate slots $slots w $w l $l dev $dev body [gastrostim::array::rail $dev]]
}

# COMPARATOR
# n rows at the bottom, p rows above in one n-well band with its tap below the switch. The
# n stack's middle node n1m has a track; the limiter's drain m is linked to the switch above
# it. Each channel holds the nets of the row below it under those of the row above, so the
# stubs of the two rows never meet but on a net they share.
proc gastrostim::comparator::core_desc {o} {
    dict with o {}
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    set rows [list \
        [row $n bottom $wn1 $ln1 [list [slot stack vss nk n1m c0 c0 c1 right] [slot stack n1m nk o1 c1 c0 c1 right]]] \
        [row $n bottom $wf $lf [list [slot follower vdd vclamp nk c2 c1 c2]]] \
        [row $n top $wn2 $ln2 [list [slot output dk o1 vss c3 c3 c2]]] \
        [row $p top $wp2 $lp2 [list [slot output dk o1 vdd c3 c4 c3]]] \
        [row $p bottom $wp1 $lp1 [list [slot switch o1 nk m c4 c4 link]]] \
        [row $p top $wl $ll [list [slot limiter vdd vlim m c5 c5 link right]]]]
    set channels [dict create c0 {vss nk} c1 {n1m o1 vclamp} c2 {vdd nk vss} c3 {o1 dk vdd} c4 {o1 nk} c5 {vdd vlim}]
    return [dict create name $name kind comparator dev $n body vss \
                about "comparator: follower W=${wf}u L=${lf}u, limiter W=${wl}u L=${ll}u, first inverter p W=${wp1}u L=${lp1}u and n stack 2 x W=${wn1}u L=${ln1}u, output inverter p W=${wp2}u L=${lp2}u n W=${wn2}u L=${ln2}u" \
                columns row rows $rows stack {c0 0 c1 1 c2 2 c3 3 c4 t0 4 5 c5} channels $channels \
                taps {t0 vdd} ports {vdd vss vclamp vlim nk dk}]
}

# BIAS
# The follower replica's REPLICAS devices fill the bottom row, under the replica of the n
# stack (middle node d1m on a track). The p rows hold the replica source pair (middle node
# p2m on a track), the replica of the switch and the two limiter copies, the switch linked
# to the limiter copy on mr; the band's tap lies below the switch.
proc gastrostim::comparator::bias_desc {o} {
    dict with o {}
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    set followers {}
    for {set i 0} {$i < $replicas} {incr i} {lappend followers [slot replica vclamp vclamp a c0 c0 c1]}
    set rows [list \
        [row $n bottom $wr $lr $followers] \
        [row $n bottom $wn1 $ln1 [list [slot stack vss a d1m c2 c1 c2 right] [slot stack d1m a a c2 c1 c1 right]]] \
        [row $p top $ws $ls [list [slot source vdd vlim p2m c2 c3 c2 right] [slot source p2m vlim vclamp c2 c3 c2 right]]] \
        [row $p bottom $wp1 $lp1 [list [slot switch a a mr c3 c3 link]]] \
        [row $p top $wl $ll [list [slot limiter vdd vlim mr c4 c4 link right] [slot limiter vdd vlim vlim c4 c4 c4 right]]]]
    set channels [dict create c0 {vclamp} c1 {a} c2 {vss d1m vdd p2m vclamp} c3 {vlim a} c4 {vdd vlim}]
    return [dict create name $name kind comparator dev $n body vss \
                about "comparator bias: limiter copies 2 x W=${wl}u L=${ll}u, switch copy W=${wp1}u L=${lp1}u, n stack copy 2 x W=${wn1}u L=${ln1}u, replica source pair 2 x W=${ws}u L=${ls}u, follower replica $replicas x W=${wr}u L=${lr}u" \
                columns row rows $rows stack {c0 0 c1 1 c2 2 c3 t0 3 4 c4} channels $channels \
                taps {t0 vdd} ports {vdd vss vlim vclamp} count [list replicas $replicas]]
}
