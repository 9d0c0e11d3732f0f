set ring_space 0.3
set width $anotile::ring_width
set ring_margin [expr {$ring_space + $width}]
set adjoin [expr {$ring_margin + $ring_space}]
set well_gap 0.5
set keepout 3.25
set track_width 0.4
set nfet_height 5.6
set sink_height 17.6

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

# nfet rows: the matched loop, and the switches beside it sharing a ring side; the
# share row hangs under the matched row on a shared side and holds the sense device
# and the gate switches of the card copies, the bias sink under that. Every 64/1
# cascode is four 16/1 fingers, which LVS merges back
set matched [anotile::place DAAAACAAAAD {D ptat_dummy A ptat_nfet C ptat_nfet} \
    -at [list $ring_margin 0] -name matched]
lassign [dict get $matched box] matched_left matched_bottom matched_right matched_top
set switch [anotile::place FPQabIJ {
    F follower_native P setting_nfet Q setting_nfet a tap_switch b tap_switch
    I inverter_nfet J inverter_nfet
} -at [list [expr {$matched_right + $adjoin}] 0] -name switch]
set share [anotile::place DNNDBSEabcd {
    D ptat_dummy N ptat_nfet B sense_nfet S startup_nfet E inverter_nfet
    a gate_nfet b gate_nfet c gate_nfet d gate_nfet
} -at [list $ring_margin [expr {-$adjoin - $nfet_height}]] -name share]
set sink [anotile::place DCCCCCCCCAAAACCCCCCCCLLBLLD {
    D sink_dummy C sink_cascode A sink_cascode L sink_lower B sink_lower
} -at [list $ring_margin [expr {[lindex [dict get $share box] 1] - $adjoin - $sink_height}]] -name sink]

# pfet rows above: the mirror with the card copies, then the caps and the gate
# switches with the tcsel inverters on a shared side; xcf is two 5/10 halves
set pfet_bottom [expr {$matched_top + 2 * $ring_margin + $anotile::well_surround + $well_gap}]
set mirror [anotile::place DQAIBRSVD {
    D ptat_pfet_dummy A ptat_pfet I ptat_pfet B ptat_pfet V ptat_pfet
    Q share_pfet_base R share_pfet_bit0 S share_pfet_bit1
} -at [list $ring_margin $pfet_bottom] -name mirror]
lassign [dict get $mirror box] mirror_left mirror_bottom mirror_right mirror_top
set caps [anotile::place CCX {C filter_cap X startup_cap} \
    -at [list $ring_margin [expr {$mirror_top + $adjoin}]] -name caps]
set select [anotile::place abcdefghIJ {
    a gate_pfet b gate_pfet c gate_pfet d gate_pfet e gate_pfet f gate_pfet
    g gate_pfet h gate_pfet I inverter_pfet J inverter_pfet
} -at [list [expr {[lindex [dict get $caps box] 2] + $adjoin}] [expr {$mirror_top + $adjoin}]] -name select]

foreach {name kind} {matched ptap switch ptap share ptap sink ptap mirror ntap caps ntap select ntap} {
    set array [set $name]
    set ring($name) [iref::ring $kind $array $ring_margin]
    set bottom [lindex [dict get $array box] 1]
    for {set index 0} {$index < 8} {incr index} {
        set y($name,$index) [iref::track $bottom $index]
    }
}
set block_left [lindex $ring(matched) 0]
set block_right [lindex $ring(sink) 2]

# supplies and dummies down to their rings
iref::tie $matched C S $ring(matched)
iref::tie $matched D TIE $ring(matched)
iref::tie $switch abIJ S $ring(switch)
iref::tie $share NBSE S $ring(share)
iref::tie $share D TIE $ring(share)
iref::tie $sink LB S $ring(sink)
iref::tie $sink D TIE $ring(sink)
iref::tie $mirror QAIBRSV S $ring(mirror)
iref::tie $mirror D TIE $ring(mirror)
iref::tie $caps CX S $ring(caps)
iref::tie $caps CX D $ring(caps)
iref::tie $select afhIJ S $ring(select)

