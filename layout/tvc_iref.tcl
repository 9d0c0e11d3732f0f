set ring_space 0.3
set width $anotile::ring_width
set ring_margin [expr {$ring_space + $width}]
set adjoin [expr {$ring_margin + $ring_space}]
set well_gap 0.5
set keepout 3.25
set track_width 0.4
set nfet_height 5.6
set sink_height 9.6

# m2 tracks of a row sit 0.75 um above its bottom at a 0.7 um pitch, m3 columns join
# them across rows; both are checked for collisions before anything is saved
namespace eval iref {
    variable segments {}
    variable columns {}
}

proc iref::track {bottom index} {
    return [expr {$bottom + 0.75 + 0.7 * $index}]
}

proc iref::claim {net y x1 x2} {
    variable segments
    foreach {other at low high} $segments {
        if {$other ne $net && abs($at - $y) < 0.5 && $x1 < $high + 0.2 && $x2 > $low - 0.2} {
            error "tvc_iref: $net on m2 at y $y ($x1 to $x2) runs into $other ($low to $high)"
        }
    }
    lappend segments $net $y $x1 $x2
}

# vias from the terminals onto one track, joined from the first to the last or out
# to any x in reach; pins are array, letters and terminal in threes
proc iref::hook {net y pins {reach {}}} {
    set xs $reach
    foreach {array letters name} $pins {
        foreach index [anotile::cells $array $letters] {
            lappend xs [lindex [anotile::connect $array {*}$index $name m2 $y] 0]
        }
    }
    run $net $y {*}$xs
    return $xs
}

