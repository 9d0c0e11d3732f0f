namespace eval card {
    variable parameter sw_sky130_fd_pr__res_xhigh_po_rs
    variable tnom 25
    variable tc2 2.7e-6
}

proc card::tc1 {sheet} {
    return [expr {-1.47e-3 - 5e-7 * $sheet}]
}

# the model card's body factor at temp, from the sheet resistance the card's tc1 is taken at
proc card::factor {sheet temp} {
    variable tnom
    variable tc2
    foreach value [list $sheet $temp] {
        if {![string is double -strict $value]} {
            error "card: '$value' is not a number"
        }
    }
    if {$sheet <= 0} {
        error "card: sheet resistance $sheet is not positive"
    }
    set step [expr {$temp - $tnom}]
    return [expr {1 + [tc1 $sheet] * $step + $tc2 * $step * $step}]
}

# A copy of the header whose resistor parameter file holds a plain sheet resistance,
# because the kit's value carries a GAUSS term and a later .param or alterparam of
# that name is then dropped without a message.
proc card::header {header sheet temp folder} {
    variable parameter
    if {![file readable $header]} {
        error "card: cannot read $header"
    }
    set handle [open $header]
    set lines [split [read $handle] \n]
    close $handle

    set found 0
    set value [expr {$sheet * [factor $sheet $temp]}]
    set name [format "card_%g_%g" $sheet $temp]
    set result {}
    foreach line $lines {
        if {[regexp {^\s*\.include\s+"?([^"\s]*parameters_res_(nom|low|high)\.spice)"?\s*$} $line -> path]} {
            incr found
            set copy [file join $folder $name.res.spice]
            write_parameters $path $copy $value
            set line ".include \"$copy\""
        }
        lappend result $line
    }
    if {$found != 1} {
        error "card: $header includes $found resistor parameter files, 1 expected"
    }
    set path [file join $folder $name.header.spice]
    set handle [open $path w]
    puts -nonewline $handle [join $result \n]
    close $handle
    return $path
}

proc card::write_parameters {source target value} {
    variable parameter
    if {![file readable $source]} {
        error "card: cannot read $source"
    }
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp "^\\s*\\.param\\s+$parameter\\s*=" $line]} {
            incr found
            set line ".param $parameter = $value"
        }
        lappend result $line
    }
    if {$found != 1} {
        error "card: $source sets $parameter $found times, 1 expected"
    }
    set handle [open $target w]
    puts -nonewline $handle [join $result \n]
    close $handle
}
