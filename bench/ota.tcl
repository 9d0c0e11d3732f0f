set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ngspice.tcl]
source [file join $root bench ota_figures.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "ota: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

set bias 1e-6
set load 2p
set slope_v_per_ns 0.0012
set centre 0.35
set band 1e-3
set dump 3.72e-6
# a heavier load brings the loop to an overshoot that the second-order relation can read
set heavy 10p

# the fit window, 0.10 V to 0.65 V in 10 mV steps, as times at 1.2 mV/ns
set fit_start [expr {0.10 / $slope_v_per_ns}]
set fit_stop [expr {0.65 / $slope_v_per_ns}]
set fit_step [expr {0.01 / $slope_v_per_ns}]

proc deck {name title body {cload ""}} {
    global env folder bias load
    if {$cload eq ""} {
        set cload $load
    }
    set path [file join $folder $name.spice]
    set out [open $path w]
    puts $out "* tvc_ota $title"
    puts $out ".include \"$env(SIGNOFF_HEADER)\""
    puts $out ".include \"$env(SIGNOFF_NETLIST)\""
    puts $out "vdd avdd 0 $env(SIGNOFF_VDD)"
    puts $out "ib ibias 0 $bias"
    puts $out "cl out 0 $cload"
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

set session [ngspice::open]

# follower: static transfer, supply current and the window around the centre
ngspice::send $session "source [deck follower {as a follower} {vin inp 0 0.35
idump avdd out 0
xdut avdd 0 inp out out ibias tvc_ota}]"
proc follow {session input} {
    ngspice::send $session "alter vin dc = $input"
    ngspice::send $session op
    return [list [expr {[ngspice::value $session "v(out)"] - $input}] [expr {-[ngspice::value $session "i(vdd)"]}]]
}

set table [open [file join $folder ota_transfer.txt] w]
puts $table "# input_ns output_v"
set currents {}
for {set index 0} {$index <= 55} {incr index} {
    set input [expr {0.10 + 0.01 * $index}]
    lassign [follow $session $input] error current
    lappend currents $current
    puts $table [format "%.9f %.9g" [expr {$input / $slope_v_per_ns}] [expr {$input + $error}]]
}
close $table

set inputs {}
set errors {}
for {set index 0} {0.005 * $index <= $vdd + 1e-9} {incr index} {
    set input [expr {0.005 * $index}]
    lappend inputs [format %.3f $input]
    lappend errors [lindex [follow $session $input] 0]
}
set top [ota::edge $inputs $errors $centre $band 1]
set bottom [ota::edge $inputs $errors $centre $band -1]

# the dump current pushed into the output at the bottom of the fit window
set low [lindex [follow $session 0.10] 0]
ngspice::send $session "alter idump dc = $dump"
set sinking [lindex [follow $session 0.10] 0]
ngspice::send $session remcirc

# loop gain, broken at INN with a large inductor
proc loop_gain {session load} {
    ngspice::send $session "source [deck loop_$load {loop gain} {vin inp 0 0.35
xdut avdd 0 inp inn out ibias tvc_ota
lbreak out inn 1e9
cinject inn inject 1
vac inject 0 dc 0 ac 1} $load]"
    ngspice::send $session "ac dec 50 1k 1g"
    ngspice::send $session "let gain = db(-v(out)/v(inn))"
    ngspice::send $session "let phase = 180/pi*cph(-v(out)/v(inn))"
    set crossing [ngspice::measure [ngspice::send $session "meas ac crossing when gain=0"] crossing]
    set phase [ngspice::measure [ngspice::send $session "meas ac phase_at find phase when gain=0"] phase_at]
    ngspice::send $session remcirc
    return [list $crossing [expr {180 + $phase}]]
}
lassign [loop_gain $session $load] crossing margin
lassign [loop_gain $session $heavy] - heavy_margin

# a 10 mV step into the heavier load
ngspice::send $session "source [deck heavy_step {step into the heavier load} {vin inp 0 pwl(0 0.35 1u 0.35 1.0002u 0.36)
xdut avdd 0 inp out out ibias tvc_ota} $heavy]"
ngspice::send $session "tran 0.2n 3u 0 0.2n"
set heavy_before [ngspice::measure [ngspice::send $session "meas tran before find v(out) at=0.99u"] before]
set heavy_peak [ngspice::measure [ngspice::send $session "meas tran peak max v(out) from=1u to=2u"] peak]
set heavy_after [ngspice::measure [ngspice::send $session "meas tran after find v(out) at=2.99u"] after]
ngspice::send $session remcirc

# a 10 mV step for the overshoot, and a 1.2 mV/ns ramp from 0.12 V to 0.60 V for settling
ngspice::send $session "source [deck step {step and ramp} {vin inp 0 pwl(0 0.35 1u 0.35 1.0002u 0.36 3u 0.36 3.0002u 0.12 5u 0.12 5.4u 0.6)
xdut avdd 0 inp out out ibias tvc_ota}]"
ngspice::send $session "tran 0.2n 7.6u 0 0.2n"
set before [ngspice::measure [ngspice::send $session "meas tran before find v(out) at=0.99u"] before]
set peak [ngspice::measure [ngspice::send $session "meas tran peak max v(out) from=1u to=1.5u"] peak]
set after [ngspice::measure [ngspice::send $session "meas tran after find v(out) at=2.99u"] after]
set late [ngspice::measure [ngspice::send $session "meas tran late find v(out) at=5.55u"] late]
set final [ngspice::measure [ngspice::send $session "meas tran final find v(out) at=7.4u"] final]
ngspice::close $session

set fit [exec python3 [file join $root bench fit.py] [file join $folder ota_transfer.txt] \
    --start [format %.9f $fit_start] --stop [format %.9f $fit_stop] --step [format %.9f $fit_step]]
if {![regexp -line {^inl_ns = (\S+)$} $fit -> inl]} {
    puts stderr "ota: no inl_ns from the fit:\n$fit"
    exit 1
}
puts [format "transfer_ns = %.6g" $inl]
puts [format "window_top_v = %.6g" $top]
puts [format "window_bottom_v = %.6g" $bottom]
puts [format "offset_mv = %.6g" [expr {[lindex $errors [lsearch -exact -real $inputs $centre]] * 1e3}]]
puts [format "sink_shift_mv = %.6g" [expr {abs($sinking - $low) * 1e3}]]
puts [format "unity_mhz = %.6g" [expr {$crossing / 1e6}]]
puts [format "phase_margin_deg = %.6g" $margin]
puts [format "overshoot_pct = %.6g" [ota::overshoot $before $peak $after]]
puts [format "heavy_margin_deg = %.6g" $heavy_margin]
puts [format "heavy_overshoot_pct = %.6g" [ota::overshoot $heavy_before $heavy_peak $heavy_after]]
puts [format "settling_mv = %.6g" [ota::settle_mv $late $final]]
puts [format "current_ua = %.6g" [expr {[tcl::mathfunc::max {*}$currents] * 1e6}]]
