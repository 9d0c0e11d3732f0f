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

# coarse mirror units 11.2 um high: the input's pair, the output's three with the
# outer cascode gate on C, the replica with its inner node on the gate
set coarse {{0.5 0.35 G} {4 0.35 G} {4 1 C}}
stack_fet coarse_out pfet_01v8_lvt $coarse 11.2 0
stack_fet coarse_replica pfet_01v8_lvt $coarse 11.2 0 1
stack_fet coarse_dummy pfet_01v8_lvt $coarse 11.2 1
stack_fet coarse_in pfet_01v8_lvt [lrange $coarse 0 1] 11.2 0 -1 4.8

# dac units 11.2 um high
stack_fet dac_unit nfet_01v8_lvt {{1.5 8 G} {4 1 G}} 11.2 0
stack_fet dac_dummy nfet_01v8_lvt {{1.5 8 G} {4 1 G}} 11.2 1

# rtrim decode, feed sink and trim switches 11.2 um high, for the tracks they need
strap_fet trim_inverter_nfet nfet_01v8_lvt 0.42 0.35 240 11.2 0
strap_fet trim_inverter_pfet pfet_01v8_lvt 0.42 1 200 11.2 0
strap_fet trim_gate_nfet nfet_01v8_lvt 0.42 4 500 11.2 0
strap_fet trim_gate_pfet pfet_01v8_lvt 0.42 4 500 11.2 0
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

quit -noprompt