# columns over the matched rows
set x(F) [iref::strip $mirror I D]
set x(VN2) [iref::strip $mirror B D]
set x(ST) [iref::strip $share S D]
set x(GC0) [expr {[iref::strip $share a S] - 0.5}]
set x(TCSEL0) [expr {([iref::strip $share a G] + [iref::strip $share b G]) / 2.0}]
set x(GB) [expr {[iref::strip $share b D] - 0.75}]
set x(VD) [iref::strip $mirror V D]
set x(VP2) [expr {$x(VD) + 1.65}]
set x(TCSEL1) [expr {([iref::strip $share c G] + [iref::strip $share d G]) / 2.0}]
set x(GC1) [expr {[iref::strip $share d D] + 0.75}]

# matched row
iref::hook S4 $y(matched,0) [list $matched A S]
iref::hook VP2 $y(matched,1) [list $matched A D] $x(VP2)
iref::hook VN2 $y(matched,2) [list $matched AC G $matched C D] $x(VN2)
iref::hook F $y(matched,3) [list $switch F G] $x(F)

# share row: copies, sense device, start-up, gate switches
iref::hook NA $y(share,0) [list $share N D]
iref::hook VN2 $y(share,2) [list $share NS G] $x(VN2)
iref::hook F $y(share,3) [list $share B D] $x(F)
iref::hook ST $y(share,3) [list $share S D $share E G] $x(ST)
iref::hook GC0 $y(share,3) [list $share a S] $x(GC0)
iref::hook GB $y(share,3) [list $share b D $share c S] $x(GB)
iref::hook GC1 $y(share,3) [list $share d D] $x(GC1)
iref::hook VP2 $y(share,4) [list $share E D $share ac D $share bd S] $x(VP2)
iref::hook TCSEL0 $y(share,6) [list $share ab G] $x(TCSEL0)
iref::hook TCSEL1 $y(share,6) [list $share cd G] $x(TCSEL1)

# bias sink row, its output out to the left edge and VD down from xpv
iref::hook VBC $y(sink,0) [list $sink C D] [expr {$block_left + 0.2}]
iref::hook VX $y(sink,1) [list $sink C S $sink L D]
iref::hook VX0 $y(sink,2) [list $sink A S $sink B D]
iref::hook VD $y(sink,3) [list $sink A D $sink CALB G] $x(VD)

# mirror row: the loop's pfets, xpv and the card copies
iref::hook VP2 $y(mirror,0) [list $mirror AIBV G $mirror A D] $x(VP2)
iref::hook GB $y(mirror,2) [list $mirror Q G] $x(GB)
iref::hook GC1 $y(mirror,3) [list $mirror S G] $x(GC1)
iref::hook F $y(mirror,4) [list $mirror I D] $x(F)
iref::hook VN2 $y(mirror,4) [list $mirror B D] $x(VN2)
iref::hook GC0 $y(mirror,4) [list $mirror R G] $x(GC0)
iref::hook VD $y(mirror,4) [list $mirror V D] $x(VD)

# caps and gate switches; each copy's gate is passed VP2 or pulled to AVDD
iref::hook F $y(caps,0) [list $caps C G] $x(F)
iref::hook UB $y(select,0) [list $select a D $select b S]
iref::hook GC1 $y(select,0) [list $select gh D] $x(GC1)
iref::hook ST $y(caps,1) [list $caps X G] $x(ST)
iref::hook GC0 $y(select,1) [list $select ef D] $x(GC0)
iref::hook GB $y(select,2) [list $select b D $select c S $select d D] $x(GB)
iref::hook VP2 $y(select,3) [list $select c D $select deg S] $x(VP2)

iref::column F $x(F) $y(share,3) $y(matched,3) $y(mirror,4) $y(caps,0)
iref::column VN2 $x(VN2) $y(share,2) $y(matched,2) $y(mirror,4)
iref::column ST $x(ST) $y(share,3) $y(caps,1)
iref::column GC0 $x(GC0) $y(share,3) $y(mirror,4) $y(select,1)
iref::column GB $x(GB) $y(share,3) $y(mirror,2) $y(select,2)
iref::column VD $x(VD) $y(sink,3) $y(mirror,4)
iref::column VP2 $x(VP2) $y(share,4) $y(matched,1) $y(mirror,0) $y(select,3)
iref::column GC1 $x(GC1) $y(share,3) $y(mirror,3) $y(select,0)

