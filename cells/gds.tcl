# Writes the GDS of a block's top cells from the freshly built .mag in build/views (make gds BLOCK=b).
# Environment: GASTROSTIM_VIEWS (the .mag folder), GASTROSTIM_GDS (where to write), GASTROSTIM_BLOCK.
set cells {
    mirrors {mirror_n_cascode mirror_p_cascode}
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
