set ring_space 0.3
set well_gap 0.5
set track_width 0.5
set width $anotile::ring_width
set ring_margin [expr {$ring_space + $width}]
set well_margin [expr {$ring_margin + $anotile::well_surround}]

# m2 tracks above the bottom of a cascode row
set tracks {AVDD 1.5 DRAIN 3.0 SOURCE 4.835 SWITCH 7.5 GATE 10.75}

file delete -force tvc_ramp.mag
load tvc_ramp -silent

# capacitor array at the origin, source mirror above it
set cap [anotile::place C {C cap_array} -name cap]
lassign [dict get $cap box] cap_left cap_bottom cap_right cap_top
set mirror [anotile::place M {M cc_mirror} -at [list 0 [expr {$cap_top + 1.3}]] -name source]
lassign [dict get $mirror box] mirror_left mirror_bottom mirror_right mirror_top
foreach net {AVDD VBP VBC OUT} {
    lassign [anotile::terminal $mirror 0 0 $net] layer x1 y1 x2 y2
    set mirror_y($net) [expr {($y1 + $y2) / 2.0}]
}

# ramp and dump rows right of the array, their rings sharing one side
set map {D cascode_dummy K cascode_unit R steer_switch P steer_switch}
set row_left [expr {$cap_right + $well_gap + $well_margin}]
set ramp_bottom 25.0
set row_height 11.2
set dump_bottom [expr {$ramp_bottom + $row_height + 2 * $ring_margin}]
set ramp [anotile::place DKKKKDR $map -at [list $row_left $ramp_bottom] -name ramp]
set dump [anotile::place DKKKKDP $map -at [list $row_left $dump_bottom] -name dump]

foreach {name array bottom} [list ramp $ramp $ramp_bottom dump $dump $dump_bottom] {
    lassign [dict get $array box] left bottom right top
    dict for {track offset} $tracks {
        set y($name,$track) [expr {$bottom + $offset}]
    }
    set ring($name) [anotile::tap_ring ntap \
        [expr {$left - $ring_margin}] [expr {$bottom - $ring_margin}] \
        [expr {$right + $ring_margin}] [expr {$top + $ring_margin}]]
    lassign $ring($name) ring_left ring_bottom ring_right ring_top

    # dummies and the AVDD track tied to the ring
    foreach index [anotile::cells $array D] {
        anotile::connect $array {*}$index TIE m2 $y($name,AVDD)
    }
    anotile::bus m2 $y($name,AVDD) $track_width $ring_left $ring_right
    foreach x [list [expr {$ring_left + $width / 2}] [expr {$ring_right - $width / 2}]] {
        anotile::via m1 m2 $x $y($name,AVDD)
    }

    # cascode: sources on the switch drain, drains on the output, gates on VBC
    set sources {}
    set drains {}
    set gates {}
    foreach index [anotile::cells $array K] {
        lappend sources [lindex [anotile::connect $array {*}$index S m2 $y($name,SWITCH)] 0]
        lappend drains [lindex [anotile::connect $array {*}$index D m2 $y($name,DRAIN)] 0]
        lappend gates [lindex [anotile::connect $array {*}$index G m2 $y($name,GATE)] 0]
    }
    set switch [lindex [anotile::cells $array RP] 0]
    set switch_drain [lindex [anotile::connect $array {*}$switch D m2 $y($name,SWITCH)] 0]
    set switch_gate [lindex [anotile::connect $array {*}$switch G m2 $y($name,GATE)] 0]
    lassign [anotile::terminal $array {*}$switch S] layer sx1 sy1 sx2 sy2
    set source_x($name) [expr {$sx1 + 0.25}]
    anotile::via m1 m3 $source_x($name) $y($name,SOURCE)

    anotile::bus m2 $y($name,SWITCH) $track_width [expr {[lindex $sources 0] - 0.25}] [expr {$switch_drain + 0.25}]
    anotile::bus m2 $y($name,GATE) $track_width [expr {[lindex $gates 0] - 0.25}] [expr {[lindex $gates end] + 0.25}]
    set drain_left($name) [expr {[lindex $drains 0] - 0.25}]
    set drain_right($name) [expr {[lindex $drains end] + 0.25}]
    set gate_x($name) $switch_gate
    set vbc_x [lindex $gates 1]
}

