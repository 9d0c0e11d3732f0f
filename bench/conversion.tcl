namespace eval conversion {
    # timing, ns
    variable reset_ns 200
    variable armed_ns 50
    variable long_armed_ns 10000
    variable hold_ns 150
    variable long_hold_ns 2000
    variable gap_ns 5
    variable overlap_ns 1
    variable edge_ns 0.2
}

proc conversion::delays {} {
    set delays {}
    for {set delay 100} {$delay <= 500} {incr delay 10} {
        lappend delays $delay
    }
    return $delays
}

proc conversion::step {listName time level} {
    variable edge_ns
    upvar $listName points
    set last [lindex $points end]
    lappend points [format %.3fn $time] $last [format %.3fn [expr {$time + $edge_ns}]] $level
}

# The sweep's drive waveforms and read times. One conversion at the longest delay
# warms the bias nodes before the measured sweep, and two more at 300 ns after a
# short and a long armed time close it. Both steering switches and the reset switch
# stay on from reset until START, so the ramp cascode's source is driven whenever
# the array is not ramping; while the array holds, the clamp ties that source to
# the dump node.
proc conversion::plan {vdd} {
    variable reset_ns
    variable armed_ns
    variable long_armed_ns
    variable hold_ns
    variable long_hold_ns
    variable gap_ns
    variable overlap_ns

    set delays [delays]
    set sequence [list [list 500 $armed_ns]]
    foreach delay $delays {
        lappend sequence [list $delay $armed_ns]
    }
    lappend sequence [list 300 $armed_ns] [list 300 $long_armed_ns]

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
    return [dict create delays $delays reset $reset gramp $gramp gdump $gdump hold $hold holdb $holdb \
        reads [lrange $reads 1 end-2] idle_reads [lrange $reads end-1 end] late_read $late_read \
        last_stop [lindex $stops end-2] end [expr {$late_read + $gap_ns}]]
}

# the drive sources of one tvc_ramp instance
proc conversion::sources {out plan} {
    foreach name {reset gramp gdump hold holdb} {
        puts $out "v$name $name 0 pwl([join [dict get $plan $name]])"
    }
}
