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

# x of a terminal of the nth cell of a letter
proc iref::pin {array letter name {which 0}} {
    lassign [anotile::terminal $array {*}[lindex [anotile::cells $array $letter] $which] $name] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# an m3 column with no via at its lower end, which lands on a plate or a pad
proc iref::lead {net x low high} {
    variable columns
    foreach {other at bottom top} $columns {
        if {$other ne $net && abs($at - $x) < 1.0 && $low < $top + 1.0 && $high > $bottom - 1.0} {
            error "tvc_iref: $net lead at x $x runs into $other at x $at"
        }
    }
    lappend columns $net $x $low $high
    anotile::via m2 m3 $x $high
    anotile::wire m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

# amplifier nfets right of the switch row on the dac's ring side: xat, the pairs
# xa1 xa2 and xb1 xb2 side by side, xbt
set dac_x [expr {$block_right - $width + $ring_margin}]
set amp [anotile::place TabcdU {T amp_tail a amp_pair b amp_pair c amp_pair d amp_pair U amp_tail} \
    -at [list $dac_x 0] -name amp]
lassign [dict get $amp box] amp_left amp_bottom amp_right amp_top

# rtrim decode: xea, xeab, xec, xecb and xr1b in one row of logic cells
set logic [anotile::place narcb {n logic_nand2 a logic_inv r logic_nor2 c logic_inv b logic_inv} \
    -at [list [expr {$amp_right + $ring_margin + 1.0}] 0] -name logic]
lassign [dict get $logic box] logic_left logic_bottom logic_right logic_top

# gate switches of the reference groups (a, b, c pass VNB, A, B, C pull to AVSS)
# and the trim switches 0 to 4
set trim [anotile::place aAbBcC01234 {
    a trim_gate_nfet A trim_gate_nfet b trim_gate_nfet B trim_gate_nfet c trim_gate_nfet
    C trim_gate_nfet 0 trim_switch 1 trim_switch 2 trim_switch 3 trim_switch 4 trim_switch
} -at [list [expr {$logic_right + 2.5}] 0] -name trim]
lassign [dict get $trim box] trim_left trim_bottom trim_right trim_top

# pfet row beside the select row, clear of its well and of the ports on the
# core's edge: loads xl1 xl2 xm1l xm2l, the mirror I I I I O I O I O I I I I
# between dummies, and xv1
set pfet_bottom [lindex [dict get $select box] 1]
set coarse [anotile::place LlMmDIIIIOIOIOIIIIDV {
    L amp_load l amp_load M amp_load m amp_load D coarse_dummy I coarse_unit O coarse_unit
    V divider_pfet
} -at [list [expr {$block_right + 1.08}] $pfet_bottom] -name coarse]
lassign [dict get $coarse box] coarse_left coarse_bottom coarse_right coarse_top

# xv2 and xv3 each in an n-well on its own source, 1.27 um apart
set well_step [expr {2 * ($ring_margin + $anotile::well_surround) + 1.27 + 0.3}]
set div2 [anotile::place V {V divider_pfet} -at [list [expr {$coarse_right + $well_step + 3.0}] $pfet_bottom] -name div2]
set div3 [anotile::place V {V divider_pfet} \
    -at [list [expr {[lindex [dict get $div2 box] 2] + $well_step}] $pfet_bottom] -name div3]

# the cascode's four 5/0.35 fingers, which LVS merges, in an n-well on OD
set cascode [anotile::place cccc {c coarse_cascode} \
    -at [list [expr {[lindex [dict get $div3 box] 2] + $well_step}] $pfet_bottom] -name cascode]

# dac in five rows under the new rows: R reference units, K fixed units, A, B and
# C the groups on VGA, VGB and VGC, a to e the units of trim bits 0 to 4; the
# outer rows and the inner rows are each other's mirror image, so every group's
# centroid is the array's, except B and a, whose odd units take the two middle
# places of the middle row. That row holds two units more, so the other rows
# get a second dummy at each end
set dac_side [anotile::centroid {K 12 R 2 e 4 d 2 C 1 c 1}]
set dac_middle [anotile::centroid {K 14 A 2 B 3 C 2 a 1 b 2}]
set dac_map {
    D dac_dummy R dac_unit K dac_unit A dac_unit B dac_unit C dac_unit
    a dac_unit b dac_unit c dac_unit d dac_unit e dac_unit
}
set dac_height [dict get [anotile::leaf dac_unit] height]
set dac_top [expr {[lindex $ring(share) 3] - $ring_margin}]
set dac_rows 5
set index 0
foreach order [list D[string reverse $dac_side]D D${dac_side}D $dac_middle D[string reverse $dac_side]D D${dac_side}D] {
    set bottom [expr {$dac_top - $dac_height - ($dac_rows - 1 - $index) * ($dac_height + $adjoin)}]
    set dac($index) [anotile::place D${order}D $dac_map -at [list $dac_x $bottom] -name dac$index]
    incr index
}

foreach name {amp trim coarse div2 div3 cascode} kind {ptap ptap ntap ntap ntap ntap} {
    set array [set $name]
    set ring($name) [iref::ring $kind $array $ring_margin]
    set bottom [lindex [dict get $array box] 1]
    for {set index 0} {$index < 14} {incr index} {
        set y($name,$index) [iref::track $bottom $index]
    }
}
for {set row 0} {$row < $dac_rows} {incr row} {
    set ring(dac$row) [iref::ring ptap $dac($row) $ring_margin]
    set bottom [lindex [dict get $dac($row) box] 1]
    foreach {net index} {VNB 0 IOUT 2 T0D 4 T1D 5 T2D 6 T3D 7 T4D 8 VGA 9 VGB 10 VGC 11} {
        set y(dac$row,$net) [iref::track $bottom $index]
    }
}
set outer_right [lindex $ring(dac0) 2]
set outer_edge [expr {$outer_right - 0.2}]

# supplies and dummies of the new rows; the pfet ring joins the select ring
# along the top, the logic rails reach the dac ring and the pfet ring
iref::tie $amp TU S $ring(amp)
iref::tie $trim ABC S $ring(trim)
iref::tie $coarse LlMmIOV S $ring(coarse)
iref::tie $coarse D TIE $ring(coarse)
iref::tie $div2 V S $ring(div2)
iref::tie $div3 V S $ring(div3)
iref::tie $cascode c S $ring(cascode)
for {set row 0} {$row < $dac_rows} {incr row} {
    iref::tie $dac($row) RKABCabcde S $ring(dac$row)
    iref::tie $dac($row) D TIE $ring(dac$row)
}
anotile::wire m1 [expr {[lindex $ring(select) 2] - $width}] [expr {[lindex $ring(coarse) 3] - $width}] \
    [expr {[lindex $ring(coarse) 0] + $width}] [lindex $ring(coarse) 3]
set rail_x [expr {$logic_left + 1.5}]
anotile::wire m1 $rail_x [expr {[lindex $ring(dac4) 3] - $width + 0.1}] [expr {$rail_x + 0.5}] 0.2
anotile::wire m1 $rail_x [expr {$logic_top - 0.2}] [expr {$rail_x + 0.5}] [expr {[lindex $ring(coarse) 1] + $width - 0.1}]

# columns between the amplifier row and the pfet row, each on its pin in the
# amplifier row
set x(VN2,amp) [expr {$amp_left + 2.28}]
set x(IU) [iref::pin $amp a G]
set x(AD) [iref::pin $amp a D]
set x(VREF) [iref::pin $amp b G]
set x(PG) [iref::pin $amp b D]
set x(BD) [iref::pin $amp c D]
set x(OD) [iref::pin $amp d G]
set x(VC) [iref::pin $amp d D]

# amplifier row; IU comes straight over from the follower on the same track
iref::hook AT $y(amp,0) [list $amp T D $amp ab S]
iref::hook BT $y(amp,0) [list $amp cd S $amp U D]
iref::hook VN2 $y(amp,1) [list $amp TU G] $x(VN2,amp)
iref::hook IU $y(switch,2) [list $switch F D $amp ac G]
iref::hook AD $y(amp,3) [list $amp a D]
iref::hook VREF $y(amp,3) [list $amp b G]
iref::hook OD $y(amp,3) [list $amp d G]
iref::hook PG $y(amp,4) [list $amp b D]
iref::hook BD $y(amp,4) [list $amp c D]
iref::hook VC $y(amp,4) [list $amp d D]

# VN2 over the mirror row from the core's column
iref::run VN2 $y(mirror,5) $x(VN2) $x(VN2,amp)
iref::column VN2 $x(VN2) $y(mirror,4) $y(mirror,5)
iref::column VN2 $x(VN2,amp) $y(amp,1) $y(mirror,5)

# caps past the pfet row's right end, right of the VNB column: xcc1 and xcc2
# with their bottom plates on PG and top plates on IU, xcv with its top plate on
# VC and its bottom plate on AVDD
set x(VNB) [iref::pin $cascode c D 3]
set cap_y 3.5
set caps_cc [anotile::place CC {C cap_unit} -at [list [expr {$x(VNB) + 2.78}] $cap_y] -name cc]
lassign [dict get $caps_cc box] cc_left cc_bottom cc_right cc_top
set caps_cv [anotile::place C {C cap_unit} -at [list [expr {$cc_right + 1.0}] $cap_y] -name cv]
lassign [dict get $caps_cv box] cv_left cv_bottom cv_right cv_top
set bar 1.0
set middle [expr {$cc_left + 8.0}]
anotile::wire m4 [expr {$middle - $bar}] [expr {$cap_y + 4.0 - $bar / 2}] [expr {$middle + $bar}] [expr {$cap_y + 4.0 + $bar / 2}]
set via_y [expr {$cc_top + 1.6}]
set x(IU,cap) [expr {$cc_left + 5.0}]
set x(PG,cap) [expr {$cc_left + 2.0}]
set x(VC,cap) [expr {$cv_left + 5.0}]
set x(AVDD,cap) [expr {$cv_left + 2.0}]
foreach net {IU VC} {
    anotile::wire m4 [expr {$x($net,cap) - 0.25}] [expr {$cc_top - 1.0}] [expr {$x($net,cap) + 0.25}] [expr {$via_y + 0.25}]
    anotile::via m3 m4 $x($net,cap) $via_y
}

# pfet row
iref::hook PG $y(coarse,0) [list $coarse IO G $coarse l D] [list $x(PG) $x(PG,cap)]
iref::hook IU $y(coarse,1) [list $coarse I D] [list $x(IU) $x(IU,cap)]
iref::hook OD $y(coarse,2) [list $coarse O D $cascode c S] $x(OD)
iref::hook AD $y(coarse,3) [list $coarse L D $coarse Ll G] $x(AD)
iref::hook BD $y(coarse,4) [list $coarse M D $coarse Mm G] $x(BD)
iref::hook VC $y(coarse,5) [list $coarse m D $cascode c G] [list $x(VC) $x(VC,cap)]
iref::hook VNB $y(coarse,6) [list $cascode c D] $x(VNB)
iref::hook VREF $y(coarse,7) [list $coarse V D $coarse V G $div2 V S] $x(VREF)

# divider: VM from xv2 to xv3's source, xv3's drain and gate down to the dac ring
iref::hook VM $y(div2,6) [list $div2 V D $div2 V G $div3 V S]
set x(AVSS,div) [iref::pin $div3 V D]
iref::hook AVSS $y(div3,4) [list $div3 V D $div3 V G]
set avss_y [expr {[lindex $ring(dac4) 3] - $width / 2}]
anotile::via m1 m2 $x(AVSS,div) $avss_y
iref::column AVSS $x(AVSS,div) $avss_y $y(div3,4)

foreach net {IU AD VREF OD PG BD VC} track {2 3 3 3 4 4 4} row {1 3 7 2 0 4 5} {
    iref::column $net $x($net) $y(amp,$track) $y(coarse,$row)
}
iref::column IU $x(IU,cap) $via_y $y(coarse,1)
iref::column VC $x(VC,cap) $via_y $y(coarse,5)
iref::lead PG $x(PG,cap) [expr {$cc_top - 0.5}] $y(coarse,0)

# xcv lies right of the divider and cascode wells, so its AVDD lead runs back
# under their rings to the corner of the pfet row's ring
set ring_y [expr {[lindex $ring(coarse) 1] + $width / 2}]
set x(AVDD,ring) [expr {[lindex $ring(coarse) 2] - $width / 2}]
iref::lead AVDD $x(AVDD,cap) [expr {$cv_top - 0.5}] $ring_y
iref::run AVDD $ring_y $x(AVDD,cap) $x(AVDD,ring)
anotile::via m1 m2 $x(AVDD,ring) $ring_y

# logic row: each net on an m3 track over the cells, dropped to m2 left of the
# trim row on alternate sides, the drops staggered so that neighbours keep apart
set drop(0) [expr {$logic_right + 0.6}]
set drop(1) [expr {$logic_right + 1.5}]
foreach {net track pins target} {
    EA 0 {{0 Y} {1 A}} {a G}
    EAB 1 {{1 Y}} {A G}
    R1B 2 {{4 Y}} {b G}
    RTRIM1 3 {{0 B} {2 B} {4 A}} {B G}
    EC 4 {{2 Y} {3 A}} {c G}
    ECB 5 {{3 Y}} {C G}
    RTRIM0 6 {{0 A} {2 A}} {}
} {
    set at $y(trim,$track)
    set side $drop([expr {$track % 2}])
    set xs [list $side]
    foreach pin $pins {
        lappend xs [lindex [anotile::connect $logic 0 {*}$pin m3 $at] 0]
    }
    anotile::bus m3 $at 0.3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] $side
    anotile::via m2 m3 $side $at
    set reach [list $side]
    if {$net in {RTRIM0 RTRIM1}} {
        lappend reach $outer_edge
    }
    if {$target ne ""} {
        iref::hook $net $at [list $trim {*}$target] $reach
    } else {
        iref::run $net $at {*}$reach
    }
}

# trim row: VNB to the group switches, their outputs, the trim switches
set x(VGA) [iref::pin $trim a S]
set x(VGB) [iref::pin $trim b S]
set x(VGC) [iref::pin $trim c S]
set x(IOUT) [expr {[iref::pin $trim 4 D] + 1.5}]
iref::hook VNB $y(trim,7) [list $trim abc D] $x(VNB)
iref::hook VGA $y(trim,8) [list $trim a S $trim A D]
iref::hook VGB $y(trim,9) [list $trim b S $trim B D]
iref::hook VGC $y(trim,10) [list $trim c S $trim C D]
iref::hook IOUT $y(trim,11) [list $trim 01234 S] [list $x(IOUT) $outer_edge]
foreach bit {0 1 2 3 4} track {0 1 2 4 5} {
    set x(T${bit}D) [iref::pin $trim $bit D]
    iref::hook T${bit}D $y(trim,12) [list $trim $bit D]
    set trim_y(TRIM$bit) $y(trim,$track)
    iref::hook TRIM$bit $y(trim,$track) [list $trim $bit G] $outer_edge
}

# dac rows: gates on VNB or their group's net, reference and group drains on
# VNB, the fixed units on IOUT, each bit's units on its switch
set stops(VNB) [list $y(coarse,6) $y(trim,7)]
set stops(IOUT) [list $y(trim,11)]
foreach net {VGA VGB VGC} track {8 9 10} {
    set stops($net) [list $y(trim,$track)]
}
foreach bit {0 1 2 3 4} {
    set stops(T${bit}D) [list $y(trim,12)]
}
for {set row 0} {$row < $dac_rows} {incr row} {
    set array $dac($row)
    iref::hook VNB $y(dac$row,VNB) [list $array RKabcde G $array RABC D] $x(VNB)
    lappend stops(VNB) $y(dac$row,VNB)
    foreach net {IOUT VGA VGB VGC} letter {K A B C} name {D G G G} {
        if {[llength [anotile::cells $array $letter]]} {
            iref::hook $net $y(dac$row,$net) [list $array $letter $name] $x($net)
            lappend stops($net) $y(dac$row,$net)
        }
    }
    foreach bit {0 1 2 3 4} letter {a b c d e} {
        if {[llength [anotile::cells $array $letter]]} {
            iref::hook T${bit}D $y(dac$row,T${bit}D) [list $array $letter D] $x(T${bit}D)
            lappend stops(T${bit}D) $y(dac$row,T${bit}D)
        }
    }
}
foreach net {VNB IOUT T0D T1D T2D T3D T4D VGA VGB VGC} {
    iref::column $net $x($net) {*}$stops($net)
}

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
        RTRIM0 $y(trim,6) $outer_right signal RTRIM1 $y(trim,3) $outer_right signal \
        TRIM0 $trim_y(TRIM0) $outer_right signal TRIM1 $trim_y(TRIM1) $outer_right signal \
        TRIM2 $trim_y(TRIM2) $outer_right signal TRIM3 $trim_y(TRIM3) $outer_right signal \
        TRIM4 $trim_y(TRIM4) $outer_right signal IOUT $y(trim,11) $outer_right signal \
        VBC $y(sink,0) $block_left signal] {
    set inner [expr {$edge == $block_left ? $edge + 1.0 : $edge - 1.0}]
    anotile::port $net m2 [expr {min($edge, $inner)}] [expr {$at - $half}] \
        [expr {max($edge, $inner)}] [expr {$at + $half}] [incr index] $use
}

# inner nets named for the benches
foreach net {VN2 VP2 ST NA FS F IU VNB PG VREF OD VC} {
    iref::name $net
}

# the strip round the string stays inside the block
select top cell
lassign [box values] x1 y1 x2 y2
property FIXED_BBOX [list [expr {min($x1, [anotile::internal [expr {$res_left - $keepout}]])}] \
    [expr {min($y1, [anotile::internal [expr {$res_bottom - $keepout}]])}] $x2 $y2]
save tvc_iref
