set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench headroom.tcl]
source [file join $root bench conversion.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "ramp: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

set plan [conversion::plan $vdd]
set delays [dict get $plan delays]
set reads [dict get $plan reads]
set idle_reads [dict get $plan idle_reads]
set late_read [dict get $plan late_read]
set last_stop [dict get $plan last_stop]
set time [dict get $plan end]

# devices whose margin is reported
set devices [netlist::devices $env(SIGNOFF_NETLIST) tvc_ramp]
set source [netlist::select $devices pfet_01v8_lvt d SRC s AVDD]
set cascode [netlist::select $devices pfet_01v8_lvt g VBC d RAMP]
set switch [netlist::select $devices pfet_01v8_lvt g GRAMP s SRC]
foreach {group found} [list source $source cascode $cascode switch $switch] {
    if {[llength $found] == 0} {
        puts stderr "ramp: no $group device found in $env(SIGNOFF_NETLIST)"
        exit 1
    }
}

set deck [file join $folder ramp.spice]
set out [open $deck w]
puts $out "* tvc_ramp linearity sweep"
puts $out ".include \"$env(SIGNOFF_HEADER)\""
puts $out ".include \"$env(SIGNOFF_NETLIST)\""
puts $out "vdd avdd 0 $vdd"
puts $out "vss avss 0 0"
puts $out "ibp vbp 0 3.72u"
puts $out "ibc vbc 0 1u"
# the buffer that will hold the dump node at the ramp voltage
puts $out "edump dump 0 ramp 0 1"
conversion::sources $out $plan
puts $out "xdut avdd avss vbp vbc gramp gdump reset dump ramp hold holdb tvc_ramp"
puts $out ".end"
close $out

set saved {v(ramp) v(avdd)}
foreach device [concat $source $cascode $switch] {
    lappend saved [netlist::vdsat xdut $device]
    foreach terminal {d s} {
        lappend saved "v([netlist::node xdut [dict get $device $terminal]])"
    }
}

set session [ngspice::open]
ngspice::send $session "source $deck"
ngspice::send $session "save [join [lsort -unique $saved]]"
set stop_time [expr {$time + 10}]
ngspice::send $session "tran 1n ${stop_time}n 0 1n"

set table [open [file join $folder ramp_held.txt] w]
puts $table "# delay_ns held_v"
foreach delay $delays at $reads {
    set held [ngspice::measure [ngspice::send $session "meas tran held find v(ramp) at=${at}n"] held]
    puts $table "$delay $held"
}
close $table

lassign [lmap at $idle_reads {
    ngspice::measure [ngspice::send $session "meas tran held find v(ramp) at=${at}n"] held
}] short_armed long_armed
set late [ngspice::measure [ngspice::send $session "meas tran held find v(ramp) at=${late_read}n"] held]

# margins 1 ns before the 500 ns stop
set probe [expr {$last_stop - 1}]
proc at_probe {session expression} {
    global probe
    ngspice::measure [ngspice::send $session "meas tran probe find $expression at=${probe}n"] probe
}
set margins {}
foreach group {source cascode switch} {
    set found {}
    foreach device [set $group] {
        set vsd [expr {[at_probe $session "v([netlist::node xdut [dict get $device s]])"] - [at_probe $session "v([netlist::node xdut [dict get $device d]])"]}]
        set vdsat [at_probe $session [netlist::vdsat xdut $device]]
        lappend found [headroom::margin [expr {$group eq "switch" ? "switch" : "saturated"}] $vsd $vdsat]
    }
    dict set margins $group [headroom::least $found]
}
ngspice::close $session

set fit [exec python3 [file join $root bench fit.py] [file join $folder ramp_held.txt] --start 100 --stop 500 --step 10]
puts $fit
regexp -line {^slope_mv_per_ns = (\S+)$} $fit -> slope
set volts_per_ns [expr {$slope / 1000.0}]
puts [format "armed_shift_ns = %.6g" [expr {abs($long_armed - $short_armed) / $volts_per_ns}]]
puts [format "hold_creep_ns = %.6g" [expr {abs($late - $long_armed) / $volts_per_ns}]]
foreach group {source cascode switch} {
    puts [format "headroom_%s_v = %.6g" $group [dict get $margins $group]]
}
puts [format "headroom_v = %.6g" [headroom::least [dict values $margins]]]
