# Tests of the layout library gastrostim, run in batch Magic with the kit's rc file by tests/lib/run.sh:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/lib/all.tcl
# Each test draws into a fresh output folder under $env(GASTROSTIM_TESTDIR).
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require gastrostim

set root [file normalize [file join [file dirname [info script]] .. ..]]
set testdir $::env(GASTROSTIM_TESTDIR)
set ::fresh 0
# a new, empty output folder
proc fresh {} {
    set d [file join $::testdir out[incr ::fresh]]
    file delete -force $d
    file mkdir $d
    gastrostim::output $d
    return $d
}
# the files in a folder, sorted
proc files {d} {lsort [lmap f [glob -nocomplain -directory $d *] {file tail $f}]}
# a .mag file without its timestamp and checkpaint (Magic's record of where DRC last ran):
# the geometry, labels and uses
proc geometry {path} {
    set f [open $path]; set t [read $f]; close $f
    set out {}
    set skip 0
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {set skip [expr {$layer eq "checkpaint"}]}
        if {$skip || [string match "timestamp *" $line]} continue
        lappend out $line
    }
    return [join $out \n]
}
# the error of a call, or "no error"
proc failure {script} {
    if {[catch {uplevel #0 $script} e]} {return $e}
    return "no error"
}
# a group's centroid offsets must lie within half a pitch, and on the centre for even groups
proc centroid_ok {groups offsets} {
    foreach g $groups o $offsets {
        if {abs($o) > 0.5 + 1e-9} {return "group of $g off by $o"}
        if {$g % 2 == 0 && abs($o) > 1e-9} {return "even group of $g off by $o"}
    }
    return ok
}

# ---- patterns -----------------------------------------------------------------------------

foreach groups {{1 1 2 4} {2 2 4 8} {1 3}} {
    test centroid-[join $groups -] "centroid pattern of {$groups}: offsets within half a pitch, even groups centred" -body {
        set row [gastrostim::array::pattern $groups centroid]
        set counts {}
        for {set k 0} {$k < [llength $groups]} {incr k} {lappend counts [llength [lsearch -all $row $k]]}
        list $counts [centroid_ok $groups [gastrostim::array::centroids $row [llength $groups]]]
    } -result [list $groups ok]
}

foreach groups {{8 4 2 2} {4 1 1 2} {2 1 1 4} {3 1} {1 1 1 3} {3 1 1 1} {5 3}} {
    test centroid-order-[join $groups -] "centroid pattern with unequal groups in another order, {$groups}" -body {
        set row [gastrostim::array::pattern $groups centroid]
        set counts {}
        for {set k 0} {$k < [llength $groups]} {incr k} {lappend counts [llength [lsearch -all $row $k]]}
        list $counts [centroid_ok $groups [gastrostim::array::centroids $row [llength $groups]]]
    } -result [list $groups ok]
}

test centroid-1124-row "the {1 1 2 4} row as drawn: 3 2 3 0 1 3 2 3" -body {
    gastrostim::array::pattern {1 1 2 4} centroid
} -result {3 2 3 0 1 3 2 3}

test centroid-offsets-drawn "a drawn mirror reports the offsets of its groups, in pitches" -body {
    fresh
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -name cc
    gastrostim::array::offsets cc
} -result {-0.5 0.5 0.0 0.0}

test centroid-offsets-hand "offsets of 3 2 3 0 1 3 2 3 by hand: group 0 at 3 -> 3-3.5 = -0.5; group 3 at 0 2 5 7 -> 3.5-3.5 = 0" -body {
    gastrostim::array::centroids {3 2 3 0 1 3 2 3} 4
} -result {-0.5 0.5 0.0 0.0}

test pattern-plain "plain pattern: group after group" -body {
    gastrostim::array::pattern {1 3} plain
} -result {0 1 1 1}

test pattern-interdigitated "interdigitated pattern: groups in turn" -body {
    gastrostim::array::pattern {2 3} interdigitated
} -result {0 1 0 1 1}

# ---- counts per style ---------------------------------------------------------------------

proc roles {cell} {
    set n [dict create unit 0 cascode 0 bias 0 dummy 0]
    foreach row [dict get $gastrostim::desc($cell) rows] {
        foreach slot [dict get $row slots] {
            set r [dict get $slot role]
            if {$r ne ""} {dict incr n $r}
        }
    }
    return $n
}
proc uses {path} {
    set f [open $path]; set t [read $f]; close $f
    return [llength [regexp -all -inline -line {^use } $t]]
}

test counts-per-style "unit, cascode, bias and dummy counts of each style (design review DR6)" -body {
    set d [fresh]
    set out {}
    # cascode {1 1 2 4}: 8 units, a second array of 8 cascode units, 6 bias units; 13 columns,
    # so 2 dummy rows of 13 and 1 dummy at each end of the 2 device rows: 26 + 4 = 30 dummies
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -dummies 1 -name cc
    lappend out cascode [roles cc] [uses [file join $d cc.mag]]
    # basic array of 8 (array -units 8): 8 units, 1 dummy each end, no dummy rows
    gastrostim::array -units 8 -dummies 1 -name aa
    lappend out array [roles aa] [uses [file join $d aa.mag]]
    # basic and wilson are not drawn yet
    lappend out basic [failure {gastrostim::mirror -style basic -name bb}]
    lappend out wilson [failure {gastrostim::mirror -style wilson -name ww}]
    set out
} -result {cascode {unit 8 cascode 8 bias 6 dummy 30} 52 array {unit 8 cascode 0 bias 0 dummy 2} 10 basic {gastrostim::mirror: -style basic is not drawn yet (only cascode is)} wilson {gastrostim::mirror: -style wilson is not drawn yet (only cascode is)}}

test counts-dummies-2 "two dummies a row end: 2 x (2 + 8 + 3 + 2) + 2 x 2 x 2 = 38 dummies" -body {
    fresh
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -dummies 2 -name cc2
    dict get [roles cc2] dummy
} -result 38

test cascode-size "-wc/-lc size the cascode row, its row-end dummies and the dummy row beside it; the rest stay W x L" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1 2 4} -w 3 -l 10 -wc 3 -lc 1 -name short
    set f [open [file join $d short.sch]]; set t [read $f]; close $f
    # 8 cascode + 3 bias (cascode row) + 2 row-end dummies + 13 dummy row = 26 short devices
    list [regexp -all {l=1u\n} $t] [regexp -all {l=10u\n} $t]
} -result {26 26}

# ---- ring ---------------------------------------------------------------------------------

# the rects of LAYER in a .mag, in um
proc rects {path layer} {
    set f [open $path]; set t [read $f]; close $f
    set out {}
    set cur ""
    set u 0.01
    foreach line [split $t \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} {set u [expr {0.01 * $ma / $mb}]; continue}
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend out [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
        }
    }
    return $out
}
proc covered {rs x y} {
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {return 1}
    }
    return 0
}
# walk the ring's centre line in steps of 0.05 um; every point must be on one of LAYERS
# (Magic saves Metal1 over a contact as the contact type, so Metal1 is metal1 or the contact)
proc closed {path layers ring} {
    set rs {}
    foreach layer $layers {lappend rs {*}[rects $path $layer]}
    lassign $ring x1 y1 x2 y2
    set gaps 0
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        if {![covered $rs $x $y1] || ![covered $rs $x $y2]} {incr gaps}
    }
    for {set y $y1} {$y <= $y2} {set y [expr {$y + 0.05}]} {
        if {![covered $rs $x1 $y] || ![covered $rs $x2 $y]} {incr gaps}
    }
    return $gaps
}

