package require tcltest
::tcltest::configure -verbose {pass error} -testdir [file dirname [file normalize [info script]]] -tmpdir $::env(GASTROSTIM_TESTDIR)
foreach t [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    source $t
}
