namespace eval headroom {
    variable switch_budget 0.15
}

# margin of one device: VSD above VDSAT, or for a switch its VSD below the budget
proc headroom::margin {kind vsd vdsat} {
    variable switch_budget
    foreach value [list $vsd $vdsat] {
        if {![string is double -strict $value]} {
            error "headroom: '$value' is not a number"
        }
    }
    switch -- $kind {
        saturated {
            return [expr {$vsd - abs($vdsat)}]
        }
        switch {
            return [expr {$switch_budget - $vsd}]
        }
        default {
            error "headroom: unknown kind '$kind'"
        }
    }
}

proc headroom::least {margins} {
    if {[llength $margins] == 0} {
        error "headroom: no margin to compare"
    }
    set least ""
    foreach value $margins {
        if {![string is double -strict $value]} {
            error "headroom: '$value' is not a number"
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}
