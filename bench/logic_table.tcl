namespace eval logic {
    variable outputs {reset gdump gramp hold holdb}

    # sequences on one time axis, ns; each event is {time input level}, and every
    # sample comes at least 50 ns after the last edge
    variable sequences {
        {{power-up with RST low}
            {{1300 start 1} {1320 start 0}}
            {1200 1400}}
        {{START during RST}
            {{1500 rst 1} {1600 start 1} {1620 start 0} {1800 rst 0} {1900 start 1} {1920 start 0}
             {2100 stop 1} {2120 stop 0}}
            {1700 2000 2200}}
        {{STOP before START}
            {{2300 rst 1} {2500 rst 0} {2600 stop 1} {2620 stop 0} {2800 start 1} {2820 start 0}}
            {2450 2700 2900}}
        {{a second START after STOP}
            {{3000 rst 1} {3200 rst 0} {3300 start 1} {3320 start 0} {3400 stop 1} {3420 stop 0}
             {3600 start 1} {3620 start 0}}
            {3500 3700}}
        {{START and STOP 2 ns apart}
            {{3800 rst 1} {4000 rst 0} {4100 start 1} {4120 start 0} {4102 stop 1} {4122 stop 0}}
            {4250}}
        {{a STOP pulse of 1 ns}
            {{4300 rst 1} {4500 rst 0} {4600 start 1} {4620 start 0} {4700 stop 1} {4701 stop 0}}
            {4800}}
        {{RST released between two edges}
            {{4900 rst 1} {5000 start 1} {5020 start 0} {5100 rst 0} {5200 stop 1} {5220 stop 0}
             {5400 start 1} {5420 start 0}}
            {5300 5500}}
        {{a conversion}
            {{5600 rst 1} {5800 rst 0} {5900 start 1} {5920 start 0} {6000 stop 1} {6020 stop 0}
             {6200 rst 1} {6400 rst 0}}
            {5980 6100 6300 6500}}
    }
}

proc logic::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "logic: '$value' is not a number"
    }
    return $value
}

# every event of every sequence, in time order
proc logic::events {} {
    variable sequences
    set all {}
    foreach sequence $sequences {
        lappend all {*}[lindex $sequence 1]
    }
    return [lsort -real -index 0 $all]
}

# the table's outputs at a time: S and P come up clear and set, RST clears both while
# high, a START edge sets S while P is clear, a STOP edge sets P
proc logic::expected {events time} {
    set s 0
    set p 1
    array set level {rst 0 start 0 stop 0}
    foreach event [lsort -real -index 0 $events] {
        lassign $event at input value
        if {$at >= $time} {
            break
        }
        if {$input ni {rst start stop} || $value ni {0 1}} {
            error "logic: event '$event' is not an input going to 0 or 1"
        }
        set rising [expr {$value && !$level($input)}]
        set level($input) $value
        if {$level(rst)} {
            set s 0
            set p 0
        } elseif {$rising && $input eq "start" && !$p} {
            set s 1
        } elseif {$rising && $input eq "stop"} {
            set p 1
        }
    }
    set holding [expr {$s && $p}]
    return [dict create reset [expr {!$s}] gdump [expr {$s && !$p}] gramp $holding \
        hold $holding holdb [expr {!$holding}]]
}

# 1 above 90 % of the supply, 0 below 10 %, X between
proc logic::level {volts vdd} {
    number $volts
    number $vdd
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    return X
}

# the names of the sequences whose sampled outputs differ from the table; samples
# maps each sample time to a dict of output voltages
proc logic::mismatches {samples vdd} {
    variable sequences
    variable outputs
    set events [events]
    set failing {}
    foreach sequence $sequences {
        lassign $sequence name - times
        set differs 0
        foreach time $times {
            if {![dict exists $samples $time]} {
                error "logic: no sample at $time ns"
            }
            set want [expected $events $time]
            foreach output $outputs {
                if {![dict exists $samples $time $output]} {
                    error "logic: no $output at $time ns"
                }
                if {[level [dict get $samples $time $output] $vdd] ne [dict get $want $output]} {
                    set differs 1
                }
            }
        }
        if {$differs} {
            lappend failing $name
        }
    }
    return $failing
}

# the START and STOP times of the last sequence, a plain conversion, and its events
proc logic::conversion {} {
    variable sequences
    set start ""
    set stop ""
    foreach event [lindex $sequences end 1] {
        lassign $event time input level
        if {$input eq "start" && $level == 1 && $start eq ""} {
            set start $time
        }
        if {$input eq "stop" && $level == 1 && $stop eq ""} {
            set stop $time
        }
    }
    return [list $start $stop]
}

proc logic::conversion_events {} {
    variable sequences
    return [lsort -real -index 0 [lindex $sequences end 1]]
}

proc logic::sample_times {} {
    variable sequences
    set times {}
    foreach sequence $sequences {
        lappend times {*}[lindex $sequence 2]
    }
    return $times
}

# both steering switches on, from the dump switch's turn-on to the ramp switch's turn-off
proc logic::overlap {dump_on ramp_off} {
    return [expr {[number $ramp_off] - [number $dump_on]}]
}

# change of the START-to-steer minus STOP-to-steer delay, ns, per degree, in ps/C
proc logic::drift {cold_ns hot_ns cold_c hot_c} {
    foreach value [list $cold_ns $hot_ns $cold_c $hot_c] {
        number $value
    }
    if {$hot_c <= $cold_c} {
        error "logic: the hot run ($hot_c C) is not above the cold one ($cold_c C)"
    }
    return [expr {abs($hot_ns - $cold_ns) * 1e3 / ($hot_c - $cold_c)}]
}

proc logic::greatest {values} {
    if {[llength $values] == 0} {
        error "logic: no values"
    }
    set most ""
    foreach value $values {
        number $value
        if {$most eq "" || $value > $most} {
            set most $value
        }
    }
    return $most
}
