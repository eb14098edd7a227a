# Runs one Tcl script in batch Magic and exits non-zero if it stops with an error (Magic itself
# exits 0 after a script error). The script is named by $env(GASTROSTIM_SCRIPT). Used by make:
#   GASTROSTIM_SCRIPT=cells/mirrors.tcl magic -dnull -noconsole -rcfile RC cells/batch.tcl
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
