package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench iref_figures.tcl]
source [file join $root bench iref_deck.tcl]

proc ppm {value} {
    format %.1f $value
}

# drift

test iref-segment-1 {a signed drift by hand} -body {
    list [ppm [iref::segment {0 1.0027 27 1.0 50 1.0023} 0]] [ppm [iref::segment {0 1.0027 27 1.0 50 1.0023} 50]]
} -result {-100.0 100.0}

test iref-drift-1 {the larger drift whichever end holds it} -body {
    list [ppm [iref::drift {0 1.00405 27 1.0 50 1.0023}]] [ppm [iref::drift {0 1.0027 27 1.0 50 0.99655}]]
} -result {150.0 150.0}

test iref-drift-2 {just past the 150 ppm/C limit at either end} -body {
    list [expr {[iref::drift {0 1.004077 27 1.0 50 1.0}] > 150}] [expr {[iref::drift {0 1.0 27 1.0 50 1.003473}] > 150}] \
        [expr {[iref::drift {0 1.004023 27 1.0 50 1.0}] > 150}] [expr {[iref::drift {0 1.0 27 1.0 50 1.003427}] > 150}]
} -result {1 1 0 0}

test iref-drift-3 {the reference current's scale does not matter} -body {
    ppm [iref::drift {0 2.0081e-6 27 2e-6 50 2e-6}]
} -result 150.0

test iref-drift-4 {no current at 27 C fails} -body {
    iref::drift {0 1.0 50 1.0}
} -returnCodes error -result {iref: no current at 27 C}

test iref-drift-5 {only the reference temperature fails} -body {
    iref::drift {27 1.0}
} -returnCodes error -result {iref: a drift needs a temperature other than 27 C}

test iref-drift-6 {a garbled current fails} -body {
    iref::drift {0 1.0 27 1.0 50 nan}
} -returnCodes error -result {iref: 'nan' is not a number}

test iref-drift-7 {a zero reference current fails} -body {
    iref::drift {0 1.0 27 0 50 1.0}
} -returnCodes error -result {iref: the current at 27 C is not positive (0)}

test iref-greatest-1 {the greatest in both orders} -body {
    list [iref::greatest {1 3 2}] [iref::greatest {3 1 2}] [iref::greatest {-5 -2}]
} -result {3 3 -2}

test iref-greatest-2 {an empty list fails} -body {
    iref::greatest {}
} -returnCodes error -result {iref: no value to compare}

# sink

test iref-sink-1 {just past the 2 % limit either way} -body {
    list [expr {[iref::sink_error 0.9799 1.0] > 2}] [expr {[iref::sink_error 1.0201 1.0] > 2}] \
        [expr {[iref::sink_error 0.9801 1.0] > 2}]
} -result {1 1 0}

test iref-sink-2 {a garbled sink current fails} -body {
    iref::sink_error 1e-6 ?
} -returnCodes error -result {iref: '?' is not a number}

test iref-sink-3 {no current at the higher voltage fails} -body {
    iref::sink_error 1e-6 0
} -returnCodes error -result {iref: the sink current at the higher voltage is not positive (0)}

# settling

test iref-settle-1 {the last sample outside the band sets the time} -body {
    iref::settle {0 1 2 3 4 5} {0 0.5 1.02 0.995 1.0 1.0} 1.0 0.01 1
} -result 1

test iref-settle-2 {samples before the start do not count} -body {
    iref::settle {0 1 2 3} {0 0.5 1.0 1.0} 1.0 0.01 2
} -result 0

test iref-settle-3 {a trace that never arrives settles at the end of the window} -body {
    iref::settle {0 1 2 3} {0 0 0 0} 1.0 0.01 0
} -result 3

test iref-settle-4 {just past the band at the last sample} -body {
    list [iref::settle {0 1 2} {1.0 1.0 1.0101} 1.0 0.01 0] [iref::settle {0 1 2} {1.0 1.0 1.0099} 1.0 0.01 0]
} -result {2 0}

test iref-settle-5 {unequal lengths fail} -body {
    iref::settle {0 1 2} {1.0 1.0} 1.0 0.01 0
} -returnCodes error -result {iref: 3 times and 2 samples}

test iref-settle-6 {times that do not rise fail} -body {
    iref::settle {0 2 1} {1.0 1.0 1.0} 1.0 0.01 0
} -returnCodes error -result {iref: sample times do not rise at 1}

test iref-settle-7 {a final value of zero fails} -body {
    iref::settle {0 1} {0 0} 0 0.01 0
} -returnCodes error -result {iref: the final value is not positive (0)}

test iref-settle-8 {a garbled sample fails} -body {
    iref::settle {0 1} {1.0 x} 1.0 0.01 0
} -returnCodes error -result {iref: 'x' is not a number}

# match of a setting's current

test iref-match-1 {a signed change by hand} -body {
    list [format %.2f [iref::match 1.02e-6 1e-6]] [format %.2f [iref::match 0.97e-6 1e-6]]
} -result {2.00 -3.00}

test iref-match-2 {just past the 2 % limit either way} -body {
    list [expr {abs([iref::match 1.0201 1.0]) > 2}] [expr {abs([iref::match 0.9799 1.0]) > 2}] \
        [expr {abs([iref::match 1.0199 1.0]) > 2}] [expr {abs([iref::match 0.9801 1.0]) > 2}]
} -result {1 1 0 0}

