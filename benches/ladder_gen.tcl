#!/usr/bin/env tclsh

set level_count 8
set opts [dict create views build/views out benches wiring benches/study/ladder_wiring.txt]

# SIZES
# W/L in um. The input path's 20/2 p devices are four 5/2 units each, because the library
# draws W up to 10 um and a 10 um unit row breaks the ring's latch-up distance.
set sizes [dict create \
    unit {3 10} casc {3 1} \
    in_n {10 4} in_ncasc {10 1} \
    in_p {5 2} in_pcasc {5 1} in_p_units 4 \
    pbias {3 10} nstack 6 pstack 2 \
    cx_w 20 cx_l 20 \
    keep 1 keep_dev {0.44 10} keep_series 3]
set defaults $sizes

proc usage {text} {
    puts stderr "ladder_gen: $text"
    puts stderr "usage: tclsh benches/ladder_gen.tcl ?-views DIR? ?-out DIR? ?-wiring FILE? ?-size KEY=VALUE ...?"
    puts stderr "Run from the project's root. Writes ladder_{ramp,step,window}_{basic,cascode,wilson}.sp into"
    puts stderr "the -out folder (default benches)."
    exit 1
}

for {set i 0} {$i < [llength $argv]} {incr i} {
    set key [lindex $argv $i]
    set value [lindex $argv [incr i]]
    if {$value eq ""} {usage "$key needs a value"}
    switch -- $key {
        -views - -out - -wiring {dict set opts [string range $key 1 end] $value}
        -size {
            if {![regexp {^([a-z_]+)=(.+)$} $value -> k v] || ![dict exists $sizes $k]} {
                usage "-size takes KEY=VALUE with KEY one of [join [dict keys $sizes] {, }], not '$value'"
            }
            dict set sizes $k $v
        }
        default {usage "unknown option '$key'"}
    }
}
dict with opts {}
if {[dict get $sizes keep] ni {0 1}} {usage "keep takes 0 or 1, not '[dict get $sizes keep]'"}

# sizes that differ from the defaults, named in every deck's header
set changed {}
dict for {k v} $sizes {
    if {$v ne [dict get $defaults $k]} {lappend changed "-size $k=$v"}
}

# WIRING
# The capacitances printed by benches/study/ladder_wiring.sh: "cap CELL NET NET fF",
# "route n|p K UM fF", "local K UM fF" and "row UM fF".
if {[catch {open $wiring} f]} {usage "cannot read the wiring file $wiring"}
set wiring_text [read $f]
close $f
set wiring_head [string trimleft [lindex [split $wiring_text \n] 0] "# "]
set caps {}
set routes [dict create]
set locals [dict create]
set row ""
set cmp_nk ""
foreach line [split $wiring_text \n] {
    switch -- [lindex $line 0] {
        comparator_nk {set cmp_nk [lindex $line 1]}
        cap   {lappend caps [lrange $line 1 4]}
        route {dict set routes [lindex $line 1],[lindex $line 2] [lindex $line 4]}
        local {dict set locals [lindex $line 1] [lindex $line 3]}
        row   {set row [lindex $line 2]}
    }
}
if {[llength $caps] == 0 || [dict size $routes] != 2 * $level_count || [dict size $locals] != $level_count
        || $row eq "" || $cmp_nk eq ""} {
    usage "$wiring lacks caps, [expr {2 * $level_count}] routes, $level_count local wires, the row or the comparator's nk line"
}

# NETLIST PIECES

proc nmos {name d g s w l} {return "$name $d $g $s 0 sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1"}
proc pmos {name d g s w l} {return "$name $d $g $s vdd sg13_hv_pmos w=${w}u l=${l}u ng=1 m=1"}
proc size {key} {return [dict get $::sizes $key]}

# COUNT devices of SIZE (W/L) in series from DRAIN to RAIL, gates on GATE, inner nets MID1 ...
proc stack {name drain gate rail kind mid size count} {
    lassign $size w l
    set out {}
    for {set j 1} {$j <= $count} {incr j} {
        set d [expr {$j == 1 ? $drain : "$mid[expr {$j - 1}]"}]
        set s [expr {$j == $count ? $rail : "$mid$j"}]
        lappend out [$kind $name$j $d $gate $s $w $l]
    }
    return $out
}

# one unit output of the reference on p, cascoded on LINE unless LINE is ""
proc unit_out {name drain line} {
    lassign [size unit] w l
    lassign [size casc] wc lc
    if {$line eq ""} {return [list [nmos XM$name $drain p 0 $w $l]]}
    return [list [nmos XM$name ${name}s p 0 $w $l] [nmos XM${name}c $drain $line ${name}s $wc $lc]]
}

