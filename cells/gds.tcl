set cells {
    mirrors {mirror_n_cascode mirror_p_cascode bounds_n_least bounds_p_least bounds_n_greatest bounds_p_greatest}
}
set block $::env(GASTROSTIM_BLOCK)
if {![dict exists $cells $block]} {
    error "gds.tcl: no cells are listed for block '$block' (blocks: [dict keys $cells])"
}
addpath $::env(GASTROSTIM_VIEWS)
foreach c [dict get $cells $block] {
    if {![file exists [file join $::env(GASTROSTIM_VIEWS) $c.mag]]} {error "gds.tcl: $c.mag is not in $::env(GASTROSTIM_VIEWS)"}
    load $c
    select top cell
    expand
    gds write [file join $::env(GASTROSTIM_GDS) $c.gds]
    puts "gds.tcl: wrote [file join $::env(GASTROSTIM_GDS) $c.gds]"
}