proc iref::run {net y args} {
    set low [expr {[tcl::mathfunc::min {*}$args] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
    claim $net $y $low $high
    anotile::bus m2 $y 0.4 $low $high
}

proc iref::column {net x args} {
    variable columns
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    foreach {other at bottom top} $columns {
        if {$other ne $net && abs($at - $x) < 1.0 && $low < $top + 1.0 && $high > $bottom - 1.0} {
            error "tvc_iref: $net column at x $x runs into $other at x $at"
        }
    }
    lappend columns $net $x $low $high
    foreach y $args {
        anotile::via m2 m3 $x $y
    }
    anotile::wire m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

# a net's label along its first column
proc iref::name {net} {
    variable columns
    foreach {other x low high} $columns {
        if {$other eq $net} {
            anotile::label $net m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
            return
        }
    }
    error "tvc_iref: $net has no column to carry its label"
}

# strips straight down to the bottom side of the ring
proc iref::tie {array letters name ring} {
    set floor [expr {[lindex $ring 1] + 0.2}]
    foreach index [anotile::cells $array $letters] {
        lassign [anotile::terminal $array {*}$index $name] layer x1 y1 x2 y2
        anotile::wire m1 $x1 $floor $x2 $y1
    }
}

proc iref::strip {array letter name} {
    lassign [anotile::terminal $array {*}[lindex [anotile::cells $array $letter] 0] $name] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc iref::ring {kind array margin} {
    lassign [dict get $array box] left bottom right top
    return [anotile::tap_ring $kind [expr {$left - $margin}] [expr {$bottom - $margin}] \
        [expr {$right + $margin}] [expr {$top + $margin}]]
}

file delete -force tvc_iref.mag
load tvc_iref -silent

# nfet rows: matched mirror, and the switches beside it sharing a ring side; the
# share and start-up row hangs under the matched row on a shared side, the bias sink
# under that. xm1 is drawn as two 2/2 units (B) and every 16/1 cascode as two 8/1
# fingers, which LVS merges back
set matched [anotile::place DAABAACAABAAD {D ptat_dummy A ptat_nfet B ptat_nfet C ptat_nfet} \
    -at [list $ring_margin 0] -name matched]
lassign [dict get $matched box] matched_left matched_bottom matched_right matched_top
set switch [anotile::place FPQabcdefIJ {
    F follower_native P setting_nfet Q setting_nfet I inverter_nfet J inverter_nfet
    a tap_switch b tap_switch c tap_switch d tap_switch e tap_switch f tap_switch
} -at [list [expr {$matched_right + $adjoin}] 0] -name switch]
set share [anotile::place DNNDSE {
    D ptat_dummy N ptat_nfet S startup_nfet E inverter_nfet
} -at [list $ring_margin [expr {-$adjoin - $nfet_height}]] -name share]
set sink [anotile::place DCCCCAACCCCLLBLLD {
    D sink_dummy C sink_cascode A sink_cascode L sink_lower B sink_lower
} -at [list $ring_margin [expr {[lindex [dict get $share box] 1] - $adjoin - $sink_height}]] -name sink]

# pfet rows above, the caps on top of the mirror on a shared side; xcf is two 5/10 halves
set pfet_bottom [expr {$matched_top + 2 * $ring_margin + $anotile::well_surround + $well_gap}]
set mirror [anotile::place DQAIBRSVD {
    D ptat_pfet_dummy A ptat_pfet I ptat_pfet B ptat_pfet V ptat_pfet
    Q share_pfet_1 R share_pfet_2 S share_pfet_3
} -at [list $ring_margin $pfet_bottom] -name mirror]
lassign [dict get $mirror box] mirror_left mirror_bottom mirror_right mirror_top
set select [anotile::place abcdefIJ {
    a select_pfet b select_pfet c select_pfet d select_pfet e select_pfet f select_pfet
    I inverter_pfet J inverter_pfet
} -at [list [expr {$mirror_right + $adjoin}] $pfet_bottom] -name select]
set caps [anotile::place CCX {C filter_cap X startup_cap} \
    -at [list $ring_margin [expr {$mirror_top + $adjoin}]] -name caps]

foreach {name kind} {matched ptap switch ptap share ptap sink ptap mirror ntap select ntap caps ntap} {
    set array [set $name]
    set ring($name) [iref::ring $kind $array $ring_margin]
    set bottom [lindex [dict get $array box] 1]
    for {set index 0} {$index < 8} {incr index} {
        set y($name,$index) [iref::track $bottom $index]
    }
}
set block_left [lindex $ring(matched) 0]
set block_right [lindex $ring(switch) 2]

# supplies and dummies down to their rings
iref::tie $matched BC S $ring(matched)
iref::tie $matched D TIE $ring(matched)
iref::tie $share NSE S $ring(share)
iref::tie $share D TIE $ring(share)
iref::tie $sink LB S $ring(sink)
iref::tie $sink D TIE $ring(sink)
iref::tie $switch aeIJ S $ring(switch)
iref::tie $switch d D $ring(switch)
iref::tie $mirror QAIBRSV S $ring(mirror)
iref::tie $mirror D TIE $ring(mirror)
iref::tie $select IJ S $ring(select)
iref::tie $caps CX S $ring(caps)
iref::tie $caps CX D $ring(caps)

# columns on the left, over the matched rows
set x(VP2) [expr {[lindex [dict get [anotile::cell $matched 0 4] box] 0] + 1.5}]
set x(VN2) [expr {$x(VP2) + 3.0}]
set x(F) [iref::strip $mirror I D]
set x(S4) [expr {[lindex [dict get [anotile::cell $matched 0 7] box] 0] + 1.3}]
set x(ST) [expr {$x(S4) + 3.5}]

# matched row
iref::hook S4 $y(matched,0) [list $matched A S] $x(S4)
iref::hook VP2 $y(matched,1) [list $matched A D] $x(VP2)
iref::hook VN2 $y(matched,2) [list $matched AC G $matched C D] $x(VN2)
iref::hook F $y(matched,3) [list $matched B D $switch F G] $x(F)

# share and start-up row
iref::hook VN2 $y(share,2) [list $share NS G] $x(VN2)
iref::hook ST $y(share,3) [list $share S D $share E G] $x(ST)
iref::hook VP2 $y(share,4) [list $share E D] $x(VP2)

# bias sink row, its output out to the left edge and VD up from xpv at the mirror's end
set x(VD) [iref::strip $mirror V D]
iref::hook VBC $y(sink,0) [list $sink C D] [expr {$block_left + 0.2}]
iref::hook VX $y(sink,1) [list $sink C S $sink L D]
iref::hook VN2 $y(sink,2) [list $sink CA G] $x(VN2)
iref::hook VX0 $y(sink,3) [list $sink A S $sink B D]
iref::hook VD $y(sink,4) [list $sink A D $sink LB G] $x(VD)

# mirror row, the share drains running on into the select row
iref::hook VP2 $y(mirror,0) [list $mirror QAIBRSV G $mirror A D] $x(VP2)
iref::hook F $y(mirror,1) [list $mirror I D] $x(F)
iref::hook VN2 $y(mirror,2) [list $mirror B D] $x(VN2)
iref::hook VD $y(mirror,6) [list $mirror V D]
iref::hook PC1 $y(mirror,3) [list $mirror Q D $select a S]
iref::hook PC2 $y(mirror,4) [list $mirror R D $select c S]
iref::hook PC3 $y(mirror,5) [list $mirror S D $select e S]

# caps
iref::hook F $y(caps,0) [list $caps C G] $x(F)
iref::hook ST $y(caps,1) [list $caps X G] $x(ST)

iref::column VP2 $x(VP2) $y(share,4) $y(matched,1) $y(mirror,0)
iref::column VN2 $x(VN2) $y(sink,2) $y(share,2) $y(matched,2) $y(mirror,2)
iref::column F $x(F) $y(matched,3) $y(mirror,1) $y(caps,0)
iref::column ST $x(ST) $y(share,3) $y(caps,1)
iref::column VD $x(VD) $y(sink,4) $y(mirror,6)

# switch row: series joins and taps on the lowest track, gates above
iref::hook SA $y(switch,0) [list $switch P D $switch Q S]
iref::hook ST1 $y(switch,0) [list $switch a D $switch b S]
iref::hook ST2 $y(switch,0) [list $switch c D $switch d S]
iref::hook ST3 $y(switch,0) [list $switch e D $switch f S]

# select row
iref::hook QC1 $y(select,3) [list $select a D $select b S]
iref::hook QC2 $y(select,4) [list $select c D $select d S]
iref::hook QC3 $y(select,5) [list $select e D $select f S]

# select gates and FS down to the switch row, one column each
set x(T0B) [expr {[iref::strip $select b S] + 0.3}]
set x(TCSEL1) [expr {$x(T0B) + 1.0}]
set x(TCSEL0) [expr {[iref::strip $switch Q D] - 0.6}]
set x(T1B) [expr {[iref::strip $select d G] + 0.3}]
iref::hook T0B $y(switch,1) [list $switch Pc G $switch I D] $x(T0B)
iref::hook T1B $y(switch,2) [list $switch Qa G $switch J D] $x(T1B)
iref::hook TCSEL1 $y(switch,3) [list $switch deJ G] $x(TCSEL1)
iref::hook TCSEL0 $y(switch,5) [list $switch bfI G] $x(TCSEL0)
iref::hook T0B $y(select,1) [list $select ae G $select I D] $x(T0B)
iref::hook T1B $y(select,2) [list $select df G $select J D] $x(T1B)
iref::hook TCSEL1 $y(select,3) [list $select bJ G] [list $x(TCSEL1) [expr {$block_right - 0.2}]]
iref::hook TCSEL0 $y(select,6) [list $select cI G] [list $x(TCSEL0) [expr {$block_right - 0.2}]]
foreach net {T0B T1B TCSEL0 TCSEL1} index {1 2 5 3} level {1 2 6 3} {
    iref::column $net $x($net) $y(switch,$index) $y(select,$level)
}

# resistor string under the bias sink, its ports on the right edge facing the
# columns; a wider string grows the block to the left
set x(T28) [lindex [dict get [anotile::cell $switch 0 5] box] 0]
set x(FS) [expr {$x(T28) + 1.7}]
set x(S4,res) [expr {$x(FS) + 1.0}]
set x(AVSS) [expr {$x(S4,res) + 1.2}]
set res_leaf [anotile::leaf res_array]
set res_left [expr {min($block_left + $keepout, $x(T28) - 0.25 - $keepout - [dict get $res_leaf width])}]
set res [anotile::place R {R res_array} -name res \
    -at [list $res_left [expr {[lindex $ring(sink) 1] - $keepout - [dict get $res_leaf height]}]]]
lassign [dict get $res box] res_left res_bottom res_right res_top
foreach port {P MID T27 T28 F AVSS} {
    lassign [anotile::terminal $res 0 0 $port] layer x1 y1 x2 y2
    set port_y($port) [expr {($y1 + $y2) / 2.0}]
}

# columns right of the string, clear of its strip
set x(T27) [iref::strip $switch f D]
set x(IU) [iref::strip $switch F D]
set x(NA) [iref::strip $switch Q D]
foreach {port net} {P S4,res MID AVSS T27 T27 T28 T28 F FS AVSS AVSS} {
    iref::run [lindex [split $net ,] 0] $port_y($port) [expr {$res_right - 0.5}] $x($net)
}

# FS from the string through the matched and switch rows up to the select row
iref::hook FS $y(matched,4) [list $matched B G $switch FP S] $x(FS)
iref::hook FS $y(select,0) [list $select bdf D] $x(FS)
iref::column FS $x(FS) $port_y(F) $y(matched,4) $y(select,0)

# S4 along the spare top track of the share row to the matched row
iref::run S4 $y(share,5) $x(S4,res) $x(S4)
iref::column S4 $x(S4,res) $port_y(P) $y(share,5)
iref::column S4 $x(S4) $y(share,5) $y(matched,0)

iref::hook T28 $y(switch,0) [list $switch b D $switch c S] $x(T28)
iref::column T28 $x(T28) $port_y(T28) $y(switch,0)
iref::hook T27 $y(switch,0) [list $switch f D]
iref::column T27 $x(T27) $port_y(T27) $y(switch,0)

# AVSS: both string ports up to the switch ring
set avss_y [expr {[lindex $ring(switch) 1] + $width / 2}]
anotile::via m1 m2 $x(AVSS) $avss_y
iref::column AVSS $x(AVSS) $port_y(MID) $port_y(AVSS) $avss_y

# NA from the share row up to the switch row
iref::hook NA $y(share,1) [list $share N D] $x(NA)
iref::hook NA $y(switch,0) [list $switch Q D]
iref::column NA $x(NA) $y(share,1) $y(switch,0)

# IU down from the follower to the right edge
iref::hook IU $y(switch,0) [list $switch F D]
iref::column IU $x(IU) $y(share,3) $y(switch,0)
iref::run IU $y(share,3) $x(IU) [expr {$block_right - 0.2}]

# supplies to the right edge
set avdd_x [expr {[lindex $ring(select) 2] - $width / 2}]
anotile::via m1 m2 $avdd_x $y(select,4)
iref::run AVDD $y(select,4) $avdd_x [expr {$block_right - 0.2}]
set avss_x [expr {$block_right - $width / 2}]
anotile::via m1 m2 $avss_x $y(switch,1)
iref::run AVSS $y(switch,1) [expr {$block_right - 1.0}] $avss_x

set half [expr {$track_width / 2}]
set index 0
foreach {net at edge use} [list AVDD $y(select,4) $block_right power AVSS $y(switch,1) $block_right ground \
        TCSEL0 $y(select,6) $block_right signal TCSEL1 $y(select,3) $block_right signal \
        IU $y(share,3) $block_right signal VBC $y(sink,0) $block_left signal] {
    set inner [expr {$edge == $block_left ? $edge + 1.0 : $edge - 1.0}]
    anotile::port $net m2 [expr {min($edge, $inner)}] [expr {$at - $half}] \
        [expr {max($edge, $inner)}] [expr {$at + $half}] [incr index] $use
}

# inner nets named for the benches
foreach net {VN2 VP2 ST NA FS F} {
    iref::name $net
}

# the strip round the string stays inside the block
select top cell
lassign [box values] x1 y1 x2 y2
property FIXED_BBOX [list [expr {min($x1, [anotile::internal [expr {$res_left - $keepout}]])}] \
    [anotile::internal [expr {$res_bottom - $keepout}]] $x2 $y2]
save tvc_iref
