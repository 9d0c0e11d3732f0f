# m3 tracks over the row cross every terminal strip of the leaves
set track_width 0.3
set track_pitch 0.7
set track_base 0.35
set tracks 10
set spacing 0.3
set overhang 0.25
set rail 0.41

# one row, left to right: the power-up latch and the clears, the set flop, the
# decode with its drivers, the stop flop's delays and the stop flop. PB and PD
# stay short, since the overlap at STOP is set by their stages, and the stop
# flop's Q has no load outside the flop
set cells {
    xarm logic_arm {RST RST DA DA DAB DAB}
    xrns logic_nor2 {A RST B DA Y RNS}
    xr1 logic_inv {A RST Y R1}
    xr2 logic_inv {A R1 Y R2}
    xr3 logic_inv {A R2 Y RNP}
    xfs logic_dff {D DS CLK START RN RNS SN AVDD Q S QB SB}
    xrs logic_inv {A SB Y RS}
    xor1 logic_inv {A RS Y RESET}
    xor2 logic_inv {A RS Y RESET}
    xor3 logic_inv {A RS Y RESET}
    xgh logic_nand2 {A S B PH Y HOLDB}
    xoh logic_inv {A HOLDB Y HOLD}
    xgr logic_nand2 {A S B PD Y GR}
    xog1 logic_inv {A GR Y GRAMP}
    xog2 logic_inv {A GR Y GRAMP}
    xog3 logic_inv {A GR Y GRAMP}
    xgd logic_nand2 {A S B PB Y GD}
    xod1 logic_inv {A GD Y GDUMP}
    xod2 logic_inv {A GD Y GDUMP}
    xod3 logic_inv {A GD Y GDUMP}
    xds logic_nand2 {A PD B SB Y DS}
    xph2 logic_inv {A PH1 Y PH}
    xph1 logic_inv {A PD Y PH1}
    xpd logic_nand2 {A PB B PB Y PD}
    xfp logic_dff {D AVDD CLK STOP RN RNP SN DAB QB PB}
}
set letters {logic_arm a logic_nor2 n logic_inv i logic_nand2 d logic_dff f}

# the drivers' inputs share one track and their outputs another, with a free
# track between them
set fixed {RS 7 GD 7 GR 7 RESET 9 GDUMP 9 GRAMP 9}

file delete -force tvc_logic.mag
load tvc_logic -silent

set pattern ""
set map {}
foreach {name leaf connections} $cells {
    append pattern [dict get $letters $leaf]
    dict set map [dict get $letters $leaf] $leaf
}
set row [anotile::place $pattern $map -name cell]
lassign [dict get $row box] left bottom right top

# pins of each net; terminals on a supply go straight down to its rail
set column 0
set pins {}
foreach {name leaf connections} $cells {
    dict for {terminal net} $connections {
        if {$net eq "AVDD"} {
            lassign [anotile::terminal $row 0 $column $terminal] layer x1 y1 x2 y2
            anotile::via m1 m2 [expr {($x1 + $x2) / 2.0}] [expr {$top - $rail / 2}]
        } else {
            dict lappend pins $net [list $column $terminal]
        }
    }
    incr column
}

# a track for every net, the fixed ones first and then lowest free in order of
# the left ends; a port alone on its net gets a short stub of its own
set spans {}
dict for {net list} $pins {
    set xs {}
    foreach pin $list {
        lassign [anotile::terminal $row 0 {*}$pin] layer x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2.0}]
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - $overhang}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + $overhang}]
    if {[llength $list] == 1} {
        set low [expr {$low - 0.75}]
        set high [expr {$high + 0.75}]
    }
    lappend spans [list $net $low $high]
}
set taken {}
set assigned {}
foreach span [concat [lmap {net index} $fixed {lsearch -inline -index 0 $spans $net}] \
        [lsort -real -index 1 $spans]] {
    lassign $span net low high
    if {[dict exists $assigned $net]} {
        continue
    }
    set found ""
    for {set index 0} {$index < $tracks} {incr index} {
        if {[dict exists $fixed $net] && $index != [dict get $fixed $net]} {
            continue
        }
        set free 1
        foreach {other other_index other_low other_high} $taken {
            if {$other_index == $index && $low < $other_high + $spacing && $high > $other_low - $spacing} {
                set free 0
            }
        }
        if {$free} {
            set found $index
            break
        }
    }
    if {$found eq ""} {
        error "tvc_logic: no track for $net ($low to $high)"
    }
    lappend taken $net $found $low $high
    dict set assigned $net [list $found $low $high]
}

# tracks and their vias down to the terminal strips
dict for {net track} $assigned {
    lassign $track index low high
    set y [expr {$bottom + $track_base + $track_pitch * $index}]
    set track_y($net) $y
    anotile::bus m3 $y $track_width $low $high
    foreach pin [dict get $pins $net] {
        anotile::connect $row 0 {*}$pin m3 $y
    }
}

# ports: the supplies on the rails at the left end, the signals on their tracks
set half [expr {$track_width / 2}]
set index 0
anotile::port AVDD metal1 $left [expr {$top - $rail}] [expr {$left + 1.0}] $top [incr index] power
anotile::port AVSS metal1 $left $bottom [expr {$left + 1.0}] [expr {$bottom + $rail}] [incr index] ground
foreach net {START STOP RST RESET GDUMP GRAMP HOLD HOLDB} {
    lassign [dict get $assigned $net] track low high
    anotile::port $net metal3 $low [expr {$track_y($net) - $half}] $high [expr {$track_y($net) + $half}] \
        [incr index]
}

select top cell
property FIXED_BBOX [box values]
save tvc_logic
