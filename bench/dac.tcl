set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench iref_figures.tcl]
source [file join $root bench iref_deck.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "dac: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)

set devices [netlist::devices $env(SIGNOFF_NETLIST) tvc_iref]
set follower [netlist::select $devices nfet_03v3_nvt d IU]
if {[llength $follower] != 1} {
    puts stderr "dac: [llength $follower] followers found in $env(SIGNOFF_NETLIST), 1 expected"
    exit 1
}
set follower [lindex $follower 0]
set follower_gate "v([netlist::node xdut [dict get $follower g]])"
set follower_source "v([netlist::node xdut [dict get $follower s]])"
set follower_current "@m.xdut.[dict get $follower path].m[dict get $follower model]\[id\]"

set deck [file join $env(SIGNOFF_DIR) dac.spice]
iref::deck $deck "tvc_iref code sweep" $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd \
    "v(xdut.vn2)=0.58 v(xdut.st)=0 $follower_gate=0.5 $follower_source=0.47"
set session [ngspice::open]
ngspice::send $session "source $deck"

# every code at every coarse setting
set sweep {}
foreach rtrim {0 1 2 3} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        iref::set_inputs $session $vdd rtrim $rtrim code $code
        ngspice::send $session op
        iref::running [ngspice::value $session $follower_current] [ngspice::value $session $follower_source] $vdd
        lappend currents [ngspice::value $session "i(vout)"]
    }
    dict set sweep $rtrim $currents
}
ngspice::close $session

set steps {}
set at_16 {}
foreach rtrim {0 1 2 3} {
    set currents [dict get $sweep $rtrim]
    set step [iref::least_step $currents]
    lappend steps $step
    dict set at_16 $rtrim [lindex $currents 16]
    puts [format "r%d_code0_ua = %.6g" $rtrim [expr {[lindex $currents 0] * 1e6}]]
    puts [format "r%d_code31_ua = %.6g" $rtrim [expr {[lindex $currents 31] * 1e6}]]
    puts [format "r%d_least_step_lsb = %.6g" $rtrim $step]
}
foreach rtrim {0 2 3} {
    puts [format "r%d_ratio = %.6g" $rtrim [expr {[dict get $at_16 $rtrim] / [dict get $at_16 1]}]]
}
puts [format "iout_ua = %.6g" [expr {[dict get $at_16 1] * 1e6}]]
puts [format "coarse_error_pct = %.6g" [iref::coarse_error $at_16 $iref::coarse_ratios 1]]
puts [format "least_step_lsb = %.6g" [tcl::mathfunc::min {*}$steps]]
puts [format "span = %.6g" [iref::span [lindex [dict get $sweep 3] 31] [lindex [dict get $sweep 0] 0]]]
