package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require gastrostim

set root [file normalize [file join [file dirname [info script]] .. ..]]
set testdir $::env(GASTROSTIM_TESTDIR)
set ::fresh 0
# a new, empty output folder and a session with no cells drawn
proc fresh {} {
    set d [file join $::testdir out[incr ::fresh]]
    file delete -force $d
    file mkdir $d
    gastrostim::output $d
    array unset gastrostim::desc
    return $d
}
# the files in a folder, sorted
proc files {d} {lsort [lmap f [glob -nocomplain -directory $d *] {file tail $f}]}
# a .mag without its timestamp and checkpaint (where DRC last ran)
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
proc centroid_ok {groups offsets} {
    foreach g $groups o $offsets {
        if {abs($o) > 0.5 + 1e-9} {return "group of $g off by $o"}
        if {$g % 2 == 0 && abs($o) > 1e-9} {return "even group of $g off by $o"}
    }
    return ok
}

# PATTERNS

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

test pattern-fills-every-position "every pattern places each group exactly its count and leaves no position empty, for every grouping of up to 4 groups of 1 to 6" -body {
    set bad {}
    set cases 0
    set groupings {{}}
    for {set depth 0} {$depth < 4} {incr depth} {
        set next {}
        foreach prefix $groupings {
            for {set g 1} {$g <= 6} {incr g} {lappend next [concat $prefix $g]}
        }
        set groupings $next
        foreach groups $groupings {
            foreach kind {centroid interdigitated plain} {
                incr cases
                if {[catch {gastrostim::array::pattern $groups $kind} row]} {lappend bad "$kind {$groups}: $row"; continue}
                set n 0
                foreach g $groups {incr n $g}
                if {[llength $row] != $n || -1 in $row} {lappend bad "$kind {$groups}: $row"}
                for {set k 0} {$k < [llength $groups]} {incr k} {
                    if {[llength [lsearch -all $row $k]] != [lindex $groups $k]} {lappend bad "$kind {$groups}: group $k"}
                }
            }
        }
    }
    list $cases [lrange $bad 0 4]
} -result {4662 {}}

test centroid-pairs-match-needs "singles take the positions nearest the centre (2 3 1 4 in a row of 6, 2 1 3 in a row of 5), then the outer pairs go to the even parts" -body {
    list [gastrostim::array::centroid_row {1 1 1 1 2} 6] [gastrostim::array::centroid_row {1 1 3} 5]
} -result {{4 2 0 1 3 4} {2 1 0 2 2}}

test centroid-short-row-refused "a centroid row that leaves a pair empty is refused, not drawn" -body {
    rename gastrostim::array::centroid_row saved_centroid_row
    proc gastrostim::array::centroid_row {groups n} {
        set row [saved_centroid_row $groups $n]
        lset row 0 -1
        lset row end -1
        return $row
    }
    set e [failure {gastrostim::array::pattern {1 1 2 4} centroid}]
    rename gastrostim::array::centroid_row {}
    rename saved_centroid_row gastrostim::array::centroid_row
    set e
} -result {gastrostim::array::pattern: group 3 of {1 1 2 4} placed 2 times}

test centroid-1124-row "the {1 1 2 4} row as drawn: 3 2 3 0 1 3 2 3" -body {
    gastrostim::array::pattern {1 1 2 4} centroid
} -result {3 2 3 0 1 3 2 3}

test centroid-offsets-drawn "a drawn mirror reports the offsets of its groups, in pitches" -body {
    fresh
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -name cc
    gastrostim::array::offsets cc
} -result {-0.5 0.5 0.0 0.0}

test centroid-offsets-styles "basic and wilson mirrors report the same offsets as the pattern, {1 1 2 4} and, pattern 2 0 1 2, {1 1 2}" -body {
    fresh
    gastrostim::mirror -style basic -ratio {1 1 2 4} -name ob
    gastrostim::mirror -style wilson -dev sg13_hv_pmos -ratio {1 1 2} -name ow
    list [gastrostim::array::offsets ob] [gastrostim::array::offsets ow]
} -result {{-0.5 0.5 0.0 0.0} {-0.5 0.5 0.0}}

