set ring_space 0.3
set width $anotile::ring_width
set ring_margin [expr {$ring_space + $width}]
set well_margin [expr {$ring_margin + $anotile::well_surround}]
set well_gap 0.5
set well_space 1.5
set res_margin [expr {0.5 + $width}]
set track_width 0.4

# m2 tracks of a row sit 0.75 um above its bottom at a 0.7 um pitch, m3 columns join
# them across rows; both are checked for collisions before anything is saved
namespace eval ota {
    variable segments {}
    variable columns {}
}

proc ota::track {bottom index} {
    return [expr {$bottom + 0.75 + 0.7 * $index}]
}

proc ota::claim {net y x1 x2} {
    variable segments
    foreach {other at low high} $segments {
        if {$other ne $net && abs($at - $y) < 0.5 && $x1 < $high + 0.2 && $x2 > $low - 0.2} {
            error "tvc_ota: $net on m2 at y $y ($x1 to $x2) runs into $other ($low to $high)"
        }
    }
    lappend segments $net $y $x1 $x2
}

# vias from the terminals onto one track, joined from the first to the last or out
# to any x in reach; pins are array, letters and terminal in threes
proc ota::hook {net y pins {reach {}}} {
    set xs $reach
    foreach {array letters name} $pins {
        foreach index [anotile::cells $array $letters] {
            lappend xs [lindex [anotile::connect $array {*}$index $name m2 $y] 0]
        }
    }
    run $net $y {*}$xs
    return $xs
}