# SRC: cc_mirror OUT down to both switch sources
anotile::wire m3 [expr {$source_x(ramp) - 0.25}] $y(ramp,SOURCE) [expr {$source_x(ramp) + 0.25}] $mirror_y(OUT)
anotile::via m2 m3 $source_x(ramp) $mirror_y(OUT)
anotile::label SRC m3 [expr {$source_x(ramp) - 0.25}] [expr {$y(dump,AVDD)}] [expr {$source_x(ramp) + 0.25}] [expr {$y(dump,AVDD) + 0.5}]

# VBC: both cascode gate tracks up to cc_mirror VBC
anotile::wire m3 [expr {$vbc_x - 0.25}] $y(ramp,GATE) [expr {$vbc_x + 0.25}] $mirror_y(VBC)
foreach level [list $y(ramp,GATE) $y(dump,GATE) $mirror_y(VBC)] {
    anotile::via m2 m3 $vbc_x $level
}

# AVDD: the rings up to cc_mirror AVDD
lassign $ring(dump) ring_left ring_bottom ring_right ring_top
set avdd_x [expr {$ring_left + 1.5}]
set avdd_y [expr {$ring_top - $width / 2}]
anotile::via m1 m3 $avdd_x $avdd_y
anotile::wire m3 [expr {$avdd_x - 0.25}] $avdd_y [expr {$avdd_x + 0.25}] $mirror_y(AVDD)
anotile::via m2 m3 $avdd_x $mirror_y(AVDD)

# reset switches in their p-tap ring below the ramp row, first drain under the RAMP stack
set reset_top [expr {$ramp_bottom - $well_margin - $ring_space}]
set reset_left [expr {$cap_right + $well_gap + $ring_margin}]
set reset_bottom [expr {$reset_top - $ring_margin - 3.2}]
set reset [anotile::place RRRR {R reset_switch} -at [list $reset_left $reset_bottom] -name reset]
lassign [dict get $reset box] reset_left reset_bottom reset_right reset_high
set reset_ring [anotile::tap_ring ptap \
    [expr {$reset_left - $ring_margin}] [expr {$reset_bottom - $ring_margin}] \
    [expr {$reset_right + $ring_margin}] [expr {$reset_high + $ring_margin}]]
lassign $reset_ring reset_ring_left reset_ring_bottom reset_ring_right reset_ring_top
set reset_units [anotile::cells $reset R]

# RAMP: reset drains, ramp cascode drains and a metal5 strap to the array's TOP
lassign [anotile::connect $reset 0 0 D m3] ramp_x reset_drain_y
foreach index [lrange $reset_units 1 end] {
    set reset_drain_x [lindex [anotile::connect $reset {*}$index D m2 $reset_drain_y] 0]
}
anotile::bus m2 $reset_drain_y $track_width [expr {$ramp_x - 0.25}] [expr {$reset_drain_x + 0.25}]
anotile::wire m3 [expr {$ramp_x - 0.25}] $reset_drain_y [expr {$ramp_x + 0.25}] $y(ramp,DRAIN)
anotile::via m2 m5 $ramp_x $y(ramp,DRAIN)
anotile::bus m2 $y(ramp,DRAIN) $track_width [expr {$ramp_x - 0.25}] $drain_right(ramp)
lassign [anotile::terminal $cap 0 0 TOP] layer tx1 ty1 tx2 ty2
set top_x [expr {($tx1 + $tx2) / 2.0}]
set top_y [expr {($ty1 + $ty2) / 2.0}]
anotile::via m4 m5 $top_x $top_y
anotile::wire m5 [expr {$top_x - 1.0}] [expr {$top_y - 1.0}] [expr {$ramp_x + 1.0}] [expr {$top_y + 1.0}]
if {abs($top_y - $y(ramp,DRAIN)) > 1e-6} {
    error "tvc_ramp: RAMP strap at $top_y misses the ramp drain track at $y(ramp,DRAIN)"
}