# switch row: the follower, the setting 0 switches, the tap switches and the
# inverters; the tcsel nets get a second column on this side
set x(NA) [iref::strip $switch Q D]
set x(T0B) [expr {[iref::strip $switch P D] - 0.24}]
set x(TCSEL0,right) [expr {[iref::strip $switch a D] - 0.55}]
set x(TCSEL1,right) [expr {[iref::strip $switch I D] + 0.16}]
set x(T1B) [expr {[iref::strip $switch J D] - 0.24}]
iref::hook SA $y(switch,0) [list $switch P D $switch Q S]
iref::hook NA $y(switch,1) [list $switch Q D]
iref::hook TCSEL1 $y(switch,1) [list $switch bJ G] $x(TCSEL1,right)
iref::hook T1B $y(switch,3) [list $switch Q G $switch J D] $x(T1B)
iref::hook T0B $y(switch,4) [list $switch P G $switch I D] $x(T0B)
iref::hook TCSEL0 $y(switch,5) [list $switch aI G] $x(TCSEL0,right)

# tcsel nets along the top row out to the right edge
set edge [expr {$block_right - 0.2}]
iref::hook T0B $y(select,4) [list $select ce G $select I D] $x(T0B)
iref::hook T1B $y(select,5) [list $select dg G $select J D] $x(T1B)
iref::hook TCSEL0 $y(select,6) [list $select afI G] [list $x(TCSEL0) $x(TCSEL0,right) $edge]
iref::hook TCSEL1 $y(select,7) [list $select bhJ G] [list $x(TCSEL1) $x(TCSEL1,right) $edge]
iref::column TCSEL0 $x(TCSEL0) $y(share,6) $y(select,6)
iref::column TCSEL1 $x(TCSEL1) $y(share,6) $y(select,7)
iref::column TCSEL0 $x(TCSEL0,right) $y(switch,5) $y(select,6)
iref::column TCSEL1 $x(TCSEL1,right) $y(switch,1) $y(select,7)
iref::column T0B $x(T0B) $y(switch,4) $y(select,4)
iref::column T1B $x(T1B) $y(switch,3) $y(select,5)

# resistor string under the bias sink, its ports on the right edge facing the
# columns
set res_leaf [anotile::leaf res_array]
set res [anotile::place R {R res_array} -name res -at [list [expr {$block_left + $keepout}] \
    [expr {[lindex $ring(sink) 1] - $keepout - [dict get $res_leaf height]}]]]
lassign [dict get $res box] res_left res_bottom res_right res_top
foreach port {P MID TP F AVSS SH} {
    lassign [anotile::terminal $res 0 0 $port] layer x1 y1 x2 y2
    set port_y($port) [expr {($y1 + $y2) / 2.0}]
}

# columns right of the string, clear of its strip
set x(S4) [expr {$res_right + $keepout + 0.3}]
set x(FS) [expr {$x(S4) + 1.2}]
set x(AVSS) [expr {$x(FS) + 1.2}]
set x(TP) [expr {([iref::strip $switch a D] + [iref::strip $switch b D]) / 2.0}]
foreach {port net} {P S4 MID AVSS TP TP F FS AVSS AVSS} {
    iref::run $net $port_y($port) [expr {$res_right - 0.5}] $x($net)
}

# S4 and the tap straight up to their rows
iref::hook S4 $y(matched,0) [list $matched A S] $x(S4)
iref::column S4 $x(S4) $port_y(P) $y(matched,0)
iref::hook TP $y(switch,0) [list $switch ab D] $x(TP)
iref::column TP $x(TP) $port_y(TP) $y(switch,0)

# FS from the string to the sense gate, the follower source and the card copies
iref::hook FS $y(share,1) [list $share B G] $x(FS)
iref::hook FS $y(switch,1) [list $switch FP S] $x(FS)
iref::hook FS $y(mirror,1) [list $mirror QRS D] $x(FS)
iref::column FS $x(FS) $port_y(F) $y(share,1) $y(switch,1) $y(mirror,1)

# AVSS: both string ports up to the sink ring
set avss_y [expr {[lindex $ring(sink) 1] + $width / 2}]
anotile::via m1 m2 $x(AVSS) $avss_y
iref::column AVSS $x(AVSS) $port_y(MID) $port_y(AVSS) $avss_y

