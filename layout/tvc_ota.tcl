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

# sink row: the NB diode N and the sinks A on X1 and B on X2 in common-centroid
# order, all gates reached on their pads
set sinks [anotile::centroid {N 1 A 5 B 5}]
set sink [anotile::place D${sinks}D {D fold_sink_dummy N fold_sink_diode A fold_sink B fold_sink} \
    -at [list $ring_margin $ring_margin] -name sink]
lassign [dict get $sink box] sink_left sink_bottom sink_right sink_top

# cascode row right of it on a shared ring side: the NC diode Q, the cascodes L on
# X2 around K on X1, and the second stage M next to the resistor. Every 16/0.5
# device is two 8/0.5 fingers, which LVS merges back; those of K share their drain
set nfet [anotile::place QdLKLdMM {
    d fold_cascode_dummy K fold_cascode_pair L fold_cascode M stage_nfet Q fold_diode
} -at [list [expr {$sink_right + 2 * $ring_margin - $width}] $ring_margin] -name nfet]
lassign [dict get $nfet box] nfet_left nfet_bottom nfet_right nfet_top

# input pair over the sinks, the load mirror over the cascodes, A on xl1 and B on
# xl2 in two 1/4 fingers each, all gates reached on their pads
set pair_bottom [expr {$sink_top + $ring_margin + $well_gap}]
set pair [anotile::place P {P ipair} -at [list 0 $pair_bottom] -name pair]
lassign [dict get $pair box] pair_left pair_bottom pair_right pair_top
set load [anotile::place DABBAD {D load_pfet_dummy A load_diode B load_pfet} \
    -at [list [expr {$pair_right + $well_space + $well_margin}] \
        [expr {$nfet_top + $ring_margin + $well_gap + $well_margin}]] -name load]
lassign [dict get $load box] load_left load_bottom load_right load_top

# zero resistor right of the load's well, its lower head across the Y track of the
# cascode row
set res_left [expr {max($nfet_right + $ring_margin, $load_right + $well_margin) + $ring_space + $res_margin}]
set res [anotile::place R {R zero_res} -at [list $res_left $res_margin] -name res]
set ring(res) [ota::ring ptap $res $res_margin]

# miller capacitor right of the resistor, bottom plates on OUT, with a dummy in the
# sixth place whose top plate is on OUT too. At 0.6 um off the resistor's ring the
# via stack on its upper head keeps 1.34 um off the MIM plates (capm.11)
set cap [anotile::place {
    CC
    CC
    CX
} {C cap_unit X cap_dummy} -at [list [expr {[lindex $ring(res) 2] + 0.6}] 0] -name cap]
lassign [dict get $cap box] cap_left cap_bottom cap_right cap_top

# pfet bias units on IBIAS over all the rest: the diode I, the tail T, the NB feed N,
# the NC feed C and the second stage O, in common-centroid order. Its ring clears the
# pair's and the load's wells by well_space and the capacitor by ring_space
set units [anotile::centroid {I 2 T 6 N 1 C 1 O 15}]
set surround $anotile::well_surround
set bias_ring [expr {max($pair_top + $well_space + $surround, \
    $load_top + $well_margin + $well_space + $surround, $cap_top + $ring_space)}]
set bias [anotile::place D${units}D {
    D mirror_pfet_dummy I mirror_pfet T mirror_pfet N mirror_pfet C mirror_pfet O mirror_pfet
} -at [list $well_margin [expr {$bias_ring + $ring_margin}]] -name bias]
lassign [dict get $bias box] bias_left bias_bottom bias_right bias_top

