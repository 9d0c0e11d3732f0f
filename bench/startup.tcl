set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench iref_figures.tcl]
source [file join $root bench iref_deck.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "startup: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)

# timing, us
set delay 1
set ramps {1 100}
set window 150
set sample 1
set band 0.01

# the start-up branch: the device that pulls VP2 down while ST is high, and the one that discharges ST
set devices [netlist::devices $env(SIGNOFF_NETLIST) tvc_iref]
set branch [concat [netlist::select $devices nfet_01v8_lvt g ST] [netlist::select $devices nfet_01v8_lvt d ST]]
if {[llength $branch] != 2} {
    puts stderr "startup: [llength $branch] start-up devices found in $env(SIGNOFF_NETLIST), 2 expected"
    exit 1
}
set follower [netlist::select $devices nfet_03v3_nvt d IU]
if {[llength $follower] != 1} {
    puts stderr "startup: [llength $follower] followers found in $env(SIGNOFF_NETLIST), 1 expected"
    exit 1
}
set follower [lindex $follower 0]
set follower_gate "v([netlist::node xdut [dict get $follower g]])"
set follower_source "v([netlist::node xdut [dict get $follower s]])"
set follower_current "@m.xdut.[dict get $follower path].m[dict get $follower model]\[id\]"
set currents [lmap device $branch {
    string cat "@m.xdut.[dict get $device path].m[dict get $device model]\[id\]"
}]

set settles {}
set leaks {}
foreach ramp $ramps {
    set top [expr {$delay + $ramp}]
    set end [expr {$top + $window}]
    set deck [file join $env(SIGNOFF_DIR) startup_$ramp.spice]
    iref::deck $deck "tvc_iref start-up, AVDD ramped in $ramp us" $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $vdd "v(xdut.vn2)=0.58 v(xdut.st)=0 $follower_gate=0.5 $follower_source=0.47" \
        "dc $vdd pwl(0 0 ${delay}u 0 ${top}u $vdd)"

    set session [ngspice::open]
    ngspice::send $session "source $deck"

    # the operating point at the full supply, from the working state
    ngspice::send $session op
    set final [ngspice::value $session "i(vout)"]
    iref::running [ngspice::value $session $follower_current] [ngspice::value $session $follower_source] $vdd

    ngspice::send $session "save i(vout) [join $currents]"
    ngspice::send $session "tran 0.2u ${end}u 0 0.2u uic"
    set times {}
    set values {}
    for {set time $delay} {$time <= $end + 1e-9} {set time [expr {$time + $sample}]} {
        lappend times $time
        lappend values [ngspice::measure [ngspice::send $session "meas tran sample find i(vout) at=${time}u"] sample]
    }
    set leak 0
    foreach current $currents {
        set leak [expr {$leak + abs([ngspice::measure [ngspice::send $session "meas tran leak find $current at=${end}u"] leak])}]
    }
    ngspice::close $session

    set settle [iref::settle $times $values $final $band $top]
    puts [format "settle_%dus_ramp_us = %.6g" $ramp $settle]
    puts [format "branch_%dus_ramp_na = %.6g" $ramp [expr {$leak * 1e9}]]
    lappend settles $settle
    lappend leaks [expr {$leak * 1e9}]
}
puts [format "settle_us = %.6g" [iref::greatest $settles]]
puts [format "branch_na = %.6g" [iref::greatest $leaks]]
