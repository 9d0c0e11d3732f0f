# coordinates in internal units of 5 nm
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc terminal {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

proc begin {name} {
    load $name -silent
    select top cell
    erase
    select clear
    box values 0 0 0 0
}

proc finish {name x1 y1 x2 y2} {
    property FIXED_BBOX "$x1 $y1 $x2 $y2"
    select top cell
    save $name
}

proc device {kind parameters} {
    set merged [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters \
        {guard 0 topc 1 botc 0}]
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw $merged
}

# one pfet_01v8_lvt finger in a cell 11.2 um high; whatever its width, the
# diffusion ends 0.77 um below the top edge, and the source and drain strips run
# down to 0.43 um above the bottom edge, so every unit has the same terminals
proc unit {name width length half dummy} {
    begin $name
    device pfet_01v8_lvt [list w $width l $length nf 1]
    set top [expr {round($width * 100) - 36}]
    set shift [expr {$top + 154}]
    set bottom [expr {$shift - 2240}]
    set inner [expr {round($length * 100) + 6}]
    set outer [expr {$inner + 46}]
    set pad [expr {$inner - 10}]
    rect nwell -$half $bottom $half $shift
    rect metal1 -$outer [expr {$bottom + 86}] -$inner $top
    rect metal1 $inner [expr {$bottom + 86}] $outer $top
    if {$dummy} {
        rect metal1 -$outer [expr {$top - 64}] $outer [expr {$top + 87}]
        terminal TIE metal1 -$outer [expr {$bottom + 86}] -$inner $top
    } else {
        terminal S metal1 -$outer [expr {$bottom + 86}] -$inner $top
        terminal D metal1 $inner [expr {$bottom + 86}] $outer $top
        terminal G metal1 -$pad [expr {$top + 41}] $pad [expr {$top + 87}]
    }
    finish $name -$half $bottom $half $shift
}

unit source_unit 10 8 900 0
unit source_dummy 10 8 900 1
unit bias_unit 1 4 500 0
unit cascode_unit 10 2 300 0
unit cascode_dummy 10 2 300 1

# two fingers of pfet_01v8_lvt W=5 L=0.35 around one drain, 2.0 x 11.2 um
begin steer_switch
device pfet_01v8_lvt {w 5 l 0.35 nf 2}
rect nwell -200 -1622 200 618

# sources joined under the drain, gates joined over it
rect metal1 -151 -680 -105 -536
rect metal1 105 -680 151 -536
rect metal1 -151 -680 151 -630
rect metal1 -95 505 95 551
terminal S metal1 -151 -680 151 -630
terminal D metal1 -23 -536 23 464
terminal G metal1 -95 505 95 551
finish steer_switch -200 -1622 200 618

# nfet_01v8_lvt W=2 L=0.35, 1.2 x 3.2 um
begin reset_switch
device nfet_01v8_lvt {w 2 l 0.35 nf 1}
rect metal1 -70 201 70 247
terminal S metal1 -87 -231 -41 169
terminal D metal1 41 -231 87 169
terminal G metal1 -70 201 70 247
finish reset_switch -120 -317 120 323

# hold clamp, W=1 L=0.35, 2.2 um high; the pfet cell is 1.4 um wide to hold its n-well
begin clamp_nfet
device nfet_01v8_lvt {w 1 l 0.35 nf 1}
rect metal1 -70 101 70 147
terminal S metal1 -87 -131 -41 69
terminal D metal1 41 -131 87 69
terminal G metal1 -70 101 70 147
finish clamp_nfet -120 -217 120 223

begin clamp_pfet
device pfet_01v8_lvt {w 1 l 0.35 nf 1}
rect nwell -140 -222 140 218
rect metal1 -70 105 70 151
terminal S metal1 -87 -136 -41 64
terminal D metal1 41 -136 87 64
terminal G metal1 -70 105 70 151
finish clamp_pfet -140 -222 140 218

# cap_mim_m3_1 6.92 x 6.92 um, 8.0 um pitch, bottom plate on metal3 over the whole cell
foreach name {cap_unit cap_dummy} {
    begin $name
    rect metal3 0 0 1600 1600
    rect mimcap 108 108 1492 1492
    rect mimcc 148 148 1452 1452
    rect metal4 147 147 1453 1453

    # dummy: top plate down to the bottom plate below the cap
    if {$name eq "cap_dummy"} {
        rect metal4 767 11 833 160
        rect via3 768 12 832 76
    }
    terminal TOP metal4 147 147 1453 1453
    terminal BOTTOM metal3 0 0 1600 1600
    finish $name 0 0 1600 1600
}

# res_xhigh_po W=0.69 L=2 standing upright, 1.2 x 6.76 um; the body is drawn
# 1.84 um long, which Magic extracts as l = 2 after adding the heads' 0.16 um
foreach name {res_unit res_dummy} {
    begin $name
    device res_xhigh_po_0p69 {w 0.69 l 2}
    if {$name eq "res_dummy"} {
        rect metal1 -59 -189 59 189
        terminal TIE metal1 -59 -610 59 610
    } else {
        terminal A metal1 -59 189 59 610
        terminal B metal1 -59 -610 59 -189
    }
    finish $name -120 -676 120 676
}

# reference leaves: one finger whose source, drain and gate strips all run down to
# 0.43 um above the cell bottom, so every m2 track of a row reaches every terminal;
# the diffusion ends 0.77 um below the top edge whatever the width. A gate reached
# on its "pad" has no strip, so it keeps off the drain and only a track over the
# pads reaches it; a "diode" also takes its drain up to that pad. A cut keeps the
# drain's contacts within that many um of the cell bottom, which takes the drain
# further off the gate
proc strap_fet {name kind width length half height dummy {reach strip} {cut 0}} {
    begin $name
    set pfet [string match pfet* $kind]
    set diffusion [expr {$pfet ? "pdiff" : "ndiff"}]

    # the kit's generator rounds each half of the width to the 5 nm grid, so a width
    # of an odd number of steps is drawn one step narrower and then grown at the bottom
    set steps [expr {round($width * 200)}]
    set odd [expr {$steps % 2}]
    set drawn [expr {($steps - $odd) / 200.0}]
    device $kind [list w $drawn l $length nf 1]
    set top [expr {round($drawn * 100) - ($pfet ? 36 : 31)}]
    set channel [expr {round($length * 100)}]
    if {$odd} {
        set gate [dict get {nfet_01v8_lvt nmoslvt pfet_01v8_lvt pmoslvt} $kind]
        set edge [expr {$top - 2 * round($drawn * 100)}]
        rect $diffusion [expr {-$channel - 58}] [expr {$edge - 1}] [expr {$channel + 58}] $edge
        rect $gate -$channel [expr {$edge - 1}] $channel $edge
        rect poly -$channel [expr {$edge - 27}] $channel [expr {$edge - 26}]
    }
    set pad_low [expr {$top + ($pfet ? 41 : 32)}]
    set pad_high [expr {$pad_low + 46}]
    set shift [expr {$top + 154}]
    set bottom [expr {$shift - round($height * 200)}]
    set floor [expr {$bottom + 86}]
    set inner [expr {$channel + 6}]
    set outer [expr {$inner + 46}]
    set pad [expr {max(70, $channel - 4)}]
    if {$pfet} {
        rect nwell -$half $bottom $half $shift
    }

    # drain contacts above the cut back to bare diffusion
    set drain $top
    if {$cut > 0} {
        set drain [expr {$bottom + round($cut * 200)}]
        box values $inner $drain [expr {$outer + 10}] [expr {$top + 20}]
        erase ${diffusion}c
        erase viali
        erase locali
        erase metal1
        rect $diffusion $channel $drain [expr {$channel + 58}] $top
        rect locali [expr {$inner + 6}] $drain [expr {$outer - 6}] [expr {$drain + 16}]
        incr drain 12
    }
    if {$dummy} {
        set drain $top
    } elseif {$reach eq "diode"} {
        set drain $pad_high
        rect metal1 $pad $pad_low $inner $pad_high
    }
    rect metal1 -$outer $floor -$inner $top
    rect metal1 $inner $floor $outer $drain

    # a gate under 0.6 um leaves no room between the strips, so its strip runs down
    # the left side, where a via on it stays 0.14 um clear of the source strip; at
    # 0.6 um it narrows to keep the vias on the strips 0.14 um clear
    if {$length >= 0.6} {
        set strap [expr {$length >= 1 ? 30 : 20}]
        set gate [list -$strap $floor $strap $pad_high]
        rect metal1 -$pad $pad_low $pad $pad_high
    } elseif {$reach eq "strip"} {
        set centre [expr {max(160, $outer + 62)}]
        set gate [list [expr {-$centre - 23}] $floor [expr {-$centre + 23}] $pad_high]
        rect metal1 [expr {-$centre - 23}] $pad_low $pad $pad_high
    } else {
        error "$name: a gate under 0.6 um needs its strip"
    }
    if {$reach eq "strip"} {
        rect metal1 {*}$gate
    } else {
        set gate [list -$pad $pad_low $pad $pad_high]
    }
    if {$dummy} {
        rect metal1 -$outer [expr {$top - 64}] $outer $pad_high
        terminal TIE metal1 -$outer $floor -$inner $top
    } else {
        terminal S metal1 -$outer $floor -$inner $top
        terminal D metal1 $inner $floor $outer $drain
        terminal G metal1 {*}$gate
    }
    finish $name -$half $bottom $half $shift
}

# nfet rows 5.6 um high
strap_fet ptat_nfet nfet_01v8_lvt 0.42 4 500 5.6 0
strap_fet ptat_dummy nfet_01v8_lvt 0.42 4 500 5.6 1
strap_fet sense_nfet nfet_01v8_lvt 2 4 500 5.6 0
strap_fet gate_nfet nfet_01v8_lvt 0.42 4 500 5.6 0
strap_fet startup_nfet nfet_01v8_lvt 1 1 200 5.6 0
strap_fet inverter_nfet nfet_01v8_lvt 1 0.35 240 5.6 0
strap_fet setting_nfet nfet_01v8_lvt 2 0.35 240 5.6 0
strap_fet tap_switch nfet_01v8_lvt 4 0.35 240 5.6 0
strap_fet follower_native nfet_03v3_nvt 4 0.6 300 5.6 0

# bias sink row 17.6 um high, for 16 um cascode fingers
strap_fet sink_cascode nfet_01v8_lvt 16 1 200 17.6 0
strap_fet sink_lower nfet_01v8_lvt 8 4 500 17.6 0
strap_fet sink_dummy nfet_01v8_lvt 8 4 500 17.6 1

# pfet rows 6.8 um high
strap_fet ptat_pfet pfet_01v8_lvt 2 4 500 6.8 0
strap_fet ptat_pfet_dummy pfet_01v8_lvt 2 4 500 6.8 1
strap_fet share_pfet_base pfet_01v8_lvt 5.85 4 500 6.8 0
strap_fet share_pfet_bit0 pfet_01v8_lvt 0.51 4 500 6.8 0
strap_fet share_pfet_bit1 pfet_01v8_lvt 1.14 4 500 6.8 0
strap_fet gate_pfet pfet_01v8_lvt 0.42 4 500 6.8 0
strap_fet startup_cap pfet_01v8_lvt 4 4 500 6.8 0
strap_fet filter_cap pfet_01v8_lvt 5 10 1100 6.8 0
strap_fet inverter_pfet pfet_01v8_lvt 1 0.35 240 6.8 0

# buffer leaves
strap_fet pair_pfet pfet_01v8_lvt 10 0.35 240 11.2 0
strap_fet pair_pfet_dummy pfet_01v8_lvt 10 0.35 240 11.2 1

# bias units 8.8 um high, their drains, mostly OUT and TAIL, contacted only near
# the tracks under the diffusion
strap_fet mirror_pfet pfet_01v8_lvt 6 1.5 240 8.8 0 pad 2.95
strap_fet mirror_pfet_dummy pfet_01v8_lvt 6 1.5 240 8.8 1 pad 2.95

strap_fet load_pfet pfet_01v8_lvt 1 4 500 6.8 0 pad
strap_fet load_diode pfet_01v8_lvt 1 4 500 6.8 0 diode
strap_fet load_pfet_dummy pfet_01v8_lvt 1 4 500 6.8 1
strap_fet fold_sink nfet_01v8_lvt 4.4 1 200 5.6 0 pad
strap_fet fold_sink_diode nfet_01v8_lvt 4.4 1 200 5.6 0 diode
strap_fet fold_sink_dummy nfet_01v8_lvt 4.4 1 200 5.6 1
strap_fet fold_cascode nfet_01v8_lvt 8 0.5 240 11.2 0
strap_fet fold_cascode_dummy nfet_01v8_lvt 8 0.5 240 11.2 1
strap_fet stage_nfet nfet_01v8_lvt 8 0.5 240 11.2 0
strap_fet fold_diode nfet_01v8_lvt 4 4 500 11.2 0

# the two 8/0.5 fingers of the cascode on A around one drain, which halves the
# junction on A, 3.0 x 11.2 um. The sources are joined under the diffusion and the
# gate strip runs down the left side as in strap_fet
begin fold_cascode_pair
device nfet_01v8_lvt {w 8 l 0.5 nf 2}
rect metal1 -181 -1231 -135 769
rect metal1 135 -1231 181 769
rect metal1 -181 -1231 181 -1185
rect metal1 -266 -1231 -220 847
rect metal1 -266 801 125 847
terminal S metal1 -181 -1231 -135 769
terminal D metal1 -23 -831 23 769
terminal G metal1 -266 -1231 -220 847
finish fold_cascode_pair -300 -1317 300 923

# res_xhigh_po W=0.69 L=15 standing upright, 1.2 x 19.76 um, drawn 14.84 um long
begin zero_res
device res_xhigh_po_0p69 {w 0.69 l 15}
terminal A metal1 -59 1489 59 1910
terminal B metal1 -59 -1910 59 -1489
finish zero_res -120 -1976 120 1976

# series stacks of single fingers side by side, each diffusion 0.27 um off the
# last, their tops level 0.77 um below the cell top as in strap_fet. Devices are
# {width length gate}; neighbours with one gate name share a bar over their pads,
# and every inner node is a bar over the strips under the pads. The source of the
# first and the drain of the last run down to the floor, and so does one strip of
# each gate, down the left side when the first gate is short. A join ties the
# inner node after that device to its pad. A span widens the cell to that many um
proc place_device {kind width length x y} {
    device $kind [list w $width l $length nf 1]
    box values -5000 -5000 5000 5000
    select area
    move to [expr {$x + 95000}] [expr {$y - 5000}]
    select clear
}

proc stack_fet {name kind devices height dummy {join -1} {span 0}} {
    begin $name
    set pfet [string match pfet* $kind]
    set top [expr {$pfet ? -36 : -31}]
    set pad_low [expr {$top + ($pfet ? 41 : 32)}]
    set pad_high [expr {$pad_low + 46}]
    set shift [expr {$top + 154}]
    set bottom [expr {$shift - round($height * 200)}]
    set floor [expr {$bottom + 86}]

    set x 0
    set last ""
    foreach item $devices {
        lassign $item width length gate
        set channel [expr {round($length * 100)}]
        set extent [expr {$channel + 58}]
        if {$last ne ""} {
            incr x [expr {$last + 54 + $extent}]
        }
        lappend shapes [dict create x $x width [expr {round($width * 100)}] length $length \
            gate $gate channel $channel extent $extent inner [expr {$channel + 6}] \
            outer [expr {$channel + 52}] pad [expr {max(70, $channel - 4)}]]
        place_device $kind $width $length $x [expr {-round($width * 100)}]
        set last $extent
    }
    box values 50000 -50000 150000 50000
    select area
    move to -50000 -50000
    select clear

    # pads, and bars over the pads of a shared gate
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        set this [lindex $shapes $i]
        dict with this {
            rect metal1 [expr {$x - $pad}] $pad_low [expr {$x + $pad}] $pad_high
        }
        if {$i + 1 < $count} {
            set next [lindex $shapes [expr {$i + 1}]]
            if {[dict get $next gate] eq [dict get $this gate]} {
                rect metal1 [expr {[dict get $this x] - [dict get $this pad]}] $pad_low \
                    [expr {[dict get $next x] + [dict get $next pad]}] $pad_high
            }

            # inner node
            set left [expr {[dict get $this x] + [dict get $this inner]}]
            set right [expr {[dict get $next x] - [dict get $next inner]}]
            rect metal1 $left [expr {$top - 46}] $right $top
            rect metal1 $left [expr {-2 * [dict get $this width] - $top}] \
                [expr {$left + 46}] $top
            rect metal1 [expr {$right - 46}] [expr {-2 * [dict get $next width] - $top}] \
                $right $top
            if {$i == $join} {
                rect metal1 [expr {min($left, [dict get $this x] + [dict get $this pad])}] \
                    $pad_low [expr {$left + 46}] $pad_high
                rect metal1 $left $top [expr {$left + 46}] $pad_high
            }
        }
    }

    # outer strips, and a strip for each gate
    set first [lindex $shapes 0]
    set final [lindex $shapes end]
    set source [list [expr {[dict get $first x] - [dict get $first outer]}] $floor \
        [expr {[dict get $first x] - [dict get $first inner]}] $top]
    set drain [list [expr {[dict get $final x] + [dict get $final inner]}] $floor \
        [expr {[dict get $final x] + [dict get $final outer]}] $top]
    set left [expr {[dict get $first x] - [dict get $first extent]}]
    set gates {}
    foreach shape $shapes {
        dict with shape {
            if {[dict exists $gates $gate]} {
                continue
            }
            if {$length >= 0.6} {
                set strap [expr {$length >= 1 ? 30 : 20}]
                dict set gates $gate [list [expr {$x - $strap}] $floor [expr {$x + $strap}] $pad_high]
            } elseif {$shape eq $first} {
                set centre [expr {max(160, $outer + 62)}]
                dict set gates $gate [list [expr {$x - $centre - 23}] $floor [expr {$x - $centre + 23}] $pad_high]
                rect metal1 [expr {$x - $centre - 23}] $pad_low [expr {$x - $pad}] $pad_high
                set left [expr {min($left, $x - $centre - 32)}]
            } else {
                error "$name: a short gate needs the first place"
            }
        }
    }
    set left [expr {$left - 35}]
    set right [expr {[dict get $final x] + [dict get $final extent] + 30}]
    if {$span > 0} {
        set right [expr {$left + round($span * 200)}]
    }
    if {$pfet} {
        rect nwell $left $bottom $right $shift
    }
    if {$dummy} {
        rect metal1 [lindex $source 0] [expr {$top - 64}] [lindex $drain 2] $pad_high
        rect metal1 {*}$source
        terminal TIE metal1 {*}$source
    } else {
        rect metal1 {*}$source
        rect metal1 {*}$drain
        terminal S metal1 {*}$source
        terminal D metal1 {*}$drain
        dict for {gate shape} $gates {
            rect metal1 {*}$shape
            terminal $gate metal1 {*}$shape
        }
    }
    finish $name $left $bottom $right $shift
}