proc reference {style} {
    lassign [size unit] w l
    lassign [size casc] wc lc
    set out {}
    switch -- $style {
        basic {
            lappend out "* reference diode, IREF into p"
            lappend out [nmos XMref p p 0 $w $l]
        }
        cascode {
            lappend out "* reference diode under its cascode, IREF into p"
            lappend out [nmos XMref r0 p 0 $w $l]
            lappend out [nmos XMrefc p cas r0 $wc $lc]
            lappend out "* cascode line: six units in series as the library draws them, cascode size over unit size"
            lappend out [nmos XMb1 cas cas b0 $wc $lc]
            lappend out [nmos XMb2 b0 cas b1 $w $l]
            lappend out [nmos XMb3 b1 cas b2 $w $l]
            lappend out [nmos XMb4 b2 cas b3 $wc $lc]
            lappend out [nmos XMb5 b3 cas b4 $wc $lc]
            lappend out [nmos XMb6 b4 cas 0 $w $l]
        }
        wilson {
            lappend out "* improved Wilson, IREF into x: Q1, Q3 the diode branch, Q2 the diode on p under Q4"
            lappend out [nmos XMq3 x x q $wc $lc]
            lappend out [nmos XMq1 q p 0 $w $l]
            lappend out [nmos XMq4 vdd x p $wc $lc]
            lappend out [nmos XMq2 p p 0 $w $l]
            lappend out "* compensation of x, a MIM capacitor of the kit"
            lappend out "XCx x 0 cap_cmim w={cx_w} l={cx_l}"
        }
    }
    return $out
}

proc casline {style} {
    return [dict get {basic "" cascode cas wilson x} $style]
}

proc bias {style} {
    set line [casline $style]
    set out {}
    lappend out "* comparator bias fed from a unit output"
    lappend out {*}[unit_out ub1 vlim $line]
    lappend out "Xcb vdd 0 vlim vclamp comparator_bias"
    if {$style eq "basic" && ![size keep]} {return $out}

    lassign [size pbias] wp lp
    lassign [size unit] w l
    lappend out "* p bias diode from a plain unit output, so that no line feeds its own bias"
    lappend out {*}[unit_out ub3 pb ""]
    lappend out [pmos XMpb pb pb vdd $wp $lp]
    if {[size keep]} {
        lappend out "* keep-alive current into the input pin from the p bias diode, taken off again at each node"
        lappend out {*}[stack XMka inp pb vdd pmos ka [size keep_dev] [size keep_series]]
    }
    if {$style eq "basic"} {return $out}
    if {$style eq "cascode"} {
        lappend out [pmos XMpb1 cas pb vdd $wp $lp]
    }
    lappend out "* input n cascode line: [size nstack] units in series"
    lappend out [pmos XMpb2 vbn pb vdd $wp $lp]
    lappend out {*}[stack XMbn vbn vbn 0 nmos bn [list $w $l] [size nstack]]
    lappend out "* input p cascode line: [size pstack] p units in series, sunk by a unit output"
    lappend out {*}[unit_out ub2 vbp $line]
    lappend out {*}[stack XMbp vbp vbp vdd pmos bp [list $wp $lp] [size pstack]]
    return $out
}

# the input p device on the gate line pd, [size in_p_units] units, with its cascode if CASC
proc pdevice {name drain casc} {
    lassign [size in_p] w l
    lassign [size in_pcasc] wc lc
    set out {}
    set mid [expr {$casc ? "pp$name" : $drain}]
    for {set j 1} {$j <= [size in_p_units]} {incr j} {
        lappend out [pmos XMp${name}_$j $mid pd vdd $w $l]
    }
    if {$casc} {
        for {set j 1} {$j <= [size in_p_units]} {incr j} {
            lappend out [pmos XMp${name}c_$j $drain vbp $mid $wc $lc]
        }
    }
    return $out
}

proc input {style} {
    lassign [size in_n] w l
    lassign [size in_ncasc] wc lc
    set casc [expr {$style ne "basic"}]
    set out {}
    lappend out "* n diode on the input pin and one n output into the p diode"
    if {$casc} {
        lappend out [nmos XMn0 nn0 inp 0 $w $l] [nmos XMn0c inp vbn nn0 $wc $lc]
        lappend out [nmos XMn1 nn1 inp 0 $w $l] [nmos XMn1c pd vbn nn1 $wc $lc]
    } else {
        lappend out [nmos XMn0 inp inp 0 $w $l] [nmos XMn1 pd inp 0 $w $l]
    }
    lappend out "* p diode and the eight copies on one gate line"
    lappend out {*}[pdevice 0 pd $casc]
    for {set k 1} {$k <= $::level_count} {incr k} {
        lappend out {*}[pdevice $k ncp$k $casc]
    }
    return $out
}