test centroid-offsets-hand "offsets of 3 2 3 0 1 3 2 3 by hand: group 0 at 3 -> 3-3.5 = -0.5; group 3 at 0 2 5 7 -> 3.5-3.5 = 0" -body {
    gastrostim::array::centroids {3 2 3 0 1 3 2 3} 4
} -result {-0.5 0.5 0.0 0.0}

test pattern-interdigitated-offsets "an interdigitated {3 5} lies 1.5 and 0.9 pitches off the centre, and the call says so" -body {
    fresh
    gastrostim::array -units 8 -groups {3 5} -pattern interdigitated -name idg
    gastrostim::array::offsets idg
} -result {-1.5 0.9000000000000004} -output "gastrostim::array: idg: interdigitated, not common-centroid, group offsets -1.50 0.90 pitches\n"

test pattern-centroid-says-so "a centroid call prints its offsets and that the pattern is common-centroid" -body {
    fresh
    gastrostim::mirror -ratio {1 1 2 4} -name cm
} -result cm -output "gastrostim::mirror: cm: centroid, common-centroid, group offsets -0.50 0.50 0.00 0.00 pitches\n"

test pattern-plain "plain pattern: group after group" -body {
    gastrostim::array::pattern {1 3} plain
} -result {0 1 1 1}

test pattern-interdigitated "interdigitated pattern: groups in turn" -body {
    gastrostim::array::pattern {2 3} interdigitated
} -result {0 1 0 1 1}

# COUNTS PER STYLE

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

test counts-per-style "unit, upper, bias and dummy counts of each style" -body {
    set d [fresh]
    set out {}
    # 13 columns: 2 dummy rows of 13, 1 dummy at each end of 2 rows, 26 + 4 = 30 dummies
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -dummies 1 -name cc
    lappend out cascode [roles cc] [uses [file join $d cc.mag]]
    gastrostim::array -units 8 -dummies 1 -name aa
    lappend out array [roles aa] [uses [file join $d aa.mag]]
    # 10 columns: 2 dummy rows of 10, 1 dummy at each end of the unit row, 20 + 2 = 22 dummies
    gastrostim::mirror -style basic -ratio {1 1 2 4} -dummies 1 -name bb
    lappend out basic [roles bb] [uses [file join $d bb.mag]]
    # 10 columns: 2 dummy rows of 10, 1 dummy at each end of 2 rows, 20 + 4 = 24 dummies
    gastrostim::mirror -style wilson -ratio {1 1 2 4} -dummies 1 -name ww
    lappend out wilson [roles ww] [uses [file join $d ww.mag]]
    set out
} -result {cascode {unit 8 cascode 8 bias 6 dummy 30} 52 array {unit 8 cascode 0 bias 0 dummy 2} 10 basic {unit 8 cascode 0 bias 0 dummy 22} 30 wilson {unit 8 cascode 8 bias 0 dummy 24} 40}

test counts-no-dummies "without dummies: basic is one row of units, wilson two rows, no dummy" -body {
    fresh
    gastrostim::mirror -style basic -ratio {1 3} -dummies 0 -name b0
    gastrostim::mirror -style wilson -ratio {1 3} -dummies 0 -name w0
    list [roles b0] [llength [dict get $gastrostim::desc(b0) rows]] [roles w0] [llength [dict get $gastrostim::desc(w0) rows]]
} -result {{unit 4 cascode 0 bias 0 dummy 0} 1 {unit 4 cascode 4 bias 0 dummy 0} 2}

# drain gate source of every unit and upper device, by group, from the description
proc terminals {cell} {
    set out {}
    foreach row [dict get $gastrostim::desc($cell) rows] {
        foreach slot [dict get $row slots] {
            if {[dict get $slot role] ni {unit cascode}} continue
            set dside [expr {[dict exists $slot drain] ? [dict get $slot drain] : "left"}]
            set sside [expr {$dside eq "left" ? "right" : "left"}]
            set t [list [dict get $slot role] [dict get $slot group] [dict get $slot $dside] [dict get $slot gate] [dict get $slot $sside]]
            if {$t ni $out} {lappend out $t}
        }
    }
    return [lsort $out]
}

