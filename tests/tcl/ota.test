package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench ota_figures.tcl]

# window edges

set inputs {0.30 0.35 0.40 0.45 0.50}

test ota-edge-1 {the edge is the last input within the band, going up and going down} -body {
    list [ota::edge $inputs {0.0005 0.0 0.0002 0.0009 0.0011} 0.35 1e-3 1] \
        [ota::edge $inputs {0.0011 0.0 0.0002 0.0009 0.0011} 0.35 1e-3 -1]
} -result {0.45 0.35}

test ota-edge-2 {just past the band and just inside it} -body {
    list [ota::edge $inputs {0.0 0.001 0.00201 0.0 0.0} 0.35 1e-3 1] \
        [ota::edge $inputs {0.0 0.001 0.00199 0.0015 0.0012} 0.35 1e-3 1]
} -result {0.35 0.50}

test ota-edge-3 {an error that leaves the band and comes back still ends the window} -body {
    ota::edge $inputs {0.0 0.0 0.0015 0.0 0.0} 0.35 1e-3 1
} -result 0.35

test ota-edge-4 {errors below the centre's count as well as above} -body {
    list [ota::edge $inputs {-0.002 0.0 0.0 0.0 0.0} 0.35 1e-3 -1] [ota::edge $inputs {0.002 0.0 0.0 0.0 0.0} 0.35 1e-3 -1]
} -result {0.35 0.35}

test ota-edge-5 {no input at the centre fails} -body {
    ota::edge $inputs {0 0 0 0 0} 0.36 1e-3 1
} -returnCodes error -result {ota: no input at the centre 0.36 V}

test ota-edge-6 {unequal lists fail} -body {
    ota::edge $inputs {0 0 0} 0.35 1e-3 1
} -returnCodes error -result {ota: 5 inputs and 3 errors}

test ota-edge-7 {inputs that do not rise fail} -body {
    ota::edge {0.30 0.35 0.32} {0 0 0} 0.35 1e-3 1
} -returnCodes error -result {ota: inputs do not rise at 0.32}

test ota-edge-8 {a garbled error fails} -body {
    ota::edge $inputs {0 0 nan 0 0} 0.35 1e-3 1
} -returnCodes error -result {ota: 'nan' is not a number}

test ota-edge-9 {a direction other than 1 or -1 fails} -body {
    ota::edge $inputs {0 0 0 0 0} 0.35 1e-3 2
} -returnCodes error -result {ota: direction 2 is neither 1 nor -1}

# settling and overshoot

test ota-settle-1 {the distance from the final value in both orders} -body {
    list [format %.3f [ota::settle_mv 0.60011 0.6]] [format %.3f [ota::settle_mv 0.6 0.60011]]
} -result {0.110 0.110}

test ota-settle-2 {just past the 0.1 mV limit and just inside it} -body {
    list [expr {[ota::settle_mv 0.6001001 0.6] > 0.1}] [expr {[ota::settle_mv 0.6000999 0.6] > 0.1}]
} -result {1 0}

test ota-settle-3 {a garbled output fails} -body {
    ota::settle_mv x 0.6
} -returnCodes error -result {ota: 'x' is not a number}

test ota-overshoot-1 {overshoot as a share of the step, none below the final value} -body {
    list [format %.1f [ota::overshoot 0.35 0.3605 0.36]] [ota::overshoot 0.35 0.359 0.36]
} -result {5.0 0.0}

test ota-overshoot-2 {a step that does not rise fails} -body {
    ota::overshoot 0.36 0.37 0.35
} -returnCodes error -result {ota: the step does not rise (0.36 V to 0.35 V)}

# the bench refuses what it cannot run

test ota-bench-1 {a missing setting fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env {SIGNOFF_NETLIST x SIGNOFF_HEADER x SIGNOFF_DIR x}
    set status [catch {exec tclsh [file join $root bench ota.tcl] 2>@1} output]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    list $status [lindex [split [string trim $output] \n] 0]
} -result {1 {ota: SIGNOFF_VDD is not set}}

cleanupTests
