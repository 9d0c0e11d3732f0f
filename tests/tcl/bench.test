package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root bench netlist.tcl]
source [file join $root bench headroom.tcl]

proc paths {devices} {
    lmap device $devices {dict get $device path}
}

# netlist reading

test netlist-flat-1 {pieces of a net count as the net} -body {
    set devices [netlist::devices [file join $cases netlist_flat.spice] tvc_ramp]
    paths [netlist::select $devices pfet_01v8_lvt d SRC s AVDD]
} -result {x0 x1}

test netlist-flat-2 {a continued line keeps its device} -body {
    set devices [netlist::devices [file join $cases netlist_flat.spice] tvc_ramp]
    llength $devices
} -result 5

test netlist-flat-3 {terminals are told apart} -body {
    set devices [netlist::devices [file join $cases netlist_flat.spice] tvc_ramp]
    list [paths [netlist::select $devices pfet_01v8_lvt d XR s SRC]] \
        [paths [netlist::select $devices pfet_01v8_lvt d SRC s XR]] \
        [paths [netlist::select $devices nfet_01v8_lvt d RAMP s AVSS]]
} -result {x2 {} x4}

test netlist-hierarchy-1 {a subcircuit instance is flattened onto the parent's nets} -body {
    set devices [netlist::devices [file join $cases netlist_hierarchy.spice] top]
    list [paths [netlist::select $devices pfet_01v8_lvt d SRC s AVDD]] \
        [paths [netlist::select $devices pfet_01v8_lvt d VBP g VBP]]
} -result {xsrc.xb xsrc.xa}

test netlist-node-1 {a port is the bench's node and an inner net is the instance's} -body {
    netlist::devices [file join $cases netlist_flat.spice] tvc_ramp
    list [netlist::node xdut ramp] [netlist::node xdut src__x0_1]
} -result {ramp xdut.src__x0_1}

test netlist-vdsat-1 {the model's own device holds vdsat} -body {
    set devices [netlist::devices [file join $cases netlist_hierarchy.spice] top]
    netlist::vdsat xdut [lindex [netlist::select $devices pfet_01v8_lvt d SRC] 0]
} -result {@m.xdut.xsrc.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat]}

test netlist-missing-1 {a missing netlist fails} -body {
    netlist::devices [file join $cases no_such_netlist.spice] tvc_ramp
} -returnCodes error -match glob -result {netlist: cannot read *}

test netlist-missing-2 {a missing subcircuit fails} -body {
    netlist::devices [file join $cases netlist_flat.spice] tvc_ota
} -returnCodes error -match glob -result {netlist: no subcircuit tvc_ota *}

test netlist-missing-3 {a subcircuit without a transistor fails} -body {
    netlist::devices [file join $cases netlist_passive.spice] tvc_ramp
} -returnCodes error -match glob -result {netlist: no transistor *}

# margins

test headroom-margin-1 {a saturated device's margin is VSD above VDSAT, whatever the sign of VDSAT} -body {
    list [format %.3f [headroom::margin saturated 0.30 0.12]] [format %.3f [headroom::margin saturated 0.30 -0.12]]
} -result {0.180 0.180}

test headroom-margin-2 {a switch's margin is its VSD below 0.15 V} -body {
    format %.3f [headroom::margin switch 0.04 0.3]
} -result 0.110

test headroom-margin-3 {just past the 0.05 V limit on either kind} -body {
    list [expr {[headroom::margin saturated 0.169 0.12] < 0.05}] [expr {[headroom::margin switch 0.101 0] < 0.05}] \
        [expr {[headroom::margin saturated 0.171 0.12] < 0.05}] [expr {[headroom::margin switch 0.099 0] < 0.05}]
} -result {1 1 0 0}

test headroom-least-1 {the least margin in both orders} -body {
    list [headroom::least {0.2 0.1}] [headroom::least {0.1 0.2}] [headroom::least {0.3 -0.02 0.1}]
} -result {0.1 0.1 -0.02}

test headroom-least-2 {no margin fails} -body {
    headroom::least {}
} -returnCodes error -result {headroom: no margin to compare}

test headroom-garbled-1 {a garbled value fails} -body {
    headroom::least {0.1 nan?}
} -returnCodes error -match glob -result {headroom: *is not a number}

test headroom-garbled-2 {an unknown kind fails} -body {
    headroom::margin linear 0.3 0.1
} -returnCodes error -result {headroom: unknown kind 'linear'}

cleanupTests