test wilson-topology "improved Wilson: Q1 (q, p) under the diode Q3 (iin, iin, q); Q2 the diode on p under Q4 (out1, iin, p); every other output's units on p under uppers on iin (row 2 0 1 2)" -body {
    fresh
    gastrostim::mirror -style wilson -dev sg13_hv_nmos -ratio {1 1 2} -dummies 0 -name wt
    terminals wt
} -result {{cascode 0 iin iin q} {cascode 1 out1 iin p} {cascode 2 out2 iin x0} {cascode 2 out2 iin x3} {unit 0 q p vss} {unit 1 p p vss} {unit 2 x0 p vss} {unit 2 x3 p vss}}

test basic-topology "basic: the diode branch's units on iin, each output's drains on its pin, every gate on iin" -body {
    fresh
    gastrostim::mirror -style basic -dev sg13_hv_pmos -ratio {2 1} -dummies 0 -name bt
    terminals bt
} -result {{unit 0 iin iin vdd} {unit 1 out1 iin vdd}}

test wilson-ports "the Wilson and basic cells have no ibias port" -body {
    fresh
    gastrostim::mirror -style wilson -ratio {1 1 2 4} -name wp
    gastrostim::mirror -style basic -dev sg13_hv_pmos -ratio {1 1 2 4} -name bp
    list [dict get $gastrostim::desc(wp) ports] [dict get $gastrostim::desc(bp) ports]
} -result {{vss iin out1 out2 out3} {vdd iin out1 out2 out3}}

test counts-dummies-2 "two dummies a row end: 2 x (2 + 8 + 3 + 2) + 2 x 2 x 2 = 38 dummies" -body {
    fresh
    gastrostim::mirror -style cascode -ratio {1 1 2 4} -dummies 2 -name cc2
    dict get [roles cc2] dummy
} -result 38

test cascode-size "-wc/-lc size the cascode row, its row-end dummies and the dummy row beside it; the rest stay W x L" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1 2 4} -w 3 -l 10 -wc 3 -lc 1 -name short
    set f [open [file join $d short.sch]]; set t [read $f]; close $f
    # 8 cascode, 3 bias, 2 row-end dummies, 13 in the dummy row
    list [regexp -all {l=1u\n} $t] [regexp -all {l=10u\n} $t]
} -result {26 26}

# RING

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
# gaps on the ring's centre line, in steps of 0.05 um, where none of LAYERS lies
# (Magic saves Metal1 over a contact as the contact type)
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
    # left side dropped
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

# FILES AND NAMES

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

test files-per-call-styles "a basic call writes its three files and two device cells (gate contact below and above); a wilson with short uppers adds two more" -body {
    set d [fresh]
    gastrostim::mirror -style basic -dev sg13_hv_pmos -ratio {1 1} -name bf
    set basic [files $d]
    gastrostim::mirror -style wilson -dev sg13_hv_pmos -w 3 -l 10 -wc 3 -lc 1 -ratio {1 1} -name wf
    set all [files $d]
    list [lsearch -all -inline -glob $basic bf.*] [llength [lsearch -all -glob $basic sg13_hv_pmos_*.mag]] \
         [lsearch -all -inline -glob $all wf.*] [llength [lsearch -all -glob $all sg13_hv_pmos_*.mag]]
} -result {{bf.mag bf.sch bf.sym} 2 {wf.mag wf.sch wf.sym} 4}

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