proc levels {style} {
    lassign [size unit] w l
    lassign [size casc] wc lc
    set line [casline $style]
    set out {}
    for {set k 1} {$k <= $::level_count} {incr k} {
        lappend out "* level $k"
        set units [expr {$line eq "" ? "nsk$k" : "s$k"}]
        for {set j 1} {$j <= $k} {incr j} {
            lappend out [nmos XMu${k}_$j $units p 0 $w $l]
        }
        if {$line ne ""} {
            for {set j 1} {$j <= $k} {incr j} {
                lappend out [nmos XMc${k}_$j nsk$k $line s$k $wc $lc]
            }
        }
        if {[size keep]} {
            lappend out {*}[stack XMkk${k}_ n$k p 0 nmos kk${k}_ [size keep_dev] [size keep_series]]
        }
        lappend out "vms$k n$k nsk$k 0"
        lappend out "vmc$k ncp$k n$k 0"
        lappend out "Xcmp$k vdd 0 vclamp vlim n$k d$k comparator"
    }
    return $out
}

# extracted nets of the drawn arrays, by style
proc mapnet {style cell net} {
    if {$net in {0 vss sub}} {return 0}
    if {$net eq "vdd"} {return vdd}
    if {$net eq "iin"} {return [expr {$cell eq "ladder_n_array" ? "p" : "pd"}]}
    if {[regexp {^out([1-9][0-9]*)$} $net -> k] && $k <= $::level_count} {
        if {$style eq "basic"} {return n$k}
        return [expr {$cell eq "ladder_n_array" ? "s$k" : "pp$k"}]
    }
    error "unknown extracted net $net of $cell"
}

proc wires {style} {
    global caps routes locals row wiring wiring_head cmp_nk level_count
    set out {}
    lappend out "* WIRING"
    lappend out "* From $wiring, $wiring_head."
    lappend out "* Extracted nets of the drawn unit array (ladder_n_array) and input array (ladder_p_input),"
    lappend out "* Magic ext2spice with coupling and ground capacitance:"
    set n 0
    foreach c $caps {
        lassign $c cell a b ff
        set na [mapnet $style $cell $a]
        set nb [mapnet $style $cell $b]
        if {$na eq $nb} continue
        lappend out "Cx[incr n] $na $nb ${ff}f"
    }
    set far [expr {$style eq "basic" ? "the comparator nodes" : "the cascode sources"}]
    lappend out "* routes from the arrays to the comparator row, estimated from the drawn sizes at 0.2 fF/um;"
    lappend out "* in this style they land on $far"
    for {set k 1} {$k <= $level_count} {incr k} {
        set ns [expr {$style eq "basic" ? "n$k" : "s$k"}]
        set ps [expr {$style eq "basic" ? "n$k" : "pp$k"}]
        lappend out "Crn$k $ns 0 [dict get $routes n,$k]f"
        lappend out "Crp$k $ps 0 [dict get $routes p,$k]f"
    }
    lappend out "* each node's wire from its cascodes to the comparator's pin, estimated the same way"
    for {set k 1} {$k <= $level_count} {incr k} {
        lappend out "Cln$k n$k 0 [dict get $locals $k]f"
    }
    if {$cmp_nk eq "none"} {
        lappend out "* the comparator's own wiring on nk: not extracted yet, none here"
    } else {
        lappend out "* the comparator's own wiring on nk, every capacitor of its extracted netlist on nk taken to"
        lappend out "* ground (signoff extract signoff/comparator.toml comparator)"
        for {set k 1} {$k <= $level_count} {incr k} {
            lappend out "Ccmp$k n$k 0 ${cmp_nk}f"
        }
    }
    lappend out "* bias lines along the comparator row, estimated the same way"
    set lines {vclamp vlim}
    if {$style eq "cascode"} {lappend lines cas vbp}
    if {$style eq "wilson"} {lappend lines x vbp}
    foreach n $lines {
        lappend out "Crow_$n $n 0 ${row}f"
    }
    return $out
}