proc ota::run {net y args} {
    set low [expr {[tcl::mathfunc::min {*}$args] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
    claim $net $y $low $high
    anotile::bus m2 $y 0.4 $low $high
}

proc ota::column {net x args} {
    variable columns
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    foreach {other at bottom top} $columns {
        if {$other ne $net && abs($at - $x) < 1.0 && $low < $top + 1.0 && $high > $bottom - 1.0} {
            error "tvc_ota: $net column at x $x runs into $other at x $at"
        }
    }
    lappend columns $net $x $low $high
    foreach y $args {
        anotile::via m2 m3 $x $y
    }
    anotile::wire m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

# a net's label along its first column
proc ota::name {net} {
    variable columns
    foreach {other x low high} $columns {
        if {$other eq $net} {
            anotile::label $net m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
            return
        }
    }
    error "tvc_ota: $net has no column to carry its label"
}

# strips straight down to the bottom side of the ring
proc ota::tie {array letters name ring} {
    set floor [expr {[lindex $ring 1] + 0.2}]
    foreach index [anotile::cells $array $letters] {
        lassign [anotile::terminal $array {*}$index $name] layer x1 y1 x2 y2
        anotile::wire m1 $x1 $floor $x2 $y1
    }
}

proc ota::strip {array letter name} {
    lassign [anotile::terminal $array {*}[lindex [anotile::cells $array $letter] 0] $name] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc ota::ring {kind array margin} {
    lassign [dict get $array box] left bottom right top
    return [anotile::tap_ring $kind [expr {$left - $margin}] [expr {$bottom - $margin}] \
        [expr {$right + $margin}] [expr {$top + $margin}]]
}

file delete -force tvc_ota.mag
load tvc_ota -silent

# nfet row: the NB diode N and the sinks A on X1 and B on X2 in common-centroid
# order, then the cascodes K on X1 and L on X2, the second stage M and the NC
# diode Q. Every 16/0.5 device is two 8/0.5 fingers, which LVS merges back
set sinks [anotile::centroid {N 1 A 5 B 5}]
set nfet [anotile::place D${sinks}DdKLLKdMMQ {
    D fold_sink_dummy N fold_sink A fold_sink B fold_sink
    d fold_cascode_dummy K fold_cascode L fold_cascode M stage_nfet Q fold_diode
} -at [list $ring_margin $ring_margin] -name nfet]
lassign [dict get $nfet box] nfet_left nfet_bottom nfet_right nfet_top

# input pair over the sinks, the load mirror beside it, A on xl1 and B on xl2 in
# two 1/4 fingers each
set pair_bottom [expr {$nfet_top + $ring_margin + $well_gap}]
set pair [anotile::place P {P ipair} -at [list 0 $pair_bottom] -name pair]
lassign [dict get $pair box] pair_left pair_bottom pair_right pair_top
set load [anotile::place DABBAD {D load_pfet_dummy A load_pfet B load_pfet} \
    -at [list [expr {$pair_right + $well_space + $well_margin}] \
        [expr {$nfet_top + $ring_margin + $well_gap + $well_margin}]] -name load]

# pfet bias units on IBIAS above both: the diode I, the tail T, the NB feed N, the
# NC feed C and the second stage O, in common-centroid order
set units [anotile::centroid {I 2 T 6 N 1 C 1 O 16}]
set bias [anotile::place D${units}D {
    D mirror_pfet_dummy I mirror_pfet T mirror_pfet N mirror_pfet C mirror_pfet O mirror_pfet
} -at [list $well_margin [expr {$pair_top + $well_space + $well_margin}]] -name bias]
lassign [dict get $bias box] bias_left bias_bottom bias_right bias_top

# track of each net in its row, a free track between the signal nets to keep their
# coupling down
set tracks {
    nfet {NB 0 X1 2 X2 4 NC 6 AVSS 7 A 8 Y 10 OUT 12}
    load {A 0 Y 2}
    bias {IBIAS 0 TAIL 2 AVDD 3 NB 4 NC 6 OUT 8}
}
foreach {name kind} {nfet ptap load ntap bias ntap} {
    set array [set $name]
    set ring($name) [ota::ring $kind $array $ring_margin]
    set bottom [lindex [dict get $array box] 1]
    dict for {net index} [dict get $tracks $name] {
        set y($name,$net) [ota::track $bottom $index]
    }
}
foreach net {S GA GB DA DB} {
    lassign [anotile::terminal $pair 0 0 $net] layer x1 y1 x2 y2
    set y(pair,$net) [expr {($y1 + $y2) / 2.0}]
}

# zero resistor right of the nfet row, its lower head on the Y track
set res_leaf [anotile::leaf zero_res]
lassign [dict get $res_leaf terminals B] layer x1 y1 x2 y2
set res_bottom [expr {$y(nfet,Y) - ($y1 + $y2) / 2.0 + [lindex [dict get $res_leaf box] 1]}]
set res_bottom [expr {round($res_bottom * 100) / 100.0}]
set res [anotile::place R {R zero_res} \
    -at [list [expr {[lindex $ring(nfet) 2] + $ring_space + $res_margin}] $res_bottom] -name res]
set ring(res) [ota::ring ptap $res $res_margin]

# miller capacitor right of the resistor, bottom plates on OUT, with a dummy in the
# sixth place whose top plate is on OUT too. The OUT column keeps 1.34 um off the
# MIM plates (capm.11), and the resistor's upper head lies 1 um above the middle
# of the top row
lassign [anotile::terminal $res 0 0 A] layer x1 y1 x2 y2
set x(OUT) [expr {[lindex $ring(res) 2] + 1.0}]
set cap [anotile::place {
    CC
    CC
    CX
} {C cap_unit X cap_dummy} -at [list [expr {$x(OUT) + 1.3}] [expr {($y1 + $y2) / 2.0 - 21.0}]] -name cap]
lassign [dict get $cap box] cap_left cap_bottom cap_right cap_top
if {$cap_top > [lindex $ring(bias) 1] - $ring_space} {
    error "tvc_ota: the capacitor reaches the bias row"
}
set block_right [expr {max($cap_right, [lindex $ring(bias) 2] + $anotile::well_surround)}]

# supplies and dummies down to their rings
ota::tie $nfet NABMQ S $ring(nfet)
ota::tie $nfet Dd TIE $ring(nfet)
ota::tie $load AB S $ring(load)
ota::tie $load D TIE $ring(load)
ota::tie $bias ITNCO S $ring(bias)
ota::tie $bias D TIE $ring(bias)

# columns
set x(TAIL) [expr {$pair_left + 2.0}]
set x(X1) [ota::strip $nfet A D]
set x(X2) [ota::strip $nfet B D]
set x(NB) [expr {($pair_right + [lindex [dict get $load box] 0] - $well_margin) / 2.0}]
set x(A) [ota::strip $load A D]
set x(Y) [ota::strip $load B D]
set x(NC) [ota::strip $bias C D]

# nfet row
ota::hook NB $y(nfet,NB) [list $nfet NAB G $nfet N D] $x(NB)
ota::hook X1 $y(nfet,X1) [list $nfet A D $nfet K S] $x(X1)
ota::hook X2 $y(nfet,X2) [list $nfet B D $nfet L S] $x(X2)
ota::hook NC $y(nfet,NC) [list $nfet KLQ G $nfet Q D] $x(NC)
ota::hook A $y(nfet,A) [list $nfet K D] $x(A)
set res_x [lindex [anotile::connect $res 0 0 B m2 $y(nfet,Y)] 0]
ota::hook Y $y(nfet,Y) [list $nfet L D $nfet M G] [list $x(Y) $res_x]
ota::hook OUT $y(nfet,OUT) [list $nfet M D] $x(OUT)

# load mirror
ota::hook A $y(load,A) [list $load AB G $load A D] $x(A)
ota::hook Y $y(load,Y) [list $load B D] $x(Y)

# bias row, IBIAS out to the left edge and OUT to the right
ota::hook IBIAS $y(bias,IBIAS) [list $bias ITNCO G $bias I D] 0.2
ota::hook TAIL $y(bias,TAIL) [list $bias T D] $x(TAIL)
ota::hook NB $y(bias,NB) [list $bias N D] $x(NB)
ota::hook NC $y(bias,NC) [list $bias C D] $x(NC)
ota::hook OUT $y(bias,OUT) [list $bias O D] [list $x(OUT) [expr {$block_right - 0.2}]]

ota::column TAIL $x(TAIL) $y(pair,S) $y(bias,TAIL)
ota::column X1 $x(X1) $y(nfet,X1) $y(pair,DA)
ota::column X2 $x(X2) $y(nfet,X2) $y(pair,DB)
ota::column NB $x(NB) $y(nfet,NB) $y(bias,NB)
ota::column A $x(A) $y(nfet,A) $y(load,A)
ota::column NC $x(NC) $y(nfet,NC) $y(bias,NC)
ota::column Y $x(Y) $y(nfet,Y) $y(load,Y)
ota::column OUT $x(OUT) $y(nfet,OUT) $y(bias,OUT)

# inner nets named for the benches
foreach net {TAIL X1 X2 NB NC A Y} {
    ota::name $net
}

# OUT onto the bottom plates
set out_y [expr {($cap_bottom + $cap_top) / 2.0}]
anotile::wire m3 [expr {$x(OUT) - 0.25}] [expr {$out_y - 0.25}] [expr {$cap_left + 0.5}] [expr {$out_y + 0.25}]

# top plates joined to the right and to the row below, as in cap_array
set bar 1.0
set rows [llength [dict get $cap rows]]
foreach index [anotile::cells $cap C] {
    lassign $index row column
    lassign [dict get [anotile::cell $cap $row $column] box] x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$column == 0 && [dict get [anotile::cell $cap $row 1] letter] eq "C"} {
        anotile::wire m4 [expr {$x2 - $bar}] [expr {$ym - $bar / 2}] [expr {$x2 + $bar}] [expr {$ym + $bar / 2}]
    }
    if {$row < $rows - 1 && [dict get [anotile::cell $cap [expr {$row + 1}] $column] letter] eq "C"} {
        anotile::wire m4 [expr {$xm - $bar / 2}] [expr {$y1 - $bar}] [expr {$xm + $bar / 2}] [expr {$y1 + $bar}]
    }
}

# CZ: the resistor's upper head over metal4 to the top row of plates
lassign [anotile::connect $res 0 0 A m4] cz_x cz_y
lassign [dict get [anotile::cell $cap 0 0] box] x1 y1 x2 y2
if {$cz_y < $y1 + 1.0 || $cz_y > $y2 - 1.0} {
    error "tvc_ota: CZ at y $cz_y misses the top row of plates"
}
anotile::label CZ m4 [expr {$cz_x - 0.5}] [expr {$cz_y - 0.5}] [expr {$x1 + 1.5}] [expr {$cz_y + 0.5}]

# AVDD: the load ring up to the bias ring
set avdd_x [expr {[lindex $ring(load) 2] - $width / 2}]
anotile::wire m1 [expr {$avdd_x - $width / 2}] [lindex $ring(load) 3] [expr {$avdd_x + $width / 2}] [lindex $ring(bias) 1]

# AVSS: the nfet ring across to the resistor's
set avss_y [expr {[lindex $ring(nfet) 3] - $width / 2}]
anotile::wire m1 [lindex $ring(nfet) 2] [expr {$avss_y - $width / 2}] [lindex $ring(res) 0] [expr {$avss_y + $width / 2}]

# supplies out to the left edge on a spare track of their rows
anotile::via m1 m2 [expr {[lindex $ring(bias) 0] + $width / 2}] $y(bias,AVDD)
ota::run AVDD $y(bias,AVDD) 0.2 [expr {[lindex $ring(bias) 0] + $width / 2}]
anotile::via m1 m2 [expr {[lindex $ring(nfet) 0] + $width / 2}] $y(nfet,AVSS)
ota::run AVSS $y(nfet,AVSS) 0.2 [expr {[lindex $ring(nfet) 0] + $width / 2}]

set half [expr {$track_width / 2}]
set index 0
foreach {net at edge use} [list AVDD $y(bias,AVDD) 0 power AVSS $y(nfet,AVSS) 0 ground \
        INP $y(pair,GB) 0 signal INN $y(pair,GA) 0 signal \
        OUT $y(bias,OUT) $block_right signal IBIAS $y(bias,IBIAS) 0 signal] {
    set inner [expr {$edge == 0 ? 1.0 : $edge - 1.0}]
    anotile::port $net m2 [expr {min($edge, $inner)}] [expr {$at - $half}] \
        [expr {max($edge, $inner)}] [expr {$at + $half}] [incr index] $use
}

select top cell
property FIXED_BBOX [box values]
save tvc_ota