test ring-closed "a ring is one closed loop of tap, contact and Metal1" -body {
    set d [fresh]
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -name cc
    gastrostim::ring -type ptap -around cc -name rr
    set ring [dict get $gastrostim::desc(rr) ring]
    list [closed [file join $d rr.mag] hvpsubdiffcont $ring] [closed [file join $d rr.mag] {metal1 hvpsubdiffcont} $ring] \
         [expr {[llength [rects [file join $d rr.mag] hvpsubdiffcont]] > 0}]
} -result {0 0 1}

test ring-check-sees-gap "the closure walk finds a gap: one side of the ring dropped from the rects" -body {
    set d [fresh]
    gastrostim::mirror -style cascode -ratio {1 1} -name cc
    gastrostim::ring -type ptap -around cc -name rr
    set ring [dict get $gastrostim::desc(rr) ring]
    set rs [rects [file join $d rr.mag] metal1]
    lassign $ring x1 y1 x2 y2
    # keep only the rects that do not touch the left side
    set kept [lmap r $rs {expr {[lindex $r 0] <= $x1 && $x1 <= [lindex $r 2] ? [continue] : $r}}]
    set gaps 0
    for {set y $y1} {$y <= $y2} {set y [expr {$y + 0.05}]} {if {![covered $kept $x1 $y]} {incr gaps}}
    expr {$gaps > 0}
} -result 1

