# Magic exits 0 after a script error, so the script runs under catch and the exit code is set here.
if {![info exists ::env(GASTROSTIM_SCRIPT)] || ![file exists $::env(GASTROSTIM_SCRIPT)]} {
    puts stderr "batch.tcl: GASTROSTIM_SCRIPT names no script"
    exit 2
}
if {[catch {uplevel #0 [list source $::env(GASTROSTIM_SCRIPT)]} err]} {
    puts stderr "$::env(GASTROSTIM_SCRIPT): $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
