# Magic's interpreter lacks the clock ensemble that tcltest calls, so it is
# rebuilt from the commands that are still there.
if {[info commands ::clock] eq ""} {
    namespace eval ::tcl::clock {
        namespace ensemble create -command ::clock \
            -subcommands {add clicks format microseconds milliseconds scan seconds}
    }
}
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base anotile_magic_[pid]]
file mkdir $scratch

# Magic runs one interpreter, so every file is sourced in it
tcltest::configure -testdir $here -file {anotile*.test primitives.test} -tmpdir $scratch -singleproc 1
set failed [tcltest::runAllTests]

file delete -force $scratch
exit $failed