test ring-ntap-well "an ntap ring sits in an n-well that covers it and the cell inside" -body {
    set d [fresh]
    gastrostim::mirror -style cascode -dev sg13_hv_pmos -ratio {1 1} -name pc
    gastrostim::ring -type ntap -around pc -name pr
    set ring [dict get $gastrostim::desc(pr) ring]
    list [closed [file join $d pr.mag] hvnsubdiffcont $ring] [closed [file join $d pr.mag] nwell $ring]
} -result {0 0}

test ring-from-disk "a ring around a cell read from the output folder carries its ports and joins its rail" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name disk
    set inner [dict get $gastrostim::desc(disk) portxy]
    unset gastrostim::desc(disk)
    gastrostim::ring -type ptap -around disk -name diskring
    set outer [dict get $gastrostim::desc(diskring) portxy]
    list [dict get $gastrostim::desc(diskring) ports] [expr {$inner eq $outer}]
} -result {{vss iin ibias out1} 1}

# ---- files and names ----------------------------------------------------------------------

test files-per-call "each call writes CELL.mag, CELL.sch, CELL.sym (and the kit's device cells)" -body {
    set d [fresh]
    set a [gastrostim::array -units 4 -name aa]
    set m [gastrostim::mirror -ratio {1 1} -name mm]
    set r [gastrostim::ring -type ptap -around mm -name rr]
    set fs [files $d]
    set out {}
    foreach c [list $a $m $r] {
        foreach e {mag sch sym} {lappend out [expr {"$c.$e" in $fs}]}
    }
    list $out [llength [lsearch -all -glob $fs sg13_hv_nmos_*.mag]]
} -result {{1 1 1 1 1 1 1 1 1} 2}

test names-counter "without -name, a counter per kind names the cells: mirror0, array0, ring0 (the README's calls)" -body {
    fresh
    set out {}
    foreach k {mirror array ring} {set gastrostim::count($k) 0}
    foreach n [array names gastrostim::desc] {if {[regexp {^(mirror|array|ring)\d+$} $n]} {unset gastrostim::desc($n)}}
    lappend out [gastrostim::mirror -style cascode -dev sg13_hv_nmos -w 2 -l 4 -ratio {1 1 2 4} -dummies 1]
    lappend out [gastrostim::array  -units 8 -pattern centroid]
    lappend out [gastrostim::ring   -type ptap -around mirror0]
    lappend out [gastrostim::mirror -ratio {1 1}]
} -result {mirror0 array0 ring0 mirror1}

test names-independent-of-order "cells named by -name are the same whatever the order of the calls (DR6)" -body {
    set d1 [fresh]
    gastrostim::mirror -ratio {1 1 2 4} -name na
    gastrostim::ring -type ptap -around na -name ra
    gastrostim::mirror -ratio {1 3} -dev sg13_hv_pmos -name nb
    gastrostim::ring -type ntap -around nb -name rb
    set d2 [fresh]
    gastrostim::mirror -ratio {1 3} -dev sg13_hv_pmos -name nb
    gastrostim::ring -type ntap -around nb -name rb
    gastrostim::mirror -ratio {1 1 2 4} -name na
    gastrostim::ring -type ptap -around na -name ra
    set out {}
    foreach c {na ra nb rb} {
        lappend out [expr {[geometry [file join $d1 $c.mag]] eq [geometry [file join $d2 $c.mag]]}]
    }
    list [files $d1] $out
} -match glob -result {{na.mag na.sch na.sym nb.mag nb.sch nb.sym ra.mag ra.sch ra.sym rb.mag rb.sch rb.sym sg13_hv_nmos_* sg13_hv_pmos_*} {1 1 1 1}}