# the string's shield up to the select row's n-tap ring
set x(SH) [expr {$x(AVSS) + 1.2}]
set shield_y [expr {[lindex $ring(select) 1] + $width / 2}]
anotile::via m1 m2 $x(SH) $shield_y
iref::run AVDD $port_y(SH) [expr {$res_right - 0.5}] $x(SH)
iref::run AVDD $shield_y $x(SH)
iref::column AVDD $x(SH) $port_y(SH) $shield_y

# NA from the copies up to the switch row
iref::hook NA $y(share,0) [list $share N D] $x(NA)
iref::column NA $x(NA) $y(share,0) $y(switch,1)

# coarse mirror in one row over the caps and gate switches on a shared ring side:
# I input units, A output units on VCO, B, C and E the groups on VG1, VG2 and VG3,
# F the feed and R the replica
set order [anotile::centroid {I 40 A 10 B 3 C 3 E 3 F 1 R 1}]
set coarse [anotile::place D${order}D {
    D coarse_dummy I coarse_in A coarse_out B coarse_out C coarse_out E coarse_out
    F coarse_out R coarse_replica
} -at [list $ring_margin [expr {[lindex $ring(caps) 3] - $ring_margin + $adjoin}]] -name coarse]
lassign [dict get $coarse box] coarse_left coarse_bottom coarse_right coarse_top

# rtrim decode pfets beside it on a shared ring side
set decode [anotile::place abcdefghijkl {
    a trim_inverter_pfet b trim_inverter_pfet c trim_gate_pfet d trim_gate_pfet
    e trim_gate_pfet f trim_gate_pfet g trim_gate_pfet h trim_gate_pfet
    i trim_gate_pfet j trim_gate_pfet k trim_gate_pfet l trim_gate_pfet
} -at [list [expr {$coarse_right + $adjoin}] $coarse_bottom] -name decode]
lassign [dict get $decode box] decode_left decode_bottom decode_right decode_top

# dac in four rows right of the sink on a shared ring side: R reference units, K
# fixed units, a to e the units of trim bits 0 to 4, X a dummy in place of bit 0's
# unit; the outer rows and the inner rows are each other's mirror image
set dac_outer [anotile::centroid {R 3 K 16 e 5 d 2 c 1}]
set dac_inner [anotile::centroid {R 4 K 15 e 3 d 2 c 1 b 1 a 1}]
set dac_map {D dac_dummy X dac_dummy R dac_unit K dac_unit a dac_unit b dac_unit c dac_unit d dac_unit e dac_unit}
set dac_height [dict get [anotile::leaf dac_unit] height]
set dac_top [expr {[lindex $ring(share) 3] - $ring_margin}]
set dac_x [expr {$block_right - $width + $ring_margin}]
set index 0
foreach order [list [string reverse $dac_outer] [string map {a X} [string reverse $dac_inner]] $dac_inner $dac_outer] {
    set bottom [expr {$dac_top - $dac_height - (3 - $index) * ($dac_height + $adjoin)}]
    set dac($index) [anotile::place D${order}D $dac_map -at [list $dac_x $bottom] -name dac$index]
    incr index
}

# decode nfets, feed sink and trim switches over the top dac row on a shared side
set trim [anotile::place abcdefghijklmn {
    a trim_inverter_nfet b trim_inverter_nfet c trim_gate_nfet d trim_gate_nfet
    e trim_gate_nfet f trim_gate_nfet g trim_gate_nfet h trim_gate_nfet i trim_gate_nfet
    j trim_switch k trim_switch l trim_switch m trim_switch n trim_switch
} -at [list $decode_left [expr {$dac_top + $adjoin}]] -name trim]
lassign [dict get $trim box] trim_left trim_bottom trim_right trim_top

foreach {name kind} {coarse ntap decode ntap trim ptap} {
    set array [set $name]
    set ring($name) [iref::ring $kind $array $ring_margin]
    set bottom [lindex [dict get $array box] 1]
    for {set index 0} {$index < 14} {incr index} {
        set y($name,$index) [iref::track $bottom $index]
    }
}
for {set row 0} {$row < 4} {incr row} {
    set ring(dac$row) [iref::ring ptap $dac($row) $ring_margin]
    set bottom [lindex [dict get $dac($row) box] 1]
    foreach {net index} {VNB 0 IOUT 2 T0D 4 T1D 5 T2D 6 T3D 7 T4D 8} {
        set y(dac$row,$net) [iref::track $bottom $index]
    }
}
set outer_right [tcl::mathfunc::max [lindex $ring(dac0) 2] [lindex $ring(trim) 2] [lindex $ring(decode) 2]]
set outer_edge [expr {$outer_right - 0.2}]

