set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench iref_figures.tcl]
source [file join $root bench card.tcl]
source [file join $root bench iref_deck.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_PROCESS} {
    if {![info exists env($name)]} {
        puts stderr "tempco_card: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set temps {0 27 50}
set sheets {1 1700 2 2000 3 2300}
if {$argv ni {{} every}} {
    puts stderr "tempco_card: unknown argument '$argv'"
    exit 1
}

# every setting's drift at tt, or at every corner when asked (the full grid)
if {$env(SIGNOFF_PROCESS) eq "tt" || [lindex $argv 0] eq "every"} {
    set drifted {1 2 3}
} else {
    set drifted {2}
}

# the follower, and the copies that subtract the ptat share at its source
set devices [netlist::devices $env(SIGNOFF_NETLIST) tvc_iref]
set follower [netlist::select $devices nfet_03v3_nvt d IU]
set copies [netlist::select $devices pfet_01v8_lvt d FS]
if {[llength $follower] != 1} {
    puts stderr "tempco_card: [llength $follower] followers found in $env(SIGNOFF_NETLIST), 1 expected"
    exit 1
}
if {[llength $copies] == 0} {
    puts stderr "tempco_card: no subtracting copy found in $env(SIGNOFF_NETLIST)"
    exit 1
}
set follower [lindex $follower 0]
set gate [netlist::node xdut [dict get $follower g]]
set source [netlist::node xdut [dict get $follower s]]
set follower_current "@m.xdut.[dict get $follower path].m[dict get $follower model]\[id\]"
set copy_current [join [lmap device $copies {
    string cat "@m.xdut.[dict get $device path].m[dict get $device model]\[id\]"
}] " + "]

proc deck {path header sheet temp} {
    global env gate source
    iref::deck $path "tvc_iref under the card's coefficient at $sheet Ohm/sq and $temp C" $header \
        $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) "v(xdut.vn2)=0.58 v(xdut.st)=0 v($gate)=0.5 v($source)=0.47"
}

# IU and the copies' current at one setting, from a running operating point
proc point {session setting {rtrim 1}} {
    global vdd source copy_current follower_current
    iref::set_inputs $session $vdd tcsel $setting rtrim $rtrim
    ngspice::send $session op
    set iu [ngspice::value $session $follower_current]
    iref::running $iu [ngspice::value $session "v($source)"] $vdd
    return [list $iu [ngspice::value $session $copy_current] [ngspice::value $session "i(vout)"]]
}

set session [ngspice::open]
set iout {}
set iu {}
set copy {}
set reference {}
foreach {setting sheet} $sheets {
    set at [expr {$setting in $drifted ? $temps : {27}}]
    foreach temp $at {
        set header [card::header $env(SIGNOFF_HEADER) $sheet $temp $env(SIGNOFF_DIR)]
        set path [file join $env(SIGNOFF_DIR) card_${setting}_$temp.spice]
        deck $path $header $sheet $temp
        ngspice::send $session "source $path"
        # a source restores the header's temperature
        ngspice::send $session "set temp = $temp"
        lassign [point $session $setting] current share
        dict set iu $setting $temp $current
        dict set copy $setting $temp $share
        if {$setting in $drifted} {
            foreach rtrim {0 1 2 3} {
                dict set iout $setting $rtrim $temp [lindex [point $session $setting $rtrim] 2]
            }
        }
        if {$temp == 27} {
            dict set reference $setting [lindex [point $session 0] 0]
        }
        ngspice::send $session remcirc
    }
}
ngspice::close $session

set drifts {}
foreach setting $drifted {
    set drift [iref::drift [dict get $iu $setting]]
    lappend drifts $drift
    puts [format "drift_s%d_ppm_per_c = %.6g" $setting $drift]
}
set coarse {}
foreach setting $drifted {
    foreach rtrim {0 1 2 3} {
        lappend coarse [iref::drift [dict get $iout $setting $rtrim]]
    }
}
set matches {}
foreach {setting sheet} $sheets {
    set match [iref::match [dict get $iu $setting 27] [dict get $reference $setting]]
    lappend matches [expr {abs($match)}]
    puts [format "match_s%d_pct = %.6g" $setting $match]
}

# setting 2's branches for the hand combination: the resistor's current is IU plus the copies'
set resistor {}
foreach temp $temps {
    dict set resistor $temp [expr {[dict get $iu 2 $temp] + [dict get $copy 2 $temp]}]
}
puts [format "share_copy = %.6g" [expr {[dict get $copy 2 27] / [dict get $iu 2 27]}]]
puts [format "tc_resistor_branch_ppm_per_c = %.6g" [iref::segment $resistor 0]]
puts [format "tc_copy_branch_ppm_per_c = %.6g" [iref::segment [dict get $copy 2] 0]]
puts [format "drift_s2_0c_ppm_per_c = %.6g" [iref::segment [dict get $iu 2] 0]]
puts [format "drift_ppm_per_c = %.6g" [iref::greatest $drifts]]
puts [format "match_pct = %.6g" [iref::greatest $matches]]
puts [format "iout_drift_ppm_per_c = %.6g" [iref::greatest $coarse]]