test iref-match-3 {the worst of the settings in both orders} -body {
    set one [lmap pair {{1.03 1.0} {0.99 1.0} {1.01 1.0}} {expr {abs([iref::match {*}$pair])}}]
    set two [lmap pair {{0.99 1.0} {1.01 1.0} {0.97 1.0}} {expr {abs([iref::match {*}$pair])}}]
    list [format %.2f [iref::greatest $one]] [format %.2f [iref::greatest $two]]
} -result {3.00 3.00}

test iref-match-4 {a garbled current fails} -body {
    iref::match 1e-6 inf
} -returnCodes error -result {iref: 'inf' is not a number}

test iref-match-5 {a zero reference fails} -body {
    iref::match 1e-6 0
} -returnCodes error -result {iref: the reference current is not positive (0)}

# the running state

test iref-running-1 {a running operating point passes} -body {
    iref::running 2.1e-6 0.47 1.2
} -result {}

test iref-running-2 {the follower off fails} -body {
    iref::running 1.2e-12 0.47 1.2
} -returnCodes error -result {iref: not the running state (IU 1.2e-12 A, follower source 0.47 V)}

test iref-running-3 {a follower source above the supply fails} -body {
    iref::running 2.1e-6 2.25 1.2
} -returnCodes error -result {iref: not the running state (IU 2.1e-6 A, follower source 2.25 V)}

test iref-running-4 {a garbled voltage fails} -body {
    iref::running 2.1e-6 - 1.2
} -returnCodes error -result {iref: '-' is not a number}

# decks

proc deck_text {supply} {
    set path [file join [::tcltest::temporaryDirectory] iref_deck_[pid].spice]
    iref::deck $path title header.spice cells.spice 1.2 "v(xdut.vn2)=0.58" {*}$supply
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    return $text
}

test iref-deck-1 {an operating point deck carries tight tolerances, a ramped supply gear integration} -body {
    list [regexp -line {^\.option reltol=1e-6$} [deck_text {}]] \
        [regexp -line {^\.option method=gear$} [deck_text [list "dc 1.2 pwl(0 0 1u 1.2)"]]] \
        [regexp -line {^vdd avdd 0 dc 1.2$} [deck_text {}]]
} -result {1 1 1}

cleanupTests

# trim codes

test iref-levels-1 {bits least significant first} -body {
    list [iref::levels 1 2 1.2] [iref::levels 16 5 1.2]
} -result {{1.2 0.0} {0.0 0.0 0.0 0.0 1.2}}

test iref-levels-2 {a code out of range or garbled fails} -body {
    list [catch {iref::levels 32 5 1.2}] [catch {iref::levels -1 5 1.2}] [catch {iref::levels 1.5 5 1.2}] \
        [catch {iref::levels x 2 1.2}]
} -result {1 1 1 1}

proc sweep {changed step} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        lappend currents [expr {100.0 + $code}]
    }
    for {set code $changed} {$code < 32} {incr code} {
        lset currents $code [expr {[lindex $currents $code] - (1 - $step)}]
    }
    return $currents
}

test iref-step-1 {a straight sweep steps by one mean step} -body {
    format %.3f [iref::least_step [sweep 0 1]]
} -result 1.000

test iref-step-2 {just past the half-step limit, at the msb and at the lsb} -body {
    list [expr {[iref::least_step [sweep 16 0.49]] < 0.5}] [expr {[iref::least_step [sweep 1 0.49]] < 0.5}] \
        [expr {[iref::least_step [sweep 16 0.52]] < 0.5}]
} -result {1 1 0}

test iref-step-3 {a falling step is negative} -body {
    expr {[iref::least_step [sweep 16 -7]] < 0}
} -result 1

test iref-step-4 {a single code, a flat sweep or a garbled current fails} -body {
    list [catch {iref::least_step {1.0}}] [catch {iref::least_step {1.0 1.0}}] [catch {iref::least_step {1.0 nan 2.0}}]
} -result {1 1 1}

# coarse settings

test iref-coarse-1 {the worst setting in either order} -body {
    list [format %.2f [iref::coarse_error {0 0.77 1 1.0 2 1.2 3 1.47} {0 0.77 2 1.21 3 1.47} 1]] \
        [format %.2f [iref::coarse_error {0 0.77 1 1.0 2 1.21 3 1.5} {0 0.77 2 1.21 3 1.47} 1]]
} -result {0.83 2.04}

test iref-coarse-2 {just past 1 %} -body {
    list [expr {[iref::coarse_error {0 0.7778 1 1.0} {0 0.77} 1] > 1}] \
        [expr {[iref::coarse_error {0 0.7620 1 1.0} {0 0.77} 1] > 1}] \
        [expr {[iref::coarse_error {0 0.7770 1 1.0} {0 0.77} 1] > 1}]
} -result {1 1 0}

test iref-coarse-3 {a missing setting or reference fails} -body {
    list [catch {iref::coarse_error {1 1.0} {0 0.77} 1}] [catch {iref::coarse_error {0 0.77} {0 0.77} 1}] \
        [catch {iref::coarse_error {0 0.77 1 0} {0 0.77} 1}]
} -result {1 1 1}

test iref-span-1 {span and its limit} -body {
    list [format %.3f [iref::span 2.76 1.0]] [expr {[iref::span 2.759 1.0] < 2.76}] [catch {iref::span 1.0 0}] \
        [catch {iref::span x 1.0}]
} -result {2.760 1 1 1}
