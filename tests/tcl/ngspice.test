package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root bench ngspice.tcl]

proc near {actual expected relative} {
    expr {abs($actual - $expected) <= $relative * abs($expected)}
}

proc session {} {
    set ::session [ngspice::open]
}

proc end_session {} {
    if {[info exists ::session]} {
        ngspice::close $::session
        unset ::session
    }
}

proc deck {name} {
    return [file join $::cases $name]
}

proc stand_in {} {
    set ::program $ngspice::program
    set ::line_limit $ngspice::line_limit
    set ngspice::program [list [info nameofexecutable] [deck ngspice_stand_in.tcl]]
    session
}

proc end_stand_in {} {
    end_session
    set ngspice::program $::program
    set ngspice::line_limit $::line_limit
}

# readings

test ngspice-divider-1 {a node voltage is read back as the hand value} -setup session -body {
    ngspice::send $session "source [deck ngspice_divider.cir]"
    ngspice::send $session op
    near [ngspice::value $session v(out)] 0.9 1e-9
} -cleanup end_session -result 1

test ngspice-divider-2 {an expression is read back as the divider ratio} -setup session -body {
    ngspice::send $session "source [deck ngspice_divider.cir]"
    ngspice::send $session op
    near [ngspice::value $session "v(out) / v(in)"] 0.75 1e-9
} -cleanup end_session -result 1

test ngspice-rc-1 {the deck's measures are read after run} -setup session -body {
    ngspice::send $session "source [deck ngspice_rc.cir]"
    set text [ngspice::send $session run]
    list [near [ngspice::measure $text delay] [expr {1e-9 * log(2)}] 2e-3] \
        [near [ngspice::measure $text settled] [expr {1 - exp(-4.9995)}] 1e-3]
} -cleanup end_session -result {1 1}

test ngspice-rc-2 {a measure given as a command is read} -setup session -body {
    ngspice::send $session "source [deck ngspice_rc.cir]"
    ngspice::send $session run
    set text [ngspice::send $session "meas tran half find v(out) at=10.6931n"]
    near [ngspice::measure $text half] 0.5 2e-3
} -cleanup end_session -result 1

test ngspice-threads-1 {one thread even when .spiceinit asks for four} -setup {
    set folder [makeDirectory spiceinit]
    makeFile "set num_threads=4\nset anotile_probe=7" .spiceinit $folder
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    session
} -body {
    list [ngspice::send $session {echo $num_threads}] [ngspice::send $session {echo $anotile_probe}]
} -cleanup {
    end_session
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    removeDirectory spiceinit
} -result {1 7}

test ngspice-session-1 {the session survives a failed command} -setup session -body {
    ngspice::send $session "source [deck ngspice_divider.cir]"
    catch {ngspice::send $session "print v(nosuch)"}
    ngspice::send $session op
    near [ngspice::value $session v(out)] 0.9 1e-9
} -cleanup end_session -result 1

# refusals

test ngspice-command-1 {an unknown command raises an error} -setup session -body {
    ngspice::send $session "frobnicate v(out)"
} -cleanup end_session -returnCodes error -match glob -result {*no such command*}

test ngspice-command-2 {an unknown vector raises an error} -setup session -body {
    ngspice::send $session "source [deck ngspice_divider.cir]"
    ngspice::send $session op
    ngspice::send $session "print v(nosuch)"
} -cleanup end_session -returnCodes error -match glob -result {*not available*}

test ngspice-command-3 {an expression error raises an error} -setup session -body {
    ngspice::send $session "print 1/0"
} -cleanup end_session -returnCodes error -match glob -result {*Error*}

test ngspice-command-4 {a line listed as harmless raises no error} -setup {
    session
    set saved $ngspice::harmless
    set ngspice::harmless {{^frobnicate: no such command}}
} -body {
    ngspice::send $session "frobnicate v(out)"
} -cleanup {
    set ngspice::harmless $saved
    end_session
} -result {frobnicate: no such command available in ngspice}

test ngspice-command-5 {two lines in one command are refused} -setup session -body {
    ngspice::send $session "op\nop"
} -cleanup end_session -returnCodes error -match glob -result {*one command on one line*}

test ngspice-command-6 {a control block is refused} -setup session -body {
    ngspice::send $session "repeat 3"
} -cleanup end_session -returnCodes error -match glob -result {*block*}

test ngspice-netlist-1 {a missing netlist raises an error} -setup session -body {
    ngspice::send $session "source [deck ngspice_absent.cir]"
} -cleanup end_session -returnCodes error -match glob -result {*failed*}