# coarse mirror, amplifier loads, cascode fingers and VREF divider 6.8 um high
strap_fet coarse_unit pfet_01v8_lvt 4 4 500 6.8 0
strap_fet coarse_dummy pfet_01v8_lvt 4 4 500 6.8 1
strap_fet amp_load pfet_01v8_lvt 1 4 500 6.8 0
strap_fet coarse_cascode pfet_01v8_lvt 5 0.35 240 6.8 0
strap_fet divider_pfet pfet_01v8_lvt 0.42 2 300 6.8 0

# amplifier tails and pairs 5.6 um high
strap_fet amp_tail nfet_01v8_lvt 0.42 8 900 5.6 0
strap_fet amp_pair nfet_01v8_lvt 2 2 300 5.6 0

# dac units 11.2 um high
stack_fet dac_unit nfet_01v8_lvt {{1.5 8 G} {8 4 G}} 11.2 0
stack_fet dac_dummy nfet_01v8_lvt {{1.5 8 G} {8 4 G}} 11.2 1

# rtrim gate switches and trim switches 11.2 um high, for the tracks they need
strap_fet trim_gate_nfet nfet_01v8_lvt 0.42 4 500 11.2 0
strap_fet trim_switch nfet_01v8_lvt 1 0.35 240 11.2 0

