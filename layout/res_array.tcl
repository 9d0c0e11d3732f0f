# a serpentine from the top left, a dummy at each end of the string
set rows 3
set columns 37
set map {U res_unit D res_dummy}
set units [expr {$rows * $columns - 2}]

# junctions brought out, counted in units from P
set taps {P 0 MID 64 TP 84 F 109}

# m2 tracks above the centre of their row
set tracks {
    P {0 -2.0} MID {1 2.0} AVSS {0 2.0} SH {1 -2.0} TP {2 -2.0} F {2 2.7}
}
set track_width 0.4
set ring_space 0.5
set well_space 0.13
set strap 0.5

set width $anotile::ring_width
set pattern [string cat D [string repeat U $units] D]
set lines {}
for {set row 0} {$row < $rows} {incr row} {
    lappend lines [string range $pattern [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
}

# guard ring counts: its inside clears the shield's n-well by the p-tap spacing
set unit [anotile::leaf res_unit]
set array_width [expr {$columns * [dict get $unit width]}]
set array_height [expr {$rows * [dict get $unit height]}]
set corner [dict get [anotile::leaf ring_corner] width]
set side [dict get [anotile::leaf ring_side_h] width]
set shield_margin [expr {$ring_space + $width}]
set guard_margin [expr {$shield_margin + $anotile::well_surround + $well_space}]
set across [expr {int(ceil(($array_width + 2 * $guard_margin) / $side - 1e-6))}]
set up [expr {int(ceil(($array_height + 2 * $guard_margin) / $side - 1e-6))}]
set left [expr {$corner + round(($across * $side - $array_width) * 100) / 200.0}]
set bottom [expr {$corner + round(($up * $side - $array_height) * 100) / 200.0}]

# guard ring
file delete -force guard_ring.mag
load guard_ring -silent
set guard [anotile::ring ring_corner ring_side_h ring_side_v $across $up -name guard]
lassign [dict get $guard box] ring_left ring_bottom ring_right ring_top
set middle [expr {($ring_bottom + $ring_top) / 2.0}]
anotile::port AVSS m1 [expr {$ring_right - $width}] [expr {$middle - 0.5}] \
    $ring_right [expr {$middle + 0.5}] 1 ground
select top cell
property FIXED_BBOX [box values]
save guard_ring

# n-well shield under the string, its n-tap ring inside the well's edge
file delete -force nwell_shield.mag
load nwell_shield -silent
set shield [anotile::tap_ring ntap [expr {$left - $shield_margin}] [expr {$bottom - $shield_margin}] \
    [expr {$left + $array_width + $shield_margin}] [expr {$bottom + $array_height + $shield_margin}]]
lassign $shield shield_left shield_bottom shield_right shield_top
set middle [expr {($shield_bottom + $shield_top) / 2.0}]
anotile::port AVDD m1 [expr {$shield_right - $width}] [expr {$middle - 0.5}] \
    $shield_right [expr {$middle + 0.5}] 1 power
select top cell
property FIXED_BBOX [box values]
save nwell_shield

file delete -force res_array.mag
load res_array -silent
anotile::place G {G guard_ring} -name guard -at [list $ring_left $ring_bottom]
set surround $anotile::well_surround
anotile::place S {S nwell_shield} -name shield \
    -at [list [expr {$shield_left - $surround}] [expr {$shield_bottom - $surround}]]
set array [anotile::place [join $lines \n] $map -name unit -at [list $left $bottom]]

# serpentine order of the cells
set order {}
for {set row 0} {$row < $rows} {incr row} {
    for {set step 0} {$step < $columns} {incr step} {
        set column [expr {$row % 2 ? $columns - 1 - $step : $step}]
        lappend order [list $row $column]
    }
}

# series joins: a strap between neighbours, a bridge down at a row's end
set entry B
set pads [dict create 0 [list {*}[lindex $order 1] $entry]]
for {set position 1} {$position < $units} {incr position} {
    set exit [expr {$entry eq "A" ? "B" : "A"}]
    dict set pads $position [list {*}[lindex $order $position] $exit]
    lassign [lindex $order $position] row column
    lassign [lindex $order [expr {$position + 1}]] next_row next_column
    lassign [anotile::terminal $array $row $column $exit] layer x1 y1 x2 y2
    lassign [anotile::terminal $array $next_row $next_column $exit] layer nx1 ny1 nx2 ny2
    if {$next_row == $row} {
        if {$exit eq "A"} {
            anotile::wire m1 [expr {min($x1, $nx1)}] [expr {$y2 - $strap}] [expr {max($x2, $nx2)}] $y2
        } else {
            anotile::wire m1 [expr {min($x1, $nx1)}] $y1 [expr {max($x2, $nx2)}] [expr {$y1 + $strap}]
        }
        set entry $exit
    } else {
        if {$exit ne "B"} {
            error "res_array: row $row ends on its upper head"
        }
        lassign [anotile::terminal $array $next_row $next_column A] layer nx1 ny1 nx2 ny2
        anotile::wire m1 $x1 $ny2 $x2 $y1
        set entry A
    }
}
dict set pads $units [list {*}[lindex $order $units] [expr {$entry eq "A" ? "B" : "A"}]]

# dummies to the shield's ring, the first up and the last down
lassign [anotile::terminal $array {*}[lindex $order 0] TIE] layer x1 y1 x2 y2
anotile::wire m1 $x1 $y2 $x2 [expr {$shield_top - $width / 2}]
lassign [anotile::terminal $array {*}[lindex $order end] TIE] layer x1 y1 x2 y2
anotile::wire m1 $x1 [expr {$shield_bottom + $width / 2}] $x2 $y1

# taps: a via on the head where the junction lies
dict for {net spot} $tracks {
    lassign $spot row offset
    lassign [dict get [anotile::cell $array $row 0] box] x1 y1 x2 y2
    set y($net) [expr {($y1 + $y2) / 2.0 + $offset}]
}
dict for {net junction} $taps {
    lassign [dict get $pads $junction] row column head
    if {$row != [lindex [dict get $tracks $net] 0]} {
        error "res_array: $net lands in row $row, away from its track"
    }
    lassign [anotile::terminal $array $row $column $head] layer x1 y1 x2 y2
    if {$y($net) < $y1 || $y($net) > $y2} {
        error "res_array: the $net track misses head $head of its junction"
    }
    anotile::connect $array $row $column $head m2 $y($net)
}
foreach x [list [expr {$ring_left + $width / 2}] [expr {$ring_right - $width / 2}]] {
    anotile::via m1 m2 $x $y(AVSS)
}
foreach x [list [expr {$shield_left + $width / 2}] [expr {$shield_right - $width / 2}]] {
    anotile::via m1 m2 $x $y(SH)
}

# tracks run the full width, so the level above can reach them anywhere
foreach net [dict keys $tracks] {
    anotile::bus m2 $y($net) $track_width $ring_left $ring_right
}

set index 0
foreach net {P MID TP F AVSS SH} {
    set use [expr {$net eq "AVSS" ? "ground" : "signal"}]
    anotile::port $net m2 [expr {$ring_right - 1.0}] [expr {$y($net) - $track_width / 2}] \
        $ring_right [expr {$y($net) + $track_width / 2}] [incr index] $use
}

select top cell
property FIXED_BBOX [box values]
save res_array
