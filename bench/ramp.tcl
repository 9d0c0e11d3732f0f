set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench headroom.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "ramp: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

# conversion timing, ns
set reset_ns 200
set armed_ns 50
set long_armed_ns 10000
set hold_ns 150
set long_hold_ns 2000
set gap_ns 5
set overlap_ns 1
set edge_ns 0.2
set delays {}
for {set delay 100} {$delay <= 500} {incr delay 10} {
    lappend delays $delay
}

# one conversion at the longest delay warms the bias nodes before the measured sweep,
# and two more at 300 ns after a short and a long armed time close it
set sequence [list [list 500 $armed_ns]]
foreach delay $delays {
    lappend sequence [list $delay $armed_ns]
}
lappend sequence [list 300 $armed_ns] [list 300 $long_armed_ns]

proc step {listName time level} {
    upvar $listName points
    global edge_ns
    set last [lindex $points end]
    lappend points [format %.3fn $time] $last [format %.3fn [expr {$time + $edge_ns}]] $level
}

# Both steering switches and the reset switch stay on from reset until START, so the
# ramp cascode's source is driven whenever the array is not ramping; while the array
# holds, the clamp ties that source to the dump node.
set reset [list 0 $vdd]
set gramp [list 0 0]
set gdump [list 0 0]
set hold [list 0 0]
set holdb [list 0 $vdd]
set reads {}
set stops {}
set time 10.0
foreach conversion $sequence {
    lassign $conversion delay armed
    if {[lindex $reset end] != $vdd} {
        step reset $time $vdd
        step hold $time 0
        step holdb $time $vdd
        step gramp [expr {$time + $overlap_ns}] 0
    }
    set start [expr {$time + $reset_ns + $armed}]
    step reset $start 0
    step gdump $start $vdd
    set stop [expr {$start + $delay}]
    step gdump $stop 0
    step gramp [expr {$stop + $overlap_ns}] $vdd
    step hold [expr {$stop + 2 * $overlap_ns}] $vdd
    step holdb [expr {$stop + 2 * $overlap_ns}] 0
    lappend reads [expr {$stop + $hold_ns}]
    lappend stops $stop
    set time [expr {$stop + $hold_ns + $gap_ns}]
}
set late_read [expr {[lindex $stops end] + $long_hold_ns}]
set time [expr {$late_read + $gap_ns}]
set idle_reads [lrange $reads end-1 end]
set reads [lrange $reads 1 end-2]
set last_stop [lindex $stops end-2]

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
puts $out "vreset reset 0 pwl([join $reset])"
puts $out "vgramp gramp 0 pwl([join $gramp])"
puts $out "vgdump gdump 0 pwl([join $gdump])"
puts $out "vhold hold 0 pwl([join $hold])"
puts $out "vholdb holdb 0 pwl([join $holdb])"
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
