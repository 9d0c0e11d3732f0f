set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench logic_table.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "logic: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
set corner_temp $env(SIGNOFF_TEMP)

set ramp_ns 1000
set edge_ns 0.2
# the steering switches' gates on GDUMP and GRAMP, the reset switch's on RESET
set loads {reset 40f gdump 40f gramp 40f hold 10f holdb 10f}

proc waveform {events input} {
    global vdd edge_ns
    set points [list 0 0]
    foreach event $events {
        lassign $event time name level
        if {$name ne $input} {
            continue
        }
        lappend points [format %.3fn $time] [lindex $points end] \
            [format %.3fn [expr {$time + $edge_ns}]] [expr {$level * $vdd}]
    }
    return "pwl([join $points])"
}

proc deck {name events} {
    global env folder vdd ramp_ns loads
    set path [file join $folder $name.spice]
    set out [open $path w]
    puts $out "* tvc_logic $name"
    puts $out ".include \"$env(SIGNOFF_HEADER)\""
    puts $out ".include \"$env(SIGNOFF_NETLIST)\""
    puts $out "vdd avdd 0 pwl(0 0 ${ramp_ns}n $vdd)"
    foreach input {start stop rst} {
        puts $out "v$input $input 0 [waveform $events $input]"
    }
    dict for {output load} $loads {
        puts $out "c$output $output 0 $load"
    }
    puts $out "xdut avdd 0 start stop rst reset gdump gramp hold holdb tvc_logic"
    puts $out ".end"
    close $out
    return $path
}

proc crossing {session name vector edge after} {
    global vdd
    return [expr {[ngspice::measure [ngspice::send $session \
        "meas tran $name when v($vector)=[expr {$vdd / 2}] $edge=1 from=${after}n"] $name] * 1e9}]
}

# START-to-steer minus STOP-to-steer, the overlap at STOP and RESET's lag at START, ns
proc conversion {session start stop} {
    global edge_ns
    set dump_off [crossing $session dump_off gdump rise $start]
    set released [crossing $session released reset fall $start]
    set dump_on [crossing $session dump_on gdump fall $stop]
    set ramp_off [crossing $session ramp_off gramp rise $stop]
    set start [expr {$start + $edge_ns / 2}]
    set stop [expr {$stop + $edge_ns / 2}]
    return [list [expr {($dump_off - $start) - ($dump_on - $stop)}] [logic::overlap $dump_on $ramp_off] \
        [expr {$released - $dump_off}]]
}

proc transient {session temp end step} {
    ngspice::send $session "set temp = $temp"
    ngspice::send $session "tran 0.01n ${end}n 0 $step"
}

# every sequence at the corner's temperature
set events [logic::events]
set session [ngspice::open]
ngspice::send $session "source [deck logic $events]"
transient $session $corner_temp [expr {[lindex $events end 0] + 200}] 0.5n
set samples {}
set currents {}
foreach time [logic::sample_times] {
    foreach output $logic::outputs {
        dict set samples $time $output [ngspice::measure [ngspice::send $session \
            "meas tran level find v($output) at=${time}n"] level]
    }
    lappend currents [expr {-[ngspice::measure [ngspice::send $session \
        "meas tran supply avg i(vdd) from=[expr {$time - 30}]n to=${time}n"] supply] * 1e6}]
}
lassign [logic::conversion] start stop
lassign [conversion $session $start $stop] skew overlap lag
ngspice::close $session

# the conversion alone, moved to follow the power-up, at 0 C and 50 C
set shift [expr {$start - 1400}]
set moved [lmap event [logic::conversion_events] {
    lreplace $event 0 0 [expr {[lindex $event 0] - $shift}]
}]
set session [ngspice::open]
ngspice::send $session "source [deck conversion $moved]"
set end [expr {[lindex $moved end 0] + 100}]
transient $session 0 $end 0.1n
set cold [lindex [conversion $session [expr {$start - $shift}] [expr {$stop - $shift}]] 0]
transient $session 50 $end 0.1n
set hot [lindex [conversion $session [expr {$start - $shift}] [expr {$stop - $shift}]] 0]
ngspice::close $session

set failing [logic::mismatches $samples $vdd]
foreach name $failing {
    puts stderr "logic: the outputs differ from the table in '$name'"
}
puts [format "sequences_failed = %d" [llength $failing]]
puts [format "overlap_ns = %.6g" $overlap]
puts [format "skew_ns = %.6g" $skew]
puts [format "reset_lag_ns = %.6g" $lag]
puts [format "skew_drift_ps_per_c = %.6g" [logic::drift $cold $hot 0 50]]
puts [format "current_ua = %.6g" [logic::greatest $currents]]