# track of each net in its row, a free track between the signal nets to keep their
# coupling down. X1 and X2 run at one height through both nfet rows, and NB runs
# over the gate pads of the sinks behind an AVSS track. In the bias row OUT and TAIL
# run under the diffusion behind AVDD, and the columns take the drains of N, C and
# the diodes at track 3. IBIAS and A run over their gate pads
set tracks {
    sink {X1 0 AVSS 1 X2 4 shield 5}
    nfet {X1 0 Y 2 X2 4 OUT 6 NC 8 A 11}
    load {Y 0}
    bias {OUT 0 TAIL 1 AVDD 2 drain 3}
}
foreach {name kind} {sink ptap nfet ptap load ntap bias ntap} {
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

# nets over the gate pads
foreach {name net letter} {sink NB A bias IBIAS I load A A} {
    lassign [anotile::terminal [set $name] {*}[lindex [anotile::cells [set $name] $letter] 0] G] \
        layer x1 y1 x2 y2
    set y($name,$net) [expr {($y1 + $y2) / 2.0}]
}

# OUT rises right of the capacitor, 1.34 um off its MIM plates (capm.11)
set x(OUT) [expr {$cap_right + 1.3}]
set block_right [expr {max($x(OUT) + 0.5, [lindex $ring(bias) 2] + $surround)}]

# supplies and dummies down to their rings
ota::tie $sink NAB S $ring(sink)
ota::tie $sink D TIE $ring(sink)
ota::tie $nfet MQ S $ring(nfet)
ota::tie $nfet d TIE $ring(nfet)
ota::tie $load AB S $ring(load)
ota::tie $load D TIE $ring(load)
ota::tie $bias ITNCO S $ring(bias)
ota::tie $bias D TIE $ring(bias)

# columns, over strips of their own net or of a supply where they cross a row
set x(TAIL) [expr {$pair_left + 2.0}]
set x(X1) [ota::strip $sink A D]
set x(X2) [ota::strip $sink B D]
set x(NB) [lindex [dict get [anotile::cell $load 0 1] box] 0]
set x(NC) [ota::strip $bias C D]
set x(A) [ota::strip $nfet K D]
set x(Y) [ota::strip $load B D]

# nfet rows
ota::hook NB $y(sink,NB) [list $sink NAB G] $x(NB)
ota::hook X1 $y(sink,X1) [list $sink A D $nfet K S] $x(X1)
ota::hook X2 $y(sink,X2) [list $sink B D $nfet L S] $x(X2)
ota::hook NC $y(nfet,NC) [list $nfet KLQ G $nfet Q D] $x(NC)
ota::hook A $y(nfet,A) [list $nfet K D] $x(A)
set res_x [lindex [anotile::connect $res 0 0 B m2 $y(nfet,Y)] 0]
ota::hook Y $y(nfet,Y) [list $nfet L D $nfet M G] [list $x(Y) $res_x]
ota::hook OUT $y(nfet,OUT) [list $nfet M D] $x(OUT)

# load mirror
ota::hook A $y(load,A) [list $load AB G $load A D] $x(A)
ota::hook Y $y(load,Y) [list $load B D] $x(Y)

# bias row, IBIAS out to the left edge and OUT to the right; each diode's drain
# rises to the gate pads
ota::hook IBIAS $y(bias,IBIAS) [list $bias ITNCO G] 0.2
foreach index [anotile::cells $bias I] {
    set diode [lindex [anotile::connect $bias {*}$index D m2 $y(bias,drain)] 0]
    ota::run IBIAS $y(bias,drain) $diode
    ota::column IBIAS $diode $y(bias,drain) $y(bias,IBIAS)
}
ota::hook TAIL $y(bias,TAIL) [list $bias T D] $x(TAIL)
ota::hook NB $y(bias,drain) [list $bias N D] $x(NB)
ota::hook NC $y(bias,drain) [list $bias C D]
ota::hook OUT $y(bias,OUT) [list $bias O D] [list $x(OUT) [expr {$block_right - 0.2}]]

ota::column TAIL $x(TAIL) $y(pair,S) $y(bias,TAIL)
ota::column X1 $x(X1) $y(sink,X1) $y(pair,DA)
ota::column X2 $x(X2) $y(sink,X2) $y(pair,DB)
ota::column NB $x(NB) $y(sink,NB) $y(bias,drain)
ota::column A $x(A) $y(nfet,A) $y(load,A)
ota::column NC $x(NC) $y(nfet,NC) $y(bias,drain)
ota::column Y $x(Y) $y(nfet,Y) $y(load,Y)
ota::column OUT $x(OUT) $y(nfet,OUT) $y(bias,OUT)

# inner nets named for the benches
foreach net {TAIL X1 X2 NB NC A Y} {
    ota::name $net
}

# OUT onto the bottom plates
set out_y [expr {($cap_bottom + $cap_top) / 2.0}]
anotile::wire m3 [expr {$cap_right - 0.5}] [expr {$out_y - 0.25}] [expr {$x(OUT) + 0.25}] [expr {$out_y + 0.25}]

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

# supplies out to the left edge, AVSS on a spare track and AVDD across the bias row
set sides [list [expr {[lindex $ring(bias) 0] + $width / 2}] [expr {[lindex $ring(bias) 2] - $width / 2}]]
foreach side $sides {
    anotile::via m1 m2 $side $y(bias,AVDD)
}
ota::run AVDD $y(bias,AVDD) 0.2 {*}$sides
anotile::via m1 m2 [expr {[lindex $ring(sink) 0] + $width / 2}] $y(sink,AVSS)
ota::run AVSS $y(sink,AVSS) 0.2 [expr {[lindex $ring(sink) 0] + $width / 2}]
set sides [list [expr {[lindex $ring(sink) 0] + $width / 2}] [expr {[lindex $ring(sink) 2] - $width / 2}]]
foreach side $sides {
    anotile::via m1 m2 $side $y(sink,shield)
}
ota::run AVSS $y(sink,shield) {*}$sides

set half [expr {$track_width / 2}]
set index 0
foreach {net at edge use} [list AVDD $y(bias,AVDD) 0 power AVSS $y(sink,AVSS) 0 ground \
        INP $y(pair,GB) 0 signal INN $y(pair,GA) 0 signal \
        OUT $y(bias,OUT) $block_right signal IBIAS $y(bias,IBIAS) 0 signal] {
    set inner [expr {$edge == 0 ? 1.0 : $edge - 1.0}]
    anotile::port $net m2 [expr {min($edge, $inner)}] [expr {$at - $half}] \
        [expr {max($edge, $inner)}] [expr {$at + $half}] [incr index] $use
}

select top cell
property FIXED_BBOX [box values]
save tvc_ota
