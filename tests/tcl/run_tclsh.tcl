package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base anotile_tcltest_[pid]]
file mkdir $scratch

tcltest::configure -testdir $here -file {ngspice.test bench.test card.test iref.test ota.test logic.test} -tmpdir $scratch {*}$argv
set failed [tcltest::runAllTests]

file delete -force $scratch
exit $failed