# AVSS: reset sources down to their ring, ring over metal3 to the array's bottom plates
foreach index $reset_units {
    lassign [anotile::terminal $reset {*}$index S] layer rx1 ry1 rx2 ry2
    anotile::wire m1 $rx1 [expr {$reset_ring_bottom + $width / 2}] $rx2 $ry1
}
set avss_x [expr {$reset_ring_left + $width / 2}]
set avss_y [expr {$reset_ring_top - 0.4}]
anotile::via m1 m3 $avss_x $avss_y
anotile::wire m3 [expr {$cap_right - 0.1}] [expr {$avss_y - 0.25}] [expr {$avss_x + 0.25}] [expr {$avss_y + 0.25}]

# RESET: gates left along the ring and down to the bottom edge
# the vias sit high on the gate pads, clear of the drain and source strips
foreach index $reset_units {
    lassign [anotile::terminal $reset {*}$index G] layer gx1 gy1 gx2 gy2
    lassign [anotile::connect $reset {*}$index G m2 [expr {($gy1 + $gy2) / 2.0 + 0.06}]] reset_gate_x reset_gate_y
}
set reset_x [expr {$reset_ring_left + $width / 2}]
anotile::bus m2 $reset_gate_y 0.37 $reset_x $reset_gate_x
anotile::wire m2 [expr {$reset_x - 0.25}] $cap_bottom [expr {$reset_x + 0.25}] [expr {$reset_gate_y + 0.185}]

# hold clamp: pfet in the ramp row's n-well, nfet in its own p-tap ring below; the S
# strips, 0.38 and 0.28 um in from their cell edges, line up under the switch drain
set ramp_switch [lindex [anotile::cells $ramp R] 0]
lassign [anotile::terminal $ramp {*}$ramp_switch D] layer dx1 dy1 dx2 dy2
lassign [anotile::terminal $ramp {*}$ramp_switch S] layer sx1 sy1 sx2 sy2
set xr_x [expr {($dx1 + $dx2) / 2.0}]
set clamp_bottom [expr {$reset_top - $ring_margin - 2.2}]
set clamp_pfet [anotile::place P {P clamp_pfet} -at [list [expr {$xr_x - 0.38}] [expr {$sy1 - 2.5}]] -name clamp_pfet]
set clamp_nfet [anotile::place N {N clamp_nfet} -at [list [expr {$xr_x - 0.28}] $clamp_bottom] -name clamp_nfet]
lassign [dict get $clamp_nfet box] clamp_left clamp_bottom clamp_right clamp_high
set clamp_ring [anotile::tap_ring ptap \
    [expr {$clamp_left - $ring_margin}] [expr {$clamp_bottom - $ring_margin}] \
    [expr {$clamp_right + $ring_margin}] [expr {$clamp_high + $ring_margin}]]
lassign $clamp_ring clamp_ring_left clamp_ring_bottom clamp_ring_right clamp_ring_top

# AVSS: clamp ring to the reset ring along their top sides
anotile::wire m1 $reset_ring_right [expr {$reset_ring_top - $width}] $clamp_ring_left $clamp_ring_top

# XR: switch drain down to both clamps
set xr_top [expr {$dy1 + 0.2}]
anotile::via m1 m2 $xr_x $xr_top
set xr_pfet [lindex [anotile::connect $clamp_pfet 0 0 S m3] 1]
set xr_nfet [lindex [anotile::connect $clamp_nfet 0 0 S m3] 1]
anotile::wire m2 [expr {$xr_x - 0.15}] $xr_pfet [expr {$xr_x + 0.15}] $xr_top
anotile::wire m3 [expr {$xr_x - 0.15}] $xr_nfet [expr {$xr_x + 0.15}] $xr_pfet