test names-independent-of-order "cells named by -name are the same whatever the order of the calls" -body {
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

test mirror-spec-cells-exist "cells/mirrors.tcl draws the six mirror cells by name, each ringed cell holding its core" -body {
    set d [fresh]
    set ::env(GASTROSTIM_VIEWS) $d
    gastrostim::output $d
    source [file join $::root cells mirrors.tcl]
    set out {}
    foreach side {n p} {
        foreach style {basic cascode wilson} {
            set c mirror_${side}_$style
            set ok 1
            foreach e {mag sch sym} {
                if {![file exists [file join $d $c.$e]] || ![file exists [file join $d ${c}_core.$e]]} {set ok 0}
            }
            set f [open [file join $d $c.mag]]; set t [read $f]; close $f
            lappend out $c [expr {$ok && [regexp -line "^use ${c}_core " $t]}] [dict get $gastrostim::desc(${c}_core) style]
        }
    }
    set out
} -result {mirror_n_basic 1 basic mirror_n_cascode 1 cascode mirror_n_wilson 1 wilson mirror_p_basic 1 basic mirror_p_cascode 1 cascode mirror_p_wilson 1 wilson}

# BAD OPTIONS AND VALUES

set bad {
    style-unknown  {gastrostim::mirror -style folded -name x}           {gastrostim::mirror: -style must be one of basic, cascode, wilson, not 'folded'}
    dev-unknown    {gastrostim::mirror -dev nokit_nmos -name x}          {gastrostim::mirror: -dev must be one of sg13_hv_nmos, sg13_hv_pmos, not 'nokit_nmos'}
    pattern-unknown {gastrostim::mirror -pattern spiral -name x}         {gastrostim::mirror: -pattern must be one of centroid, interdigitated, plain, not 'spiral'}
    ratio-zero     {gastrostim::mirror -ratio {1 0 2} -name x}           {gastrostim::mirror: -ratio entries must be whole numbers of at least 1, not '0'}
    ratio-negative {gastrostim::mirror -ratio {1 -2} -name x}            {gastrostim::mirror: -ratio entries must be whole numbers of at least 1, not '-2'}
    ratio-one      {gastrostim::mirror -ratio {1} -name x}               {gastrostim::mirror: -ratio needs the diode branch and at least one output, not '1'}
    missing-value  {gastrostim::mirror -name x -ratio}                   {gastrostim::mirror: option -ratio needs a value}
    unknown-option {gastrostim::mirror -colour red}                      {gastrostim::mirror: unknown option '-colour' (options: -style -dev -w -l -wc -lc -ratio -dummies -pattern -bias -name -replace)}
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
    w-below-kit    {gastrostim::mirror -w 0.1 -l 4 -name x}              {gastrostim::mirror: -w 0.1 is below 0.3 um, the least width of sg13_hv_nmos in the kit}
    w-kit-past     {gastrostim::mirror -w 0.29 -name x}                  {gastrostim::mirror: -w 0.29 is below 0.3 um, the least width of sg13_hv_nmos in the kit}
    w-strip-past   {gastrostim::mirror -w 0.43 -name x}                  {gastrostim::mirror: -w 0.43 is below 0.44 um, the least width whose strips keep the kit's Metal1 area of 0.09 um2}
    w-strip-kit    {gastrostim::mirror -w 0.3 -name x}                   {gastrostim::mirror: -w 0.3 is below 0.44 um, the least width whose strips keep the kit's Metal1 area of 0.09 um2}
    l-below-kit    {gastrostim::mirror -w 2 -l 0.2 -name x}              {gastrostim::mirror: -l 0.2 is below 0.45 um, the least length of sg13_hv_nmos in the kit}
    l-kit-past     {gastrostim::mirror -l 0.44 -name x}                  {gastrostim::mirror: -l 0.44 is below 0.45 um, the least length of sg13_hv_nmos in the kit}
    l-kit-past-p   {gastrostim::mirror -dev sg13_hv_pmos -l 0.39 -name x} {gastrostim::mirror: -l 0.39 is below 0.4 um, the least length of sg13_hv_pmos in the kit}
    l-stub-past    {gastrostim::mirror -l 0.63 -name x}                  {gastrostim::mirror: -l 0.63 is below 0.64 um, the least length whose gate stub keeps the kit's Metal2 space of 0.21 um}
    l-stub-past-p  {gastrostim::mirror -dev sg13_hv_pmos -l 0.45 -name x} {gastrostim::mirror: -l 0.45 is below 0.64 um, the least length whose gate stub keeps the kit's Metal2 space of 0.21 um}
    l-above-kit    {gastrostim::mirror -w 2 -l 20 -name x}               {gastrostim::mirror: -l 20 is above 10 um, the greatest length of sg13_hv_nmos in the kit}
    l-kit-over     {gastrostim::mirror -l 10.01 -name x}                 {gastrostim::mirror: -l 10.01 is above 10 um, the greatest length of sg13_hv_nmos in the kit}
    w-kit-over     {gastrostim::mirror -w 10.01 -name x}                 {gastrostim::mirror: -w 10.01 is above 10 um, the greatest width of sg13_hv_nmos in the kit}
    wc-below-kit   {gastrostim::mirror -wc 0.1 -name x}                  {gastrostim::mirror: -wc 0.1 is below 0.3 um, the least width of sg13_hv_nmos in the kit}
    lc-stub-past   {gastrostim::mirror -lc 0.63 -name x}                 {gastrostim::mirror: -lc 0.63 is below 0.64 um, the least length whose gate stub keeps the kit's Metal2 space of 0.21 um}
    lc-kit-over    {gastrostim::mirror -lc 11 -name x}                   {gastrostim::mirror: -lc 11 is above 10 um, the greatest length of sg13_hv_nmos in the kit}
    array-w-below  {gastrostim::array -units 4 -w 0.2}                   {gastrostim::array: -w 0.2 is below 0.3 um, the least width of sg13_hv_nmos in the kit}
    array-l-stub   {gastrostim::array -units 4 -l 0.5}                   {gastrostim::array: -l 0.5 is below 0.64 um, the least length whose gate stub keeps the kit's Metal2 space of 0.21 um}
    array-l-over   {gastrostim::array -units 4 -dev sg13_hv_pmos -l 12}  {gastrostim::array: -l 12 is above 10 um, the greatest length of sg13_hv_pmos in the kit}
    basic-wc       {gastrostim::mirror -style basic -wc 3 -name x}       {gastrostim::mirror: -wc and -lc size the upper row, which -style basic has not}
    basic-lc       {gastrostim::mirror -style basic -lc 1 -name x}       {gastrostim::mirror: -wc and -lc size the upper row, which -style basic has not}
    basic-bias     {gastrostim::mirror -style basic -bias 4 -name x}     {gastrostim::mirror: -bias sets the cascode's bias stack, which -style basic has not}
    wilson-bias    {gastrostim::mirror -style wilson -bias 6 -name x}    {gastrostim::mirror: -bias sets the cascode's bias stack, which -style wilson has not}
    wilson-lc-stub {gastrostim::mirror -style wilson -lc 0.6 -name x}    {gastrostim::mirror: -lc 0.6 is below 0.64 um, the least length whose gate stub keeps the kit's Metal2 space of 0.21 um}
    wilson-ratio   {gastrostim::mirror -style wilson -ratio {1} -name x} {gastrostim::mirror: -ratio needs the diode branch and at least one output, not '1'}
    basic-w-kit    {gastrostim::mirror -style basic -w 10.5 -name x}     {gastrostim::mirror: -w 10.5 is above 10 um, the greatest width of sg13_hv_nmos in the kit}
}
foreach {id script message} $bad {
    test bad-$id "bad option or value fails with one line naming it and writes no file: $script" -body {
        set d [fresh]
        set e [failure $script]
        list [string match $message $e] [llength [split $e \n]] [files $d] $e
    } -match glob -result [list 1 1 {} *]
}

# SIZES INSIDE THE BOUNDS

test sizes-least-draw "units at the least routable size, 0.44 x 0.64 um, draw as n and p mirrors and take their rings" -body {
    set d [fresh]
    gastrostim::mirror -dev sg13_hv_nmos -w 0.44 -l 0.64 -ratio {1 1 2} -name nleast
    gastrostim::ring -type ptap -around nleast -name nleast_ring
    gastrostim::mirror -dev sg13_hv_pmos -w 0.44 -l 0.64 -ratio {1 1 2} -name pleast
    gastrostim::ring -type ntap -around pleast -name pleast_ring
    lmap c {nleast nleast_ring pleast pleast_ring} {file exists [file join $d $c.mag]}
} -result {1 1 1 1}

test sizes-greatest-draw "n units of 10 x 10 um, the kit's greatest, draw and take a ptap ring" -body {
    set d [fresh]
    gastrostim::mirror -dev sg13_hv_nmos -w 10 -l 10 -ratio {1 1 2} -name ngreat
    gastrostim::ring -type ptap -around ngreat -name ngreat_ring
    lmap c {ngreat ngreat_ring} {file exists [file join $d $c.mag]}
} -result {1 1}

test kit-limits "the limits come from the kit's files: its PCell library's stated sizes, its generator's lmin and wmin, its rule deck" -body {
    package require json
    set kit [gastrostim::device::kit]
    set f [open [file join $kit libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]]
    set stated [dict get [json::json2dict [read $f]] techParams]
    close $f
    set out {}
    foreach dev {sg13_hv_nmos sg13_hv_pmos} prefix {nmosHV pmosHV} {
        set lim [gastrostim::device::limits kit $dev]
        set gen [sg13g2::${dev}_defaults]
        lappend out [expr {[dict get $lim lmin] == max([string trimright [dict get $stated ${prefix}_minL] u], [dict get $gen lmin])}]
        lappend out [expr {[dict get $lim lmax] == [string trimright [dict get $stated ${prefix}_maxL] u]}]
        lappend out [dict get $lim wmin] [dict get $lim wmax] [dict get $lim lmin] [dict get $lim lmax]
    }
    set out
} -result {1 1 0.3 10 0.45 10 1 1 0.3 10 0.4 10}

test kit-file-missing "a kit file that is missing or does not read as JSON stops the call" -body {
    set d [fresh]
    set bad [file join $d garbled.json]
    set f [open $bad w]; puts $f "\{ techParams: nope"; close $f
    list [failure {gastrostim::device::readjson gastrostim::mirror /nonexistent/nokit.json}] \
         [string match "*does not read as JSON" [failure [list gastrostim::device::readjson gastrostim::mirror $bad]]]
} -result {{gastrostim::mirror: the kit's file /nonexistent/nokit.json is missing} 1}

# RING AND BODY

test ring-ntap-around-nmos "an ntap ring around nmos units is refused, and writes nothing" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name ncore
    set before [files $d]
    list [failure {gastrostim::ring -type ntap -around ncore -name bad}] [expr {[files $d] eq $before}]
} -result {{gastrostim::ring: -type ntap cannot tie the body of the sg13_hv_nmos units in ncore; they need -type ptap} 1}

test ring-ptap-around-pmos "a ptap ring around pmos units is refused" -body {
    fresh
    gastrostim::mirror -dev sg13_hv_pmos -ratio {1 1} -name pcore
    failure {gastrostim::ring -type ptap -around pcore -name bad}
} -result {gastrostim::ring: -type ptap cannot tie the body of the sg13_hv_pmos units in pcore; they need -type ntap}

test ring-body-from-disk "the body of a cell read from the output folder is found from its saved devices" -body {
    fresh
    gastrostim::mirror -dev sg13_hv_pmos -ratio {1 1} -name pdisk
    array unset gastrostim::desc
    list [failure {gastrostim::ring -type ptap -around pdisk -name bad}] [gastrostim::ring -type ntap -around pdisk -name good]
} -result {{gastrostim::ring: -type ptap cannot tie the body of the sg13_hv_pmos units in pdisk; they need -type ntap} good}

test ring-both-bodies "a cell holding nmos and pmos units takes no single ring" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name nhalf
    gastrostim::mirror -dev sg13_hv_pmos -ratio {1 1} -name phalf
    set f [open [file join $d mixed.mag] w]
    puts $f "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\nuse nhalf nhalf_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 2000 2000\nuse phalf phalf_0\ntimestamp 0\ntransform 1 0 0 0 1 8000\nbox 0 0 2000 2000\n<< end >>"
    close $f
    list [failure {gastrostim::ring -type ptap -around mixed -name r1}] [failure {gastrostim::ring -type ntap -around mixed -name r2}]
} -result {{gastrostim::ring: mixed holds both sg13_hv_nmos and sg13_hv_pmos; one ring ties one body} {gastrostim::ring: mixed holds both sg13_hv_nmos and sg13_hv_pmos; one ring ties one body}}

test ring-latchup-pmos "a pmos array too tall for its ntap ring to tie (LU.a, 20 um) is refused; the mirror cells' own array is not" -body {
    fresh
    gastrostim::mirror -dev sg13_hv_pmos -w 10 -l 10 -ratio {1 1 2 4} -name ptall
    gastrostim::mirror -dev sg13_hv_pmos -w 3 -l 10 -ratio {1 1 2 4} -name pcell
    list [failure {gastrostim::ring -type ntap -around ptall -name r1}] [gastrostim::ring -type ntap -around pcell -name r2]
} -match glob -result {{gastrostim::ring: a device of ptall lies * um inside the ring, past the kit's 20.0 um to a tie (LU.a)} r2}

test ring-latchup-hand "depth of a span inside the ring, by hand: span 2..30 in a ring 0..50 reaches 25 (its middle), 40..45 reaches 10; its nearest edge lies 2 and 5 um in" -body {
    list [gastrostim::ringcell::deepest 2 30 0 50] [gastrostim::ringcell::deepest 40 45 0 50] \
         [gastrostim::ringcell::nearest 2 30 0 50] [gastrostim::ringcell::nearest 40 45 0 50]
} -result {25.0 10 2 5}

# NAMES ALREADY DRAWN

test name-taken-session "a name drawn in this session is refused; the cell and the ring that holds it stay as they were" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name m
    gastrostim::ring -type ptap -around m -name r
    set before [list [geometry [file join $d m.mag]] [geometry [file join $d r.mag]]]
    set e [failure {gastrostim::mirror -ratio {1 1 2 4 8} -name m}]
    list $e [expr {[list [geometry [file join $d m.mag]] [geometry [file join $d r.mag]]] eq $before}]
} -result {{gastrostim::mirror: a cell 'm' is already drawn in this session; give -replace to draw it anew} 1}

test name-taken-folder "a name saved in the output folder by another session is refused" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name m
    array unset gastrostim::desc
    string map [list $d DIR] [failure {gastrostim::mirror -ratio {1 1} -name m}]
} -result {gastrostim::mirror: a cell 'm' is already drawn in DIR; give -replace to draw it anew}

test name-taken-ring "a ring's name is held to the same rule" -body {
    fresh
    gastrostim::mirror -ratio {1 1} -name m
    gastrostim::ring -type ptap -around m -name r
    failure {gastrostim::ring -type ptap -around m -name r}
} -result {gastrostim::ring: a cell 'r' is already drawn in this session; give -replace to draw it anew}

test name-replace "-replace draws the cell anew and names the cells that hold it" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name m
    gastrostim::ring -type ptap -around m -name r
    gastrostim::mirror -ratio {1 1 2 4 8} -name m -replace
    dict get $gastrostim::desc(m) ratio
} -match glob -result {1 1 2 4 8} -output "*gastrostim::mirror: m: centroid, common-centroid, group offsets -0.50 0.50 0.00 0.00 0.00 pitches\n*gastrostim::mirror: m drawn anew; r holds it and must be drawn again\n"

test name-replace-device "an nmos mirror drawn anew as pmos leaves no nmos device cell behind" -body {
    set d [fresh]
    gastrostim::mirror -ratio {1 1} -name m
    set n [llength [glob -nocomplain -directory $d sg13_hv_nmos_*.mag]]
    list $n [failure {gastrostim::mirror -dev sg13_hv_pmos -ratio {1 1} -name m}] \
        [gastrostim::mirror -dev sg13_hv_pmos -ratio {1 1} -name m -replace] \
        [llength [glob -nocomplain -directory $d sg13_hv_nmos_*.mag]] [llength [glob -nocomplain -directory $d sg13_hv_pmos_*.mag]]
} -result {2 {gastrostim::mirror: a cell 'm' is already drawn in this session; give -replace to draw it anew} m 0 2}

test name-counter-skips-folder "the counter passes over names saved in the output folder" -body {
    set d [fresh]
    set gastrostim::count(mirror) 0
    gastrostim::mirror -ratio {1 1} -name mirror0
    array unset gastrostim::desc
    set gastrostim::count(mirror) 0
    gastrostim::mirror -ratio {1 1}
} -result mirror1

test no-temporary-folder "a call leaves no gastrostim-PID folder in TMPDIR" -body {
    fresh
    gastrostim::mirror -ratio {1 1} -w 2.5 -l 7 -name fresh_size
    glob -nocomplain -directory $::env(TMPDIR) gastrostim-*
} -result {}

cleanupTests
