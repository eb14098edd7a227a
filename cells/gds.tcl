proc gds_stop {text} {
    return -code error -errorcode GASTROSTIM $text
}

# CELLS OF THE BLOCK
# [library] cells of the sign-off configuration, a list of quoted names that may run over
# several lines
proc config_cells {config} {
    if {![file exists $config]} {gds_stop "no configuration $config"}
    set file [open $config]
    set lines [split [read $file] \n]
    close $file
    set table ""
    set found 0
    set open 0
    set text ""
    foreach line $lines {
        regsub {#.*} $line "" line
        if {$open} {
            if {[regexp {^\s*\[|=} $line]} {
                gds_stop "$config: the cells list under \[library\] has no closing bracket"
            }
            append text " " $line
            if {[string first "\]" $line] >= 0} {set open 0}
            continue
        }
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set table $line
            continue
        }
        if {$table ne {[library]} || ![regexp {^cells\s*=\s*(.*)$} $line -> text]} continue
        if {$found} {gds_stop "$config lists cells twice under \[library\]"}
        if {![string match {\[*} $text]} {gds_stop "$config: cells under \[library\] is '$text', not a list"}
        set found 1
        set open [expr {[string first "\]" $text] < 0}]
    }
    if {!$found} {gds_stop "$config has no cells list under \[library\]"}
    if {$open || ![regexp {^\[(.*)\]\s*$} $text -> items]} {
        gds_stop "$config: the cells list under \[library\] has no closing bracket"
    }
    set cells {}
    set items [split $items ,]
    if {[string trim [lindex $items end]] eq ""} {set items [lrange $items 0 end-1]}
    foreach item $items {
        if {![regexp {^\s*"([A-Za-z_][A-Za-z0-9_]*)"\s*$} $item -> cell]} {
            gds_stop "$config: the cells list under \[library\] holds '[string trim $item]', not a quoted cell name"
        }
        lappend cells $cell
    }
    if {![llength $cells]} {gds_stop "$config: the cells list under \[library\] is empty"}
    return $cells
}

set config $::env(GASTROSTIM_CONFIG)
set views $::env(GASTROSTIM_VIEWS)
set folder $::env(GASTROSTIM_GDS)
set cells [config_cells $config]
foreach cell $cells {
    if {![file exists [file join $views $cell.mag]]} {gds_stop "$cell of $config is not drawn in $views"}
}

# GDS
# A cell that load cannot find comes up empty, so every cell was checked above.
addpath $views
foreach cell $cells {
    set path [file join $folder $cell.gds]
    file delete $path
    load $cell
    select top cell
    expand
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {gds_stop "Magic wrote no $path"}
    puts "gds: wrote $path"
}