# supplies and dummies of the new rows
iref::tie $coarse IABCEFR S $ring(coarse)
iref::tie $coarse D TIE $ring(coarse)
iref::tie $decode abchkl S $ring(decode)
iref::tie $trim abhi S $ring(trim)
for {set row 0} {$row < 4} {incr row} {
    iref::tie $dac($row) RKabcde S $ring(dac$row)
    iref::tie $dac($row) DX TIE $ring(dac$row)
}

# IU from the follower round the block's corner up to the coarse row
set x(IU) [expr {$block_right + 1.1}]
set x(VNB) [expr {$x(IU) + 1.5}]
iref::hook IU $y(switch,2) [list $switch F D] $x(IU)

# coarse row; VCO and the gate groups run on into the decode row
iref::hook IU $y(coarse,0) [list $coarse IABCEF G $coarse I D] $x(IU)
iref::hook VNB $y(coarse,2) [list $coarse ABCE D] $x(VNB)
iref::hook VCO $y(coarse,4) [list $coarse AFR C $coarse R D $decode efgi D]
iref::hook VG1 $y(coarse,5) [list $coarse B C $decode d D $decode ef S]
iref::hook VG2 $y(coarse,6) [list $coarse C C $decode g S $decode h D]
iref::hook VG3 $y(coarse,7) [list $coarse E C $decode j S $decode kl D]

# decode row; its nets go down to the trim row on columns over both
set index 0
foreach net {R0B R1B RTRIM0 RTRIM1 VCO VG1 VG2 VG3 P3 FN} {
    set x($net) [expr {$decode_left + 1.0 + 3.0 * $index}]
    incr index
}
iref::hook FN $y(coarse,9) [list $coarse F D] $x(FN)
iref::hook R0B $y(decode,1) [list $decode a D $decode ei G] $x(R0B)
iref::hook R1B $y(decode,3) [list $decode b D $decode fgj G] $x(R1B)
iref::hook RTRIM0 $y(decode,8) [list $decode ack G] $x(RTRIM0)
iref::hook RTRIM1 $y(decode,10) [list $decode bdhl G] $x(RTRIM1)
iref::hook U1 $y(decode,11) [list $decode c D $decode d S]
iref::hook P3 $y(decode,12) [list $decode i S $decode j D] $x(P3)
foreach net {VCO VG1 VG2 VG3} index {4 5 6 7} {
    iref::run $net $y(decode,$index) $x($net)
}

# trim row: decode nfets and the feed sink on the left, the switches on the right
iref::hook R0B $y(trim,0) [list $trim a D] $x(R0B)
iref::hook R1B $y(trim,1) [list $trim b D] $x(R1B)
iref::hook RTRIM0 $y(trim,2) [list $trim acf G] [list $x(RTRIM0) $outer_edge]
iref::hook RTRIM1 $y(trim,3) [list $trim bdeg G] [list $x(RTRIM1) $outer_edge]
iref::hook VCO $y(trim,4) [list $trim cdef D $trim i D] $x(VCO)
iref::hook VG1 $y(trim,5) [list $trim cd S] $x(VG1)
iref::hook VG2 $y(trim,6) [list $trim e S] $x(VG2)
iref::hook VG3 $y(trim,7) [list $trim g S] $x(VG3)
iref::hook P3 $y(trim,8) [list $trim f S $trim g D] $x(P3)
iref::hook FN $y(trim,9) [list $trim h D $trim hi G] $x(FN)
set x(IOUT) [expr {$trim_right + 1.0}]
iref::hook IOUT $y(trim,10) [list $trim jklmn S] [list $x(IOUT) $outer_edge]
foreach bit {0 1 2 3 4} letter {j k l m n} track {11 12 13 5 6} {
    set trim_y(TRIM$bit) $y(trim,$track)
    iref::hook TRIM$bit $y(trim,$track) [list $trim $letter G] $outer_edge
}
foreach bit {0 1 2 3 4} letter {j k l m n} track {7 8 9 0 1} {
    set x(T${bit}D) [iref::strip $trim $letter D]
    set trim_y(T${bit}D) $y(trim,$track)
    iref::hook T${bit}D $y(trim,$track) [list $trim $letter D]
}
iref::column R0B $x(R0B) $y(trim,0) $y(decode,1)
iref::column R1B $x(R1B) $y(trim,1) $y(decode,3)
iref::column RTRIM0 $x(RTRIM0) $y(trim,2) $y(decode,8)
iref::column RTRIM1 $x(RTRIM1) $y(trim,3) $y(decode,10)
iref::column VCO $x(VCO) $y(trim,4) $y(decode,4)
iref::column VG1 $x(VG1) $y(trim,5) $y(decode,5)
iref::column VG2 $x(VG2) $y(trim,6) $y(decode,6)
iref::column VG3 $x(VG3) $y(trim,7) $y(decode,7)
iref::column P3 $x(P3) $y(trim,8) $y(decode,12)
iref::column FN $x(FN) $y(trim,9) $y(coarse,9)

