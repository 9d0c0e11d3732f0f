package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench logic_table.tcl]

# the table

proc state {events time} {
    set outputs [logic::expected $events $time]
    return [lmap name $logic::outputs {dict get $outputs $name}]
}

test logic-expected-1 {power-up leaves the channel disarmed, and START is ignored until RST} -body {
    list [state {} 10] [state {{5 start 1}} 10]
} -result {{1 0 0 0 1} {1 0 0 0 1}}

test logic-expected-2 {RST arms, START ramps, STOP holds} -body {
    set events {{1 rst 1} {2 rst 0} {3 start 1} {5 stop 1}}
    list [state $events 2.5] [state $events 4] [state $events 6]
} -result {{1 0 0 0 1} {0 1 0 0 1} {0 0 1 1 0}}

test logic-expected-3 {START during RST and a START after STOP are ignored} -body {
    list [state {{1 rst 1} {2 start 1} {3 start 0} {4 rst 0}} 5] \
        [state {{1 rst 1} {2 rst 0} {3 start 1} {4 start 0} {5 stop 1} {6 start 1}} 7]
} -result {{1 0 0 0 1} {0 0 1 1 0}}

test logic-expected-4 {STOP before START disarms, and RST clears a holding channel} -body {
    list [state {{1 rst 1} {2 rst 0} {3 stop 1} {4 start 1}} 5] \
        [state {{1 rst 1} {2 rst 0} {3 start 1} {4 stop 1} {5 rst 1}} 6]
} -result {{1 0 0 0 1} {1 0 0 0 1}}

test logic-expected-5 {a level held high is no edge, and an event at the sample time is not yet seen} -body {
    list [state {{1 rst 1} {2 start 1} {3 rst 0}} 4] [state {{1 rst 1} {2 rst 0} {3 start 1}} 3]
} -result {{1 0 0 0 1} {1 0 0 0 1}}

test logic-expected-6 {a garbled event fails} -body {
    logic::expected {{1 strat 1}} 2
} -returnCodes error -result {logic: event '1 strat 1' is not an input going to 0 or 1}

# levels

test logic-level-1 {just past 90 % and 10 % of the supply, and just inside} -body {
    list [logic::level 1.0801 1.2] [logic::level 1.0799 1.2] [logic::level 0.1199 1.2] [logic::level 0.1201 1.2]
} -result {1 X 0 X}

test logic-level-2 {a garbled voltage fails} -body {
    logic::level nan 1.2
} -returnCodes error -result {logic: 'nan' is not a number}

# mismatches

proc samples {vdd} {
    set events [logic::events]
    set samples {}
    foreach time [logic::sample_times] {
        dict for {name level} [logic::expected $events $time] {
            dict set samples $time $name [expr {$level * $vdd}]
        }
    }
    return $samples
}

test logic-mismatch-1 {outputs that follow the table count nothing} -body {
    logic::mismatches [samples 1.2] 1.2
} -result {}

test logic-mismatch-2 {a wrong output in each position is counted} -body {
    set counts {}
    foreach name $logic::outputs {
        set samples [samples 1.2]
        set value [dict get $samples 6100 $name]
        dict set samples 6100 $name [expr {1.2 - $value}]
        lappend counts [logic::mismatches $samples 1.2]
    }
    set counts
} -result {{{a conversion}} {{a conversion}} {{a conversion}} {{a conversion}} {{a conversion}}}

test logic-mismatch-3 {a level between the thresholds counts, in any sequence} -body {
    set samples [samples 1.2]
    dict set samples 1200 gdump 0.6
    dict set samples 4800 hold 0.6
    logic::mismatches $samples 1.2
} -result {{power-up with RST low} {a STOP pulse of 1 ns}}

test logic-mismatch-4 {two wrong samples in one sequence count it once} -body {
    set samples [samples 1.2]
    dict set samples 2000 reset 1.2
    dict set samples 2200 reset 1.2
    llength [logic::mismatches $samples 1.2]
} -result 1

test logic-mismatch-5 {a missing sample fails} -body {
    logic::mismatches [dict remove [samples 1.2] 4250] 1.2
} -returnCodes error -result {logic: no sample at 4250 ns}

test logic-mismatch-6 {a missing output fails} -body {
    set samples [samples 1.2]
    dict unset samples 3500 holdb
    logic::mismatches $samples 1.2
} -returnCodes error -result {logic: no holdb at 3500 ns}

test logic-mismatch-7 {a garbled voltage fails} -body {
    set samples [samples 1.2]
    dict set samples 3500 gramp x
    logic::mismatches $samples 1.2
} -returnCodes error -result {logic: 'x' is not a number}

test logic-plan-1 {every sample comes at least 50 ns after the last edge} -body {
    set late {}
    foreach time [logic::sample_times] {
        foreach event [logic::events] {
            set gap [expr {$time - [lindex $event 0]}]
            if {$gap > 0 && $gap < 50} {
                lappend late $time
                break
            }
        }
    }
    set late
} -result {}

test logic-plan-2 {the conversion's START and STOP} -body {
    logic::conversion
} -result {5900 6000}

# figures

test logic-overlap-1 {just past 1 ns, and a ramp switch that turns off first} -body {
    list [format %.4f [logic::overlap 10.0 11.001]] [format %.4f [logic::overlap 10.0 9.9]]
} -result {1.0010 -0.1000}

test logic-overlap-2 {a garbled time fails} -body {
    logic::overlap 10.0 {}
} -returnCodes error -result {logic: '' is not a number}

test logic-drift-1 {the size of the change, in both orders} -body {
    list [logic::drift -0.40 -0.30 0 50] [logic::drift -0.30 -0.40 0 50]
} -result {2.0000000000000004 2.0000000000000004}

test logic-drift-2 {just past 2 ps/C and just inside} -body {
    list [expr {[logic::drift 0.0 0.1001 0 50] > 2}] [expr {[logic::drift 0.0 0.0999 0 50] > 2}]
} -result {1 0}

test logic-drift-3 {temperatures in the wrong order fail} -body {
    logic::drift 0.1 0.2 50 0
} -returnCodes error -result {logic: the hot run (0 C) is not above the cold one (50 C)}

test logic-drift-4 {a garbled skew fails} -body {
    logic::drift 0.1 inf 0 50
} -returnCodes error -result {logic: 'inf' is not a number}

test logic-greatest-1 {the greatest in both orders} -body {
    list [logic::greatest {0.02 0.11 0.05}] [logic::greatest {0.11 0.02 0.05}] [logic::greatest {0.05 0.02 0.11}]
} -result {0.11 0.11 0.11}

test logic-greatest-2 {no values, or a garbled one, fail} -body {
    list [catch {logic::greatest {}} one] $one [catch {logic::greatest {0.1 -}} two] $two
} -result {1 {logic: no values} 1 {logic: '-' is not a number}}

cleanupTests