# p-tap ring pieces 0.41 um wide for anotile::ring: a corner with one contact, and
# 1 um sides with a contact every 0.5 um, so the contacts keep their pitch across joins
proc ring_piece {name width height cuts} {
    begin $name
    rect psubdiff 0 0 $width $height
    rect locali 0 0 $width $height
    rect metal1 0 0 $width $height
    foreach {x y} $cuts {
        rect psubdiffcont [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
    foreach {x y} $cuts {
        rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
    finish $name 0 0 $width $height
}

ring_piece ring_corner 82 82 {41 41}
ring_piece ring_side_h 200 82 {50 41 150 41}
ring_piece ring_side_v 82 200 {41 50 41 150}

# logic cells, all 7.2 um high: the AVSS rail and its tap along the bottom, AVDD
# and its tap along the top, nfets in a bottom row and pfets in a top row, and li
# tracks between the rows. Gates reach the tracks on poly strips and drains on m1
# spurs. Every terminal is an m2 strip over the whole height, so a track of the
# level above reaches it anywhere and a via ties it to either rail
namespace eval logic {
    variable height 7.2
    variable pitch 1.85
    variable rail 0.41
    variable nfet_bottom 0.7
    variable pfet_top 6.5
    variable well_bottom 2.6
    variable track_base 2.0
    variable track_pitch 0.34
    variable tracks 9
    variable count 0
    variable width 0
}

proc logic::units {microns} {
    return [expr {round($microns * 200)}]
}

proc logic::rect {layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    paint $layer
}

proc logic::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a kit device drawn in a cell of its own and flattened into the leaf, centred on x y
proc logic::place {name kind parameters x y} {
    variable count
    set device logic_device[incr count]
    load $device -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    load $name -silent
    box values [units $x] [units $y] [units $x] [units $y]
    getcell $device child 0 0
    identify $device
    flatten -doinplace $device
    cellname delete $device
}

proc logic::fet {name kind width length x y} {
    place $name $kind [list w $width l $length nf 1 guard 0 topc 0 botc 0] $x $y
}

proc logic::track {index} {
    variable track_base
    variable track_pitch
    return [expr {$track_base + $track_pitch * $index}]
}

proc logic::near {contacts net x distance} {
    foreach {other at} $contacts {
        if {$other eq $net && abs($at - $x) < $distance} {
            return 1
        }
    }
    return 0
}

# columns are dicts: gate (or ngate and pgate for a transmission gate, whose nfet
# sits shift um aside), n and p as {left right width}; a column without an nfet
# holds a second pfet finger. Facing strips of one net in neighbouring columns are
# joined in their row. Options: -columns (centres), -width, -pads {net x} and
# -stacks {net x}, li up to m4 for a capacitor's top plate
proc logic::cell {name columns args} {
    variable height
    variable pitch
    variable rail
    variable nfet_bottom
    variable pfet_top
    variable well_bottom
    variable tracks
    variable width

    set options [dict merge {-columns {} -width {} -pads {} -stacks {}} $args]
    set centres [dict get $options -columns]
    if {$centres eq ""} {
        for {set index 0} {$index < [llength $columns]} {incr index} {
            lappend centres [expr {$pitch * ($index + 0.5)}]
        }
    }
    set width [dict get $options -width]
    if {$width eq ""} {
        set width [expr {[lindex $centres end] + $pitch / 2}]
    }

    begin $name
    select top cell
    erase labels

    # devices, their strips and gates; a strip is {row column net x edge width side}
    set n_length 0.35
    set p_length 1.0
    set n_half [expr {$n_length / 2}]
    set p_half [expr {$p_length / 2}]
    set strips {}
    set gates {}
    set limits {}
    set index 0
    foreach column $columns centre $centres {
        set shift [expr {[dict exists $column shift] ? [dict get $column shift] : 0.0}]
        lassign [dict get $column n] n_left n_right n_width
        lassign [dict get $column p] p_left p_right p_width
        set n_x [expr {$centre + $shift}]
        set n_top [expr {$nfet_bottom + ($n_width eq "" ? 0 : $n_width)}]
        set p_bottom [expr {$pfet_top - $p_width}]
        if {$n_width ne ""} {
            fet $name nfet_01v8_lvt $n_width $n_length $n_x [expr {$nfet_bottom + $n_width / 2.0}]
            foreach net [list $n_left $n_right] side {left right} sign {-1 1} {
                lappend strips [list n $index $net [expr {$n_x + $sign * ($n_half + 0.145)}] \
                    $n_top $n_width $side]
            }
        }
        fet $name pfet_01v8_lvt $p_width $p_length $centre [expr {$pfet_top - $p_width / 2.0}]
        foreach net [list $p_left $p_right] side {left right} sign {-1 1} {
            lappend strips [list p $index $net [expr {$centre + $sign * ($p_half + 0.145)}] \
                $p_bottom $p_width $side]
        }

        # a track clears the devices' li by 0.17 um
        lappend limits [list [expr {$centre - $pitch / 2}] [expr {$centre + $pitch / 2}] \
            [expr {$n_top + 0.275}] [expr {$p_bottom - 0.275}]]

        # a gate is {net x} on a shared strip, or {net x row left right edge}
        if {[dict exists $column gate] && $n_width eq ""} {
            lappend gates [list [dict get $column gate] $centre p [expr {$centre - $n_half}] \
                [expr {$centre + $n_half}] $p_bottom]
        } elseif {[dict exists $column gate]} {
            rect poly [expr {$n_x - $n_half}] $n_top [expr {$n_x + $n_half}] $p_bottom
            lappend gates [list [dict get $column gate] $n_x]
        } else {
            # the pfet's strip beside the nfet's, 0.21 um clear of it
            if {$shift < 0} {
                set p_strip [list [expr {$n_x + $n_half + 0.21}] [expr {$centre + $p_half}]]
            } else {
                set p_strip [list [expr {$centre - $p_half}] [expr {$n_x - $n_half - 0.21}]]
            }
            lappend gates [list [dict get $column ngate] $n_x n \
                [expr {$n_x - $n_half}] [expr {$n_x + $n_half}] $n_top] \
                [list [dict get $column pgate] [expr {([lindex $p_strip 0] + [lindex $p_strip 1]) / 2}] \
                p {*}$p_strip $p_bottom]
        }
        incr index
    }

    # facing strips joined; the right one of a pair carries the spur
    set joined {}
    foreach strip $strips {
        lassign $strip row column net x edge size side
        if {$net in {AVDD AVSS} || $side ne "right"} {
            continue
        }
        foreach other $strips {
            lassign $other other_row other_column other_net other_x other_edge other_size other_side
            if {$other_row ne $row || $other_column != $column + 1 || $other_net ne $net
                    || $other_side ne "left"} {
                continue
            }
            set bridge [expr {min($size, $other_size)}]
            if {$row eq "n"} {
                rect metal1 [expr {$x - 0.115}] $nfet_bottom [expr {$other_x + 0.115}] \
                    [expr {$nfet_bottom + $bridge}]
            } else {
                rect metal1 [expr {$x - 0.115}] [expr {$pfet_top - $bridge}] [expr {$other_x + 0.115}] \
                    $pfet_top
            }
            lappend joined [list $row $column $x]
        }
    }

    # accesses of each net
    set access {}
    foreach strip $strips {
        lassign $strip row column net x
        if {$net ni {AVDD AVSS} && [list $row $column $x] ni $joined} {
            dict lappend access $net $x
        }
    }
    foreach gate $gates {
        dict lappend access [lindex $gate 0] [lindex $gate 1]
    }
    foreach {net x} [concat [dict get $options -pads] [dict get $options -stacks]] {
        dict lappend access $net $x
    }

    # a track for every net with two accesses or more, lowest free first in
    # order of the left ends, between the rows of every column it crosses
    set spans {}
    dict for {net xs} $access {
        if {[llength $xs] > 1} {
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        }
    }
    set taken {}
    set assigned {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set floor 0.0
        set ceiling $height
        foreach limit $limits {
            lassign $limit left right bottom top
            if {$low < $right && $high > $left} {
                set floor [expr {max($floor, $bottom)}]
                set ceiling [expr {min($ceiling, $top)}]
            }
        }
        set found ""
        for {set index 0} {$index < $tracks && $found eq ""} {incr index} {
            set y [track $index]
            if {$y < $floor - 1e-6 || $y > $ceiling + 1e-6} {
                continue
            }
            set found $index
            foreach {other other_index other_low other_high} $taken {
                if {$other_index == $index && $low < $other_high + 0.17 && $high > $other_low - 0.17} {
                    set found ""
                }
            }
        }
        if {$found eq ""} {
            error "$name: no track for $net ($low to $high, between $floor and $ceiling)"
        }
        lappend taken $net $found $low $high
        dict set assigned $net $found
        rect locali $low [expr {[track $found] - 0.085}] $high [expr {[track $found] + 0.085}]
    }

    # spurs to the tracks and to the rails
    set contacts {}
    foreach strip $strips {
        lassign $strip row column net x edge
        if {$net in {AVDD AVSS}} {
            if {$row eq "n"} {
                rect metal1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] [expr {$nfet_bottom + 0.05}]
            } else {
                rect metal1 [expr {$x - 0.115}] [expr {$pfet_top - 0.05}] [expr {$x + 0.115}] \
                    [expr {$height - 0.2}]
            }
            continue
        }
        if {![dict exists $assigned $net] || [list $row $column $x] in $joined} {
            continue
        }
        set y [track [dict get $assigned $net]]
        if {$row eq "n"} {
            rect metal1 [expr {$x - 0.115}] [expr {$edge - 0.05}] [expr {$x + 0.115}] [expr {$y + 0.145}]
        } else {
            # 0.055 um outward, clear of an nfet spur on the same side
            set x [expr {$x + ($x > [lindex $centres $column] ? 0.055 : -0.055)}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$edge + 0.05}]
        }
        if {![near $contacts $net $x 0.36]} {
            square viali $x $y 0.17
            lappend contacts $net $x
        }
    }

    # gate strips and their contacts
    foreach gate $gates {
        lassign $gate net x row left right edge
        set y [track [dict get $assigned $net]]
        if {$row eq "n"} {
            rect poly $left $edge $right [expr {$y + 0.165}]
        } elseif {$row eq "p"} {
            rect poly $left [expr {$y - 0.165}] $right $edge
        }
        square polycont $x $y 0.17
    }

    # terminals, each an m2 strip over the whole height
    dict for {net x} [dict get $options -pads] {
        set y [track [dict get $assigned $net]]
        if {![near $contacts $net $x 0.275]} {
            square viali $x $y 0.17
        }
        square metal1 $x $y 0.32
        square via1 $x $y 0.26
        rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
        label $net c metal2
    }
    foreach {net x} [dict get $options -stacks] {
        set y [track [dict get $assigned $net]]
        foreach {layer size} {viali 0.17 metal1 0.32 via1 0.26 metal2 0.37 via2 0.28 metal3 0.5
                via3 0.32 metal4 0.5} {
            square $layer $x $y $size
        }
    }

    # rails, taps and the well
    set inset [expr {($rail - 0.17) / 2}]
    foreach {tap contact bottom net} [list psubdiff psubdiffcont 0 AVSS nsubdiff nsubdiffcont \
            [expr {$height - $rail}] AVDD] {
        set top [expr {$bottom + $rail}]
        foreach layer [list $tap locali metal1] {
            rect $layer 0 $bottom $width $top
        }
        label $net c metal1
        foreach layer [list $contact viali] {
            rect $layer $inset [expr {$bottom + $inset}] [expr {$width - $inset}] [expr {$top - $inset}]
        }
    }
    rect nwell -0.18 $well_bottom [expr {$width + 0.18}] [expr {$height + 0.18}]
    return $assigned
}

proc logic::end {name} {
    variable width
    variable height
    finish $name 0 0 [units $width] [units $height]
}

logic::cell logic_inv {
    {gate A n {AVSS Y 1} p {AVDD Y 1.5}}
} -pads {A 0.525 Y 1.4}
logic::end logic_inv

logic::cell logic_nand2 {
    {gate B n {AVSS X 1} p {AVDD Y 1.5}}
    {gate A n {X Y 1} p {Y AVDD 1.5}}
} -pads {B 0.525 A 2.55 Y 3.35}
logic::end logic_nand2

logic::cell logic_nor2 {
    {gate A n {AVSS Y 1} p {AVDD X 1.5}}
    {gate B n {Y AVSS 1} p {X Y 1.5}}
} -pads {A 0.525 B 1.675 Y 3.25}
logic::end logic_nor2

logic::cell logic_dff {
    {gate CLK n {AVSS CB 1} p {AVDD CB 1.5}}
    {gate CLK n {CB AVSS 1} p {CB AVDD 1.5}}
    {gate CB n {AVSS CK 1} p {AVDD CK 1.5}}
    {gate CB n {} p {CK AVDD 1.5}}
    {gate CB n {} p {AVDD CK 1.5}}
    {gate CB n {} p {CK AVDD 1.5}}
    {ngate CB pgate CK shift -0.3 n {SB SF 1} p {SB SF 1}}
    {gate RN n {AVSS X4 1} p {AVDD SF 1}}
    {gate Q n {X4 SF 1} p {SF AVDD 1}}
    {gate Q n {AVSS QB 1} p {AVDD QB 1.5}}
    {gate SN n {} p {AVDD Q 1.5}}
    {gate SN n {AVSS X3 1} p {Q AVDD 1.5}}
    {gate SB n {X3 Q 1} p {AVDD Q 1.5}}
    {gate SB n {} p {Q AVDD 1.5}}
    {ngate CK pgate CB shift -0.3 n {SB MB 1} p {SB MB 1}}
    {ngate CK pgate CB shift -0.3 n {M MF 1} p {M MF 1}}
    {gate SN n {AVSS X2 1} p {AVDD MF 1}}
    {gate MB n {X2 MF 1} p {MF AVDD 1}}
    {gate RN n {AVSS X1 1} p {AVDD MB 1.5}}
    {gate M n {X1 MB 1} p {MB AVDD 1.5}}
    {ngate CB pgate CK shift 0.3 n {M D 1} p {M D 1}}
} -pads {CLK 0.525 RN 13.875 QB 18.085 Q 19.025 SN 19.825 D 38.4}
logic::end logic_dff

# power-up latch: DAB's capacitor on the left with its bottom plate along AVSS,
# DA's on the right along AVDD, their top plates led to stacks between them and
# the transistors right of both. The kit draws a bottom plate 6.86 um wide with
# the capacitor 0.2 um from its left edge. A stack keeps 0.4 um off a bottom
# plate (met3.3d) and 1.34 um off the other capacitor (capm.11)
set plate 3.43
set low [expr {0.2 + $plate}]
set dab_stack [expr {$low + $plate + 0.4 + 0.25}]
set da_stack [expr {$dab_stack + 0.9}]
set high [expr {$da_stack + 0.25 + 1.34 + $plate - 0.2}]
set first [expr {$high + $plate + $logic::pitch / 2}]
set columns [list $first [expr {$first + $logic::pitch}] [expr {$first + 2 * $logic::pitch}]]
set last [lindex $columns end]
set tracks [logic::cell logic_arm {
    {gate DA n {AVSS DAB 1} p {AVDD DAB 0.42}}
    {gate RST n {AVSS DA 0.42} p {AVDD X 3}}
    {gate DAB n {DA AVSS 0.42} p {X DA 3}}
} -columns $columns -width [expr {$last + 1.95}] \
    -pads [list RST [expr {[lindex $columns 1] - 0.4}] DA [expr {$last + 0.7}] DAB [expr {$last + 1.5}]] \
    -stacks [list DAB $dab_stack DA $da_stack]]

foreach {net x y stack rail} [list DAB $low 2.7 $dab_stack 0.205 DA $high 4.5 $da_stack 6.995] {
    logic::place logic_arm cap_mim_m3_1 {w 5 l 5} $x $y

    # the kit's via column onto the bottom plate is taken out, so that the top
    # plate's lead can cross the plate's margin
    box values [logic::units [expr {$x + 2.93}]] [logic::units [expr {$y - 2.64}]] \
        [logic::units [expr {$x + 3.41}]] [logic::units [expr {$y + 2.64}]]
    erase via3
    erase metal4
    paint metal3

    # top plate to its stack, bottom plate down to its rail
    set lead [logic::track [dict get $tracks $net]]
    set edge [expr {$x + ($stack > $x ? 1.5 : -2.9)}]
    logic::rect metal4 [expr {min($edge, $stack) - 0.25}] [expr {$lead - 0.25}] \
        [expr {max($edge, $stack) + 0.25}] [expr {$lead + 0.25}]
    foreach offset {2.5 3.1} {
        logic::square via1 [expr {$x + $offset}] $rail 0.26
        logic::square metal2 [expr {$x + $offset}] $rail 0.37
        logic::square via2 [expr {$x + $offset}] $rail 0.28
    }
}
logic::end logic_arm

quit -noprompt