# DUMP: dump drain track down to both clamps
set dump_x [expr {$xr_x + 1.24}]
foreach array [list $clamp_pfet $clamp_nfet] {
    lassign [anotile::connect $array 0 0 D m2] strip_x strip_y
    anotile::wire m2 $strip_x [expr {$strip_y - 0.185}] $dump_x [expr {$strip_y + 0.185}]
    anotile::via m2 m3 $dump_x $strip_y
}
anotile::via m2 m3 $dump_x $y(dump,DRAIN)
anotile::wire m3 [expr {$dump_x - 0.25}] $strip_y [expr {$dump_x + 0.25}] $y(dump,DRAIN)

# HOLDB via on the right end of its gate pad, clear of the XR wire, and HOLD via high
# on its pad, clear of the strips
lassign [anotile::terminal $clamp_pfet 0 0 G] layer gx1 gy1 gx2 gy2
set holdb_x [expr {$gx2 - 0.16}]
set holdb_y [expr {($gy1 + $gy2) / 2.0}]
anotile::via m1 m2 $holdb_x $holdb_y
lassign [anotile::terminal $clamp_nfet 0 0 G] layer gx1 gy1 gx2 gy2
lassign [anotile::connect $clamp_nfet 0 0 G m2 [expr {($gy1 + $gy2) / 2.0 + 0.06}]] hold_x hold_y

# outputs and controls to the right edge
set edge $mirror_right
anotile::bus m2 $y(dump,DRAIN) $track_width $drain_left(dump) $edge
anotile::bus m2 $y(ramp,GATE) $track_width [expr {$gate_x(ramp) - 0.25}] $edge
anotile::bus m2 $y(dump,GATE) $track_width [expr {$gate_x(dump) - 0.25}] $edge
anotile::bus m2 $hold_y 0.37 [expr {$hold_x - 0.185}] $edge
anotile::bus m2 $holdb_y 0.37 [expr {$holdb_x - 0.185}] $edge

# switch drains, named for the bench
anotile::label XR m2 [expr {$drain_right(ramp) - 0.5}] [expr {$y(ramp,SWITCH) - 0.25}] $drain_right(ramp) [expr {$y(ramp,SWITCH) + 0.25}]
anotile::label XD m2 [expr {$drain_right(dump) - 0.5}] [expr {$y(dump,SWITCH) - 0.25}] $drain_right(dump) [expr {$y(dump,SWITCH) + 0.25}]

# ports
set half [expr {$track_width / 2}]
set index 0
foreach {net use} {AVDD power VBP signal VBC signal} {
    set at $mirror_y($net)
    anotile::port $net m2 $mirror_left [expr {$at - $half}] [expr {$mirror_left + 1.0}] [expr {$at + $half}] [incr index] $use
    if {$net eq "AVDD"} {
        anotile::port AVSS m3 $cap_right [expr {$avss_y - 0.25}] [expr {$cap_right + 0.5}] [expr {$avss_y + 0.25}] [incr index] ground
    }
}
foreach {net at} [list GRAMP $y(ramp,GATE) GDUMP $y(dump,GATE)] {
    anotile::port $net m2 [expr {$edge - 1.0}] [expr {$at - $half}] $edge [expr {$at + $half}] [incr index]
}
anotile::port RESET m2 [expr {$reset_x - 0.25}] $cap_bottom [expr {$reset_x + 0.25}] [expr {$cap_bottom + 1.0}] [incr index]
anotile::port DUMP m2 [expr {$edge - 1.0}] [expr {$y(dump,DRAIN) - $half}] $edge [expr {$y(dump,DRAIN) + $half}] [incr index]
anotile::port RAMP m5 [expr {$cap_right - 1.0}] [expr {$top_y - 1.0}] $cap_right [expr {$top_y + 1.0}] [incr index]
foreach {net at} [list HOLD $hold_y HOLDB $holdb_y] {
    anotile::port $net m2 [expr {$edge - 1.0}] [expr {$at - 0.185}] $edge [expr {$at + 0.185}] [incr index]
}

select top cell
property FIXED_BBOX [box values]
save tvc_ramp
