namespace eval iref {
    variable reference_temp 27
}

proc iref::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "iref: '$value' is not a number"
    }
    return $value
}

# signed drift from the reference temperature to temp, ppm/C
proc iref::segment {currents temp} {
    variable reference_temp
    foreach at [list $reference_temp $temp] {
        if {![dict exists $currents $at]} {
            error "iref: no current at $at C"
        }
    }
    if {$temp == $reference_temp} {
        error "iref: a drift needs a temperature other than $reference_temp C"
    }
    set reference [number [dict get $currents $reference_temp]]
    set current [number [dict get $currents $temp]]
    if {$reference <= 0} {
        error "iref: the current at $reference_temp C is not positive ($reference)"
    }
    return [expr {($current / $reference - 1) / ($temp - $reference_temp) * 1e6}]
}

# largest |drift| over every temperature but the reference, ppm/C
proc iref::drift {currents} {
    variable reference_temp
    set found {}
    foreach temp [dict keys $currents] {
        if {$temp != $reference_temp} {
            lappend found [expr {abs([segment $currents $temp])}]
        }
    }
    if {[llength $found] == 0} {
        error "iref: a drift needs a temperature other than $reference_temp C"
    }
    return [greatest $found]
}

proc iref::greatest {values} {
    if {[llength $values] == 0} {
        error "iref: no value to compare"
    }
    set result ""
    foreach value $values {
        number $value
        if {$result eq "" || $value > $result} {
            set result $value
        }
    }
    return $result
}

# change of a sink current between two drain voltages, percent
proc iref::sink_error {low high} {
    number $low
    number $high
    if {$high <= 0} {
        error "iref: the sink current at the higher voltage is not positive ($high)"
    }
    return [expr {abs($low / $high - 1) * 100}]
}

# time after start from which every sample stays within band (a fraction) of final;
# a trace that ends outside the band settles at the end of the window
proc iref::settle {times values final band start} {
    foreach value [list $final $band $start] {
        number $value
    }
    if {$final <= 0} {
        error "iref: the final value is not positive ($final)"
    }
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "iref: [llength $times] times and [llength $values] samples"
    }
    set last $start
    set previous ""
    foreach time $times value $values {
        number $time
        number $value
        if {$previous ne "" && $time <= $previous} {
            error "iref: sample times do not rise at $time"
        }
        set previous $time
        if {$time >= $start && abs($value / $final - 1) > $band} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

# signed change of a current against a reference, percent
proc iref::match {current reference} {
    number $current
    number $reference
    if {$reference <= 0} {
        error "iref: the reference current is not positive ($reference)"
    }
    return [expr {($current / $reference - 1) * 100}]
}

# an operating point with the follower off and its source above the rails is a
# second solution that ngspice can land on; it is never read as a figure
proc iref::running {iu source vdd} {
    foreach value [list $iu $source $vdd] {
        number $value
    }
    if {$iu < 1e-7 || $source <= 0.1 || $source >= $vdd} {
        error "iref: not the running state (IU $iu A, follower source $source V)"
    }
}

# logic levels of a binary code, least significant bit first
proc iref::levels {value bits vdd} {
    number $vdd
    if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $bits)} {
        error "iref: '$value' is not a $bits-bit code"
    }
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend result [expr {(($value >> $bit) & 1) * $vdd}]
    }
    return $result
}

# smallest step between consecutive codes, in units of the mean step over the sweep
proc iref::least_step {currents} {
    if {[llength $currents] < 2} {
        error "iref: a step needs two codes, [llength $currents] given"
    }
    foreach current $currents {
        number $current
    }
    set mean [expr {([lindex $currents end] - [lindex $currents 0]) / ([llength $currents] - 1)}]
    if {$mean <= 0} {
        error "iref: the sweep does not rise (mean step $mean)"
    }
    set steps {}
    for {set code 1} {$code < [llength $currents]} {incr code} {
        lappend steps [expr {([lindex $currents $code] - [lindex $currents [expr {$code - 1}]]) / $mean}]
    }
    return [tcl::mathfunc::min {*}$steps]
}

# worst |current / current of the reference setting / design ratio - 1| over the other settings, percent
proc iref::coarse_error {currents ratios reference} {
    if {![dict exists $currents $reference]} {
        error "iref: no current at the reference setting $reference"
    }
    set base [number [dict get $currents $reference]]
    if {$base <= 0} {
        error "iref: the current at the reference setting is not positive ($base)"
    }
    set errors {}
    dict for {setting ratio} $ratios {
        if {![dict exists $currents $setting]} {
            error "iref: no current at setting $setting"
        }
        number $ratio
        set current [number [dict get $currents $setting]]
        lappend errors [expr {abs($current / $base / $ratio - 1) * 100}]
    }
    return [greatest $errors]
}

proc iref::span {top bottom} {
    number $top
    number $bottom
    if {$bottom <= 0} {
        error "iref: the lowest current is not positive ($bottom)"
    }
    return [expr {$top / $bottom}]
}
