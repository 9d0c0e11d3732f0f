namespace eval ota {}

proc ota::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "ota: '$value' is not a number"
    }
    return $value
}

# inputs and follower errors as two lists of equal length, inputs rising
proc ota::check {inputs errors} {
    if {[llength $inputs] == 0 || [llength $inputs] != [llength $errors]} {
        error "ota: [llength $inputs] inputs and [llength $errors] errors"
    }
    set previous ""
    foreach input $inputs error $errors {
        number $input
        number $error
        if {$previous ne "" && $input <= $previous} {
            error "ota: inputs do not rise at $input"
        }
        set previous $input
    }
}

# the last input, going up (direction 1) or down (-1) from centre, up to which every
# error stays within band of the error at centre; centre must be one of the inputs
proc ota::edge {inputs errors centre band direction} {
    check $inputs $errors
    number $band
    set start [lsearch -exact -real $inputs $centre]
    if {$start < 0} {
        error "ota: no input at the centre $centre V"
    }
    if {$direction ni {1 -1}} {
        error "ota: direction $direction is neither 1 nor -1"
    }
    set reference [lindex $errors $start]
    set edge $centre
    for {set index $start} {$index >= 0 && $index < [llength $inputs]} {incr index $direction} {
        if {abs([lindex $errors $index] - $reference) >= $band} {
            break
        }
        set edge [lindex $inputs $index]
    }
    return $edge
}

# how far a settling output is from its final value, in mV
proc ota::settle_mv {late final} {
    number $late
    number $final
    return [expr {abs($late - $final) * 1e3}]
}

# overshoot of a step, percent of the step
proc ota::overshoot {before peak final} {
    foreach value [list $before $peak $final] {
        number $value
    }
    set step [expr {$final - $before}]
    if {$step <= 0} {
        error "ota: the step does not rise ($before V to $final V)"
    }
    return [expr {max(0.0, ($peak - $final) / $step * 100)}]
}
