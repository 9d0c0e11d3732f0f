set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench iref_figures.tcl]
source [file join $root bench iref_deck.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "iref: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set temps {0 27 50}

# the follower, and the device that adds the ptat share at its source
set devices [netlist::devices $env(SIGNOFF_NETLIST) tvc_iref]
set follower [netlist::select $devices nfet_03v3_nvt d IU]
set share [netlist::select $devices nfet_01v8_lvt g VN2 d NA]
if {[llength $follower] != 1} {
    puts stderr "iref: [llength $follower] followers found in $env(SIGNOFF_NETLIST), 1 expected"
    exit 1
}
if {[llength $share] == 0} {
    puts stderr "iref: no share device found in $env(SIGNOFF_NETLIST)"
    exit 1
}
set follower [lindex $follower 0]
set follower_drain "v([netlist::node xdut [dict get $follower d]])"
set follower_gate "v([netlist::node xdut [dict get $follower g]])"
set follower_source "v([netlist::node xdut [dict get $follower s]])"
set follower_current "@m.xdut.[dict get $follower path].m[dict get $follower model]\[id\]"
set share_current [join [lmap device $share {
    string cat "@m.xdut.[dict get $device path].m[dict get $device model]\[id\]"
}] " + "]

set deck [file join $env(SIGNOFF_DIR) iref.spice]
iref::deck $deck "tvc_iref operating point" $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd \
    "v(xdut.vn2)=0.58 v(xdut.st)=0 $follower_gate=0.5 $follower_source=0.47"
set session [ngspice::open]
ngspice::send $session "source $deck"

proc at_temp {session temp} {
    global follower_source follower_current vdd
    ngspice::send $session "set temp = $temp"
    ngspice::send $session op
    iref::running [ngspice::value $session $follower_current] [ngspice::value $session $follower_source] $vdd
}

# IU and the ptat share at the default trim, IOUT at code 16 of every coarse setting
set iu {}
set added {}
set iout {}
foreach temp $temps {
    foreach rtrim {0 1 2 3} {
        iref::set_inputs $session $vdd rtrim $rtrim
        at_temp $session $temp
        dict set iout $rtrim $temp [ngspice::value $session "i(vout)"]
    }
    iref::set_inputs $session $vdd rtrim 1
    at_temp $session $temp
    dict set iu $temp [ngspice::value $session $follower_current]
    dict set added $temp [ngspice::value $session $share_current]
}

at_temp $session $corner_temp
set corner_iu [ngspice::value $session $follower_current]
set corner_iout [ngspice::value $session "i(vout)"]
set follower_vds [expr {[ngspice::value $session $follower_drain] - [ngspice::value $session $follower_source]}]
iref::set_inputs $session $vdd rtrim 3
at_temp $session $corner_temp
set supply [expr {-[ngspice::value $session "i(vdd)"]}]
set sink_high [expr {-[ngspice::value $session "i(vvbc)"]}]
ngspice::send $session "alter vvbc dc = 0.12"
ngspice::send $session op
set sink_low [expr {-[ngspice::value $session "i(vvbc)"]}]
ngspice::close $session

# branch coefficients from 0 C to 27 C, for the hand combination
set resistor {}
foreach temp $temps {
    dict set resistor $temp [expr {[dict get $iu $temp] - [dict get $added $temp]}]
}
set drifts {}
foreach rtrim {0 1 2 3} {
    set drift [iref::drift [dict get $iout $rtrim]]
    lappend drifts $drift
    puts [format "drift_r%d_ppm_per_c = %.6g" $rtrim $drift]
}
puts [format "iu_ua = %.6g" [expr {$corner_iu * 1e6}]]
puts [format "iout_ua = %.6g" [expr {$corner_iout * 1e6}]]
puts [format "drift_ppm_per_c = %.6g" [iref::drift $iu]]
puts [format "iout_drift_ppm_per_c = %.6g" [iref::greatest $drifts]]
puts [format "drift_0c_ppm_per_c = %.6g" [iref::segment $iu 0]]
puts [format "drift_50c_ppm_per_c = %.6g" [iref::segment $iu 50]]
puts [format "share_ptat = %.6g" [expr {[dict get $added 27] / [dict get $iu 27]}]]
puts [format "tc_vgs_branch_ppm_per_c = %.6g" [iref::segment $resistor 0]]
puts [format "tc_ptat_branch_ppm_per_c = %.6g" [iref::segment $added 0]]
puts [format "follower_vds_v = %.6g" $follower_vds]
puts [format "supply_ua = %.6g" [expr {$supply * 1e6}]]
puts [format "vbc_ua = %.6g" [expr {$sink_high * 1e6}]]
puts [format "vbc_error_pct = %.6g" [iref::sink_error $sink_low $sink_high]]