# dac rows: gates and reference drains on VNB, the fixed units on IOUT, each bit's
# units on its switch
set stops(VNB) [list $y(coarse,2)]
set stops(IOUT) [list $y(trim,10)]
foreach bit {0 1 2 3 4} {
    set stops(T${bit}D) [list $trim_y(T${bit}D)]
}
for {set row 0} {$row < 4} {incr row} {
    set array $dac($row)
    iref::hook VNB $y(dac$row,VNB) [list $array RKabcde G $array R D] $x(VNB)
    lappend stops(VNB) $y(dac$row,VNB)
    iref::hook IOUT $y(dac$row,IOUT) [list $array K D] $x(IOUT)
    lappend stops(IOUT) $y(dac$row,IOUT)
    foreach bit {0 1 2 3 4} letter {a b c d e} {
        if {[llength [anotile::cells $array $letter]]} {
            iref::hook T${bit}D $y(dac$row,T${bit}D) [list $array $letter D] $x(T${bit}D)
            lappend stops(T${bit}D) $y(dac$row,T${bit}D)
        }
    }
}
foreach net {VNB IOUT T0D T1D T2D T3D T4D} {
    iref::column $net $x($net) {*}$stops($net)
}
iref::column IU $x(IU) $y(switch,2) $y(coarse,0)

# supplies to the right edge
set avdd_x [expr {[lindex $ring(select) 2] - $width / 2}]
anotile::via m1 m2 $avdd_x $y(select,2)
iref::run AVDD $y(select,2) $avdd_x $edge
set avss_x [expr {[lindex $ring(switch) 2] - $width / 2}]
anotile::via m1 m2 $avss_x $y(switch,0)
iref::run AVSS $y(switch,0) $avss_x $edge

set half [expr {$track_width / 2}]
set index 0
foreach {net at edge use} [list AVDD $y(select,2) $block_right power AVSS $y(switch,0) $block_right ground \
        TCSEL0 $y(select,6) $block_right signal TCSEL1 $y(select,7) $block_right signal \
        RTRIM0 $y(trim,2) $outer_right signal RTRIM1 $y(trim,3) $outer_right signal \
        TRIM0 $trim_y(TRIM0) $outer_right signal TRIM1 $trim_y(TRIM1) $outer_right signal \
        TRIM2 $trim_y(TRIM2) $outer_right signal TRIM3 $trim_y(TRIM3) $outer_right signal \
        TRIM4 $trim_y(TRIM4) $outer_right signal IOUT $y(trim,10) $outer_right signal \
        VBC $y(sink,0) $block_left signal] {
    set inner [expr {$edge == $block_left ? $edge + 1.0 : $edge - 1.0}]
    anotile::port $net m2 [expr {min($edge, $inner)}] [expr {$at - $half}] \
        [expr {max($edge, $inner)}] [expr {$at + $half}] [incr index] $use
}

# inner nets named for the benches
foreach net {VN2 VP2 ST NA FS F IU VNB VCO} {
    iref::name $net
}

# the strip round the string stays inside the block
select top cell
lassign [box values] x1 y1 x2 y2
property FIXED_BBOX [list [expr {min($x1, [anotile::internal [expr {$res_left - $keepout}]])}] \
    [anotile::internal [expr {$res_bottom - $keepout}]] $x2 $y2]
save tvc_iref