test ngspice-netlist-2 {a missing include ends ngspice and raises an error} -setup session -body {
    set caught [catch {ngspice::send $session "source [deck ngspice_missing_include.cir]"} message options]
    list $caught [dict get $options -errorcode] [string match *ngspice_absent.inc* $message] \
        [catch {ngspice::send $session op}]
} -cleanup end_session -result {1 {NGSPICE DIED} 1 1}

test ngspice-value-1 {a vector is not a single number} -setup session -body {
    ngspice::send $session "source [deck ngspice_rc.cir]"
    ngspice::send $session run
    ngspice::value $session v(out)
} -cleanup end_session -returnCodes error -match glob -result {*no single number*}

test ngspice-value-2 {two numbers are not a single number} -setup session -body {
    ngspice::send $session "let first = 1"
    ngspice::send $session "let second = 2"
    ngspice::value $session "first second"
} -cleanup end_session -returnCodes error -match glob -result {*no single number*}

test ngspice-measure-1 {a deck measure that fails raises an error} -setup session -body {
    ngspice::send $session "source [deck ngspice_rc_unreached.cir]"
    ngspice::send $session run
} -cleanup end_session -returnCodes error -match glob -result {*overshoot*}

test ngspice-measure-2 {a measure command that fails raises an error} -setup session -body {
    ngspice::send $session "source [deck ngspice_rc.cir]"
    ngspice::send $session run
    ngspice::send $session "meas tran beyond trig v(in) val=0.5 rise=1 targ v(out) val=3 rise=1"
} -cleanup end_session -returnCodes error -match glob -result {*beyond*}

test ngspice-measure-3 {a failed measure in printed text raises an error} -body {
    ngspice::measure "Error: measure  overshoot  trig(TARG) : out of interval\n .meas tran overshoot trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!" overshoot
} -returnCodes error -match glob -result {*measure overshoot failed*}

test ngspice-measure-4 {a measure missing from the text raises an error} -body {
    ngspice::measure "delay               =  6.931472e-10 targ=  1.069365e-08 trig=  1.000050e-08" settled
} -returnCodes error -match glob -result {*no measure settled*}

test ngspice-measure-5 {a measure is picked out of printed text} -body {
    ngspice::measure "\ndelay               =  6.931472e-10 targ=  1.069365e-08 trig=  1.000050e-08\nsettled = 9.932e-01" delay
} -result 6.931472e-10

test ngspice-simulation-1 {a timestep too small raises an error} -setup session -body {
    ngspice::send $session "source [deck ngspice_timestep.cir]"
    ngspice::send $session run
} -cleanup end_session -returnCodes error -match glob -result {*imestep too small*}

test ngspice-simulation-2 {a deck without an analysis does not run} -setup session -body {
    ngspice::send $session "source [deck ngspice_divider.cir]"
    ngspice::send $session run
} -cleanup end_session -returnCodes error -match glob -result {*not started*}

test ngspice-simulation-3 {an analysis without a circuit raises an error} -setup session -body {
    ngspice::send $session "tran 1n 10n"
} -cleanup end_session -returnCodes error -match glob -result {*circuits loaded*}

# stand-in program

test ngspice-stand-in-1 {an analysis that prints no data rows did not run} -setup stand_in -body {
    ngspice::send $session "tran 1n 10n"
} -cleanup end_stand_in -returnCodes error -match glob -result {*did not run*}

test ngspice-stand-in-2 {an ended program raises an error with its last lines} -setup stand_in -body {
    set caught [catch {ngspice::send $session die} message options]
    list $caught [dict get $options -errorcode] [string match "*about to end*" $message] \
        [catch {ngspice::send $session "echo again"}]
} -cleanup end_stand_in -result {1 {NGSPICE DIED} 1 1}

test ngspice-stand-in-3 {output beyond the line limit raises an error} -setup stand_in -body {
    set ngspice::line_limit 1000
    ngspice::send $session "flood 5000"
} -cleanup end_stand_in -returnCodes error -match glob -result {*more than 1000 lines*}

test ngspice-stand-in-4 {output within the line limit is returned whole} -setup stand_in -body {
    set ngspice::line_limit 1000
    set lines [split [ngspice::send $session "flood 900"] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -cleanup end_stand_in -result {900 {line 0} {line 899}}

# session end

test ngspice-close-1 {close quits and the handle is gone} -body {
    set handle [ngspice::open]
    ngspice::close $handle
    list [info exists ngspice::channel($handle)] [catch {ngspice::send $handle op}]
} -result {0 1}

test ngspice-close-2 {quit through send is refused} -setup session -body {
    ngspice::send $session quit
} -cleanup end_session -returnCodes error -match glob -result {*ngspice::close*}

cleanupTests