test identical-calls "two identical calls give identical geometry and identical schematic views" -body {
    set d1 [fresh]
    gastrostim::mirror -ratio {1 1 2 4} -dummies 1 -name same
    set d2 [fresh]
    gastrostim::mirror -ratio {1 1 2 4} -dummies 1 -name same
    set out {}
    lappend out [expr {[geometry [file join $d1 same.mag]] eq [geometry [file join $d2 same.mag]]}]
    foreach e {sch sym} {
        set f [open [file join $d1 same.$e]]; set a [read $f]; close $f
        set f [open [file join $d2 same.$e]]; set b [read $f]; close $f
        lappend out [expr {$a eq $b}]
    }
    set out
} -result {1 1 1}

test mirror-spec-cells-exist "cells/mirrors.tcl draws the specification's cells by name, each ringed cell holding its core (DR6)" -body {
    set d [fresh]
    set ::env(GASTROSTIM_VIEWS) $d
    gastrostim::output $d
    source [file join $::root cells mirrors.tcl]
    set out {}
    foreach c {mirror_n_cascode mirror_p_cascode} {
        foreach e {mag sch sym} {lappend out [file exists [file join $d $c.$e]] [file exists [file join $d ${c}_core.$e]]}
        set f [open [file join $d $c.mag]]; set t [read $f]; close $f
        lappend out [regexp -line "^use ${c}_core " $t]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# ---- bad options and values: one line naming it, no file written ---------------------------

set bad {
    style-unknown  {gastrostim::mirror -style folded -name x}           {gastrostim::mirror: -style must be one of basic, cascode, wilson, not 'folded'}
    dev-unknown    {gastrostim::mirror -dev nokit_nmos -name x}          {gastrostim::mirror: -dev must be one of sg13_hv_nmos, sg13_hv_pmos, not 'nokit_nmos'}
    pattern-unknown {gastrostim::mirror -pattern spiral -name x}         {gastrostim::mirror: -pattern must be one of centroid, interdigitated, plain, not 'spiral'}
    ratio-zero     {gastrostim::mirror -ratio {1 0 2} -name x}           {gastrostim::mirror: -ratio entries must be whole numbers of at least 1, not '0'}
    ratio-negative {gastrostim::mirror -ratio {1 -2} -name x}            {gastrostim::mirror: -ratio entries must be whole numbers of at least 1, not '-2'}
    ratio-one      {gastrostim::mirror -ratio {1} -name x}               {gastrostim::mirror: -ratio needs the diode branch and at least one output, not '1'}
    missing-value  {gastrostim::mirror -name x -ratio}                   {gastrostim::mirror: option -ratio needs a value}
    unknown-option {gastrostim::mirror -colour red}                      {gastrostim::mirror: unknown option '-colour' (options: -style -dev -w -l -wc -lc -ratio -dummies -pattern -bias -name)}
    w-negative     {gastrostim::mirror -w -3 -name x}                    {gastrostim::mirror: -w must be a number above 0, not '-3'}
    bias-odd       {gastrostim::mirror -bias 5 -name x}                  {gastrostim::mirror: -bias must be an even number of units, not '5'}
    lc-zero        {gastrostim::mirror -lc 0 -name x}                    {gastrostim::mirror: -lc must be a number above 0, not '0'}
    ring-nocell    {gastrostim::ring -type ptap -around nosuchcell}      {gastrostim::ring: no cell 'nosuchcell' (not drawn in this session, not in *)}
    ring-type      {gastrostim::ring -type deep -around x}               {gastrostim::ring: -type must be one of ptap, ntap, not 'deep'}
    ring-missing   {gastrostim::ring -type ptap -around}                 {gastrostim::ring: option -around needs a value}
    array-units    {gastrostim::array -units 0}                          {gastrostim::array: -units must be a whole number of at least 1, not '0'}
    array-pattern  {gastrostim::array -units 4 -pattern spiral}          {gastrostim::array: -pattern must be one of centroid, interdigitated, plain, not 'spiral'}
    array-groups   {gastrostim::array -units 4 -groups {1 2}}            {gastrostim::array: -groups {1 2} add up to 3, not -units 4}
    name-bad       {gastrostim::mirror -name 9lives}                     {gastrostim::mirror: -name must be letters, digits and _, starting with a letter, not '9lives'}
}
foreach {id script message} $bad {
    test bad-$id "bad option or value fails with one line naming it and writes no file: $script" -body {
        set d [fresh]
        set e [failure $script]
        list [string match $message $e] [llength [split $e \n]] [files $d] $e
    } -match glob -result [list 1 1 {} *]
}

cleanupTests