proc netlist {style} {
    set out {}
    lappend out "* REFERENCE"
    lappend out {*}[reference $style]
    lappend out "" "* BIAS"
    lappend out {*}[bias $style]
    lappend out "" "* INPUT PATH"
    lappend out {*}[input $style]
    lappend out "" "* LADDER"
    lappend out "* Level k: k units on p, each under a cascode of its own beside the comparator in the"
    lappend out "* cascode styles. vms measures the sink and vmc the copy."
    lappend out {*}[levels $style]
    lappend out ""
    lappend out {*}[wires $style]
    return $out
}

proc header {deck style what} {
    global views
    set out {}
    lappend out "$deck: $what, $style ladder"
    lappend out ""
    if {[llength $::changed] == 0} {
        lappend out "* Generated by benches/ladder_gen.tcl from $::wiring. Edit the generator,"
        lappend out "* not this file."
    } else {
        lappend out "* Generated by benches/ladder_gen.tcl from $::wiring,"
        lappend out "* with [join $::changed]. Edit the generator, not this file."
    }
    lappend out ""
    lappend out "* corner and supply, replaced by benches/rerun.sh"
    lappend out ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"
    lappend out ".param vdd_v=3.3"
    lappend out ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
    lappend out ".temp 37"
    lappend out ".option method=gear reltol=1e-4"
    if {$style eq "wilson"} {
        lappend out ".param cx_w=[size cx_w]u cx_l=[size cx_l]u"
    }
    lappend out ""
    lappend out "* COMPARATOR CELLS"
    lappend out ".include $views/comparator.spice"
    lappend out ".include $views/comparator_bias.spice"
    lappend out ""
    lappend out "* SUPPLY AND DRIVE"
    lappend out "* vdd feeds the converter alone. IREF and IIN are ideal and come from vsrc. ctl in V is Iin"
    lappend out "* in uA, and the control files set its sweep or waveform."
    lappend out "vdd vdd 0 {vdd_v}"
    lappend out "vsrc src 0 {vdd_v}"
    set ref [dict get {basic p cascode p wilson x} $style]
    lappend out "iref src $ref dc 1u pwl(0 1u 1 1u)"
    lappend out "vctl ctl 0 dc 0 pwl(0 0 1 0)"
    lappend out "gin src inp ctl 0 1u"
    lappend out ""
    return $out
}

proc kicklines {style} {
    set flags [dict get {basic {0 0 0} cascode {0 1 1} wilson {1 0 1}} $style]
    lassign $flags x cas vb
    return [list ".csparam kick_x = $x" ".csparam kick_cas = $cas" ".csparam kick_vbp = $vb" ".csparam kick_vbn = $vb"]
}

proc write {file lines} {
    set f [open $file w]
    puts $f [join $lines \n]
    close $f
}

if {[catch {file mkdir $out}]} {usage "cannot make the folder $out"}
foreach style {basic cascode wilson} {
    set net [netlist $style]

    set deck ladder_ramp_$style
    set lines [header $deck $style "thresholds, lag on a 0.9 uA/us ramp and bias-line kicks, IREF step"]
    lappend lines {*}$net "" "* MEASUREMENT"
    lappend lines ".csparam ramp_ua_per_us = 0.9" ".csparam ramp_from_ua = 0" ".csparam lag_budget_lsb = 0.3" {*}[kicklines $style]
    lappend lines ".csparam iref_step_ua = 0.02"
    lappend lines "* whether the nodes carry the keep-alive stacks, for study/ladder_hand.ctl" ".csparam keep_alive = [size keep]"
    lappend lines ".include benches/measure/ladder_dc.ctl"
    lappend lines ".include benches/measure/ladder_ramp.ctl"
    lappend lines ".include benches/measure/ladder_iref.ctl" "" ".end"
    write [file join $out $deck.sp] $lines

    set deck ladder_step_$style
    set lines [header $deck $style "1-LSB input steps across each threshold"]
    lappend lines {*}$net "" "* MEASUREMENT"
    lappend lines ".include benches/measure/ladder_step.ctl" "" ".end"
    write [file join $out $deck.sp] $lines

    set deck ladder_window_$style
    set lines [header $deck $style "node window and copy error at each level's own current"]
    lappend lines {*}$net "" "* NODES FORCED"
    lappend lines "* Every comparator node follows vforce, which the control file sweeps."
    lappend lines "vforce force 0 0"
    for {set k 1} {$k <= $level_count} {incr k} {lappend lines "Ef$k n$k 0 force 0 1"}
    lappend lines "" "* MEASUREMENT"
    lappend lines ".include benches/measure/ladder_window.ctl" "" ".end"
    write [file join $out $deck.sp] $lines
}
