set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench conversion.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "buffered_ramp: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

# signoff extracts only the bench's own cell, so make extracts tvc_ramp beside it
set ramp [file join $root build extracted tvc_ramp.spice]
if {![file readable $ramp]} {
    puts stderr "buffered_ramp: no extracted tvc_ramp at $ramp (make extracted)"
    exit 1
}

set plan [conversion::plan $vdd]
set delays [dict get $plan delays]
set reads [dict get $plan reads]

set deck [file join $folder buffered_ramp.spice]
set out [open $deck w]
puts $out "* tvc_ramp with tvc_ota on its dump node, linearity sweep"
puts $out ".include \"$env(SIGNOFF_HEADER)\""
puts $out ".include \"$env(SIGNOFF_NETLIST)\""
puts $out ".include \"$ramp\""
puts $out "vdd avdd 0 $vdd"
puts $out "vss avss 0 0"
puts $out "ibp vbp 0 3.72u"
puts $out "ibc vbc 0 1u"
puts $out "ib ibias 0 1u"
puts $out "cl dump 0 2p"
conversion::sources $out $plan
puts $out "xdut avdd avss vbp vbc gramp gdump reset dump ramp hold holdb tvc_ramp"
puts $out "xbuffer avdd avss ramp dump dump ibias tvc_ota"
puts $out ".end"
close $out

set session [ngspice::open]
ngspice::send $session "source $deck"
ngspice::send $session "save v(dump) v(ramp)"
ngspice::send $session "tran 1n [expr {[dict get $plan end] + 10}]n 0 1n"

set table [open [file join $folder buffered_held.txt] w]
puts $table "# delay_ns held_v"
foreach delay $delays at $reads {
    puts $table "$delay [ngspice::measure [ngspice::send $session "meas tran held find v(dump) at=${at}n"] held]"
}
close $table
ngspice::close $session

set fit [exec python3 [file join $root bench fit.py] [file join $folder buffered_held.txt] --start 100 --stop 500 --step 10]
puts $fit
