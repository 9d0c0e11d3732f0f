package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench card.tcl]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set combined [file join $pdk sky130A libs.tech combined]

proc scratch {} {
    set folder [file join [temporaryDirectory] card_[incr ::scratch_count]]
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a tt header in the form signoff writes it
proc tt_header {folder} {
    global combined
    set lines {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $combined continuous $name.spice]"
    }
    lappend lines ".temp 27"
    return [write [file join $folder header.spice] [join $lines \n]\n]
}

# body and heads of a 0.69 um by 20 um resistor by the card's form
proc hand_ohms {sheet temp} {
    set step [expr {$temp - 25}]
    set leff [expr {20 - 0.0592}]
    set weff [expr {0.69 - 0.056}]
    set body [expr {$sheet * $leff / $weff * [card::factor $sheet $temp]}]
    set head [expr {188.2 / ($weff + 1.41) * (1 - 4.3e-4 * $step - 1.3e-5 * $step * $step)}]
    return [expr {$body + 2 * $head}]
}

proc probe_ohms {header temp folder} {
    set deck [write [file join $folder probe_$temp.spice] [join [list "* resistor probe" \
        ".include \"$header\"" "v1 a 0 0.05" "x1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20" ".end"] \n]\n]
    set session [ngspice::open]
    try {
        ngspice::send $session "source $deck"
        # a source restores the header's temperature
        ngspice::send $session "set temp = $temp"
        ngspice::send $session op
        set current [ngspice::value $session "i(v1)"]
    } finally {
        ngspice::close $session
    }
    return [expr {-0.05 / $current}]
}

# the card's factor

test card-factor-1 {the factor at 2000 Ohm/sq and 0 C by hand} -body {
    format %.7f [card::factor 2000 0]
} -result 1.0634375

test card-factor-2 {tc1 follows the sheet resistance} -body {
    list [format %.5e [card::tc1 1700]] [format %.5e [card::tc1 2300]]
} -result {-2.32000e-03 -2.62000e-03}

test card-factor-3 {no change at the card's nominal temperature} -body {
    card::factor 1700 25
} -result 1.0

test card-factor-4 {a garbled temperature fails} -body {
    card::factor 2000 hot
} -returnCodes error -result {card: 'hot' is not a number}

test card-factor-5 {a sheet resistance of zero fails} -body {
    card::factor 0 27
} -returnCodes error -result {card: sheet resistance 0 is not positive}

# the header copy

test card-header-1 {the resistor parameters are replaced by a plain value} -body {
    set folder [scratch]
    set header [card::header [tt_header $folder] 2000 0 $folder]
    set handle [open $header]
    set text [read $handle]
    close $handle
    regexp {\.include "([^"]+)"} [lindex [regexp -all -inline {\.include "[^"]+"} $text] 0] -> copy
    set handle [open $copy]
    set parameters [read $handle]
    close $handle
    list [regexp -all {parameters_res_nom} $text] \
        [regexp -line {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = (\S+)$} $parameters -> value] \
        [format %.4f $value] [regexp -all {GAUSS\(0,0.04} $parameters]
} -result {0 1 2126.8750 0}

test card-header-2 {a missing header fails} -body {
    card::header [file join [scratch] none.spice] 2000 0 [scratch]
} -returnCodes error -match glob -result {card: cannot read *}

test card-header-3 {a header without resistor parameters fails} -body {
    set folder [scratch]
    card::header [write [file join $folder header.spice] ".temp 27\n"] 2000 0 $folder
} -returnCodes error -match glob -result {card: * includes 0 resistor parameter files, 1 expected}

test card-header-4 {a parameter file without the sheet resistance fails} -body {
    set folder [scratch]
    set parameters [write [file join $folder parameters_res_nom.spice] ".param other = 1\n"]
    card::header [write [file join $folder header.spice] ".include $parameters\n"] 2000 0 $folder
} -returnCodes error -match glob -result {card: * sets sw_sky130_fd_pr__res_xhigh_po_rs 0 times, 1 expected}

# the resistor probe: the kit's body is flat, and the emulation follows the card's form

test card-probe-1 {the kit's model gives the body no coefficient} -body {
    set folder [scratch]
    set header [tt_header $folder]
    set reference [probe_ohms $header 27 $folder]
    lmap temp {0 50} {
        expr {abs([probe_ohms $header $temp $folder] / $reference - 1) < 1e-3}
    }
} -result {1 1}

test card-probe-2 {the emulation against the card's form at three sheet resistances} -body {
    set folder [scratch]
    set header [tt_header $folder]
    set result {}
    foreach sheet {1700 2000 2300} {
        foreach temp {0 27 50} {
            set ohms [probe_ohms [card::header $header $sheet $temp $folder] $temp $folder]
            set hand [hand_ohms $sheet $temp]
            if {abs($ohms / $hand - 1) > 2e-3} {
                lappend result "$sheet Ohm/sq, $temp C: [format %.1f $ohms] against [format %.1f $hand]"
            }
        }
    }
    set result
} -result {}

test card-probe-3 {the emulated change from 27 C to 0 C at 2000 Ohm/sq against the card's form} -body {
    set folder [scratch]
    set header [tt_header $folder]
    set cold [probe_ohms [card::header $header 2000 0 $folder] 0 $folder]
    set warm [probe_ohms [card::header $header 2000 27 $folder] 27 $folder]
    list [format %.2f [expr {($cold / $warm - 1) * 100}]] \
        [format %.2f [expr {([hand_ohms 2000 0] / [hand_ohms 2000 27] - 1) * 100}]]
} -result {6.85 6.85}

# the bench refuses what it cannot run

proc bench {arguments settings} {
    global root env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $settings
    try {
        set status [catch {exec tclsh [file join $root bench tempco_card.tcl] {*}$arguments 2>@1} output]
    } finally {
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        array set env $saved
    }
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test card-bench-1 {a missing setting fails} -body {
    bench {} {SIGNOFF_NETLIST x SIGNOFF_HEADER x SIGNOFF_DIR x SIGNOFF_VDD 1.2}
} -result {1 {tempco_card: SIGNOFF_PROCESS is not set}}

test card-bench-2 {an unknown argument fails} -body {
    bench evry {SIGNOFF_NETLIST x SIGNOFF_HEADER x SIGNOFF_DIR x SIGNOFF_VDD 1.2 SIGNOFF_PROCESS tt}
} -result {1 {tempco_card: unknown argument 'evry'}}

test card-bench-3 {a missing netlist fails} -body {
    set folder [scratch]
    lindex [bench {} [list SIGNOFF_NETLIST [file join $folder none.spice] SIGNOFF_HEADER x \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_PROCESS tt]] 0
} -result 1

foreach folder [glob -nocomplain -directory [temporaryDirectory] card_*] {
    file delete -force $folder
}
cleanupTests
