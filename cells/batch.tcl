# Magic exits 0 after a script error, so the script runs under catch and the exit status is set
# here. A refusal of the library's (error code GASTROSTIM) prints its one line, any other error
# its trace as well.
if {![info exists ::env(GASTROSTIM_SCRIPT)] || ![file exists $::env(GASTROSTIM_SCRIPT)]} {
    puts stderr "batch.tcl: GASTROSTIM_SCRIPT names no script"
    exit 2
}
if {[catch {uplevel #0 [list source $::env(GASTROSTIM_SCRIPT)]} message options]} {
    puts stderr "$::env(GASTROSTIM_SCRIPT): $message"
    if {[dict get $options -errorcode] ne "GASTROSTIM"} {puts stderr [dict get $options -errorinfo]}
    exit 1
}
exit 0
