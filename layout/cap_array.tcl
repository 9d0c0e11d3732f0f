# spares: "open" ties the two spare top plates to AVSS, "top" joins them to TOP
set spares open
if {[info exists ::spares]} {
    set spares $::spares
}
if {$spares ni {open top}} {
    error "cap_array: spares must be open or top, not '$spares'"
}

# A active, S spare, D dummy; the ring of dummies is added around it
set pattern {
    DAAAAAA
    AAAAAAA
    AASASAA
    AAAAAAA
    AAAAAAD
}
set map {A cap_unit S cap_unit D cap_dummy}
set joined [expr {$spares eq "top" ? "AS" : "A"}]

file delete -force cap_array.mag
load cap_array -silent
set array [anotile::place [anotile::surround $pattern D] $map -name unit]

# top plates joined to the right and to the row below
set bar 1.0
foreach index [anotile::cells $array $joined] {
    lassign $index row column
    lassign [dict get [anotile::cell $array $row $column] box] x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {[string first [dict get [anotile::cell $array $row [expr {$column + 1}]] letter] $joined] >= 0} {
        anotile::wire m4 [expr {$x2 - $bar}] [expr {$ym - $bar / 2}] [expr {$x2 + $bar}] [expr {$ym + $bar / 2}]
    }
    if {[string first [dict get [anotile::cell $array [expr {$row + 1}] $column] letter] $joined] >= 0} {
        anotile::wire m4 [expr {$xm - $bar / 2}] [expr {$y1 - $bar}] [expr {$xm + $bar / 2}] [expr {$y1 + $bar}]
    }
}

# open spares: top plate down to the bottom plate, as in cap_dummy
if {$spares eq "open"} {
    foreach index [anotile::cells $array S] {
        lassign [dict get [anotile::cell $array {*}$index] box] x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        anotile::wire m4 [expr {$xm - 0.165}] [expr {$y1 + 0.055}] [expr {$xm + 0.165}] [expr {$y1 + 0.8}]
        anotile::wire via3 [expr {$xm - 0.16}] [expr {$y1 + 0.06}] [expr {$xm + 0.16}] [expr {$y1 + 0.38}]
    }
}

# TOP is the bar between the last two inner units of the middle row, where
# the level above can land a via4 off the MIM plates
set rows [llength [dict get $array rows]]
set columns [string length [lindex [dict get $array rows] 0]]
set row [expr {$rows / 2}]
lassign [dict get [anotile::cell $array $row [expr {$columns - 2}]] box] x1 y1 x2 y2
set ym [expr {($y1 + $y2) / 2.0}]
anotile::port TOP m4 [expr {$x1 - $bar}] [expr {$ym - 0.7}] [expr {$x1 + $bar}] [expr {$ym + 0.7}] 1

lassign [dict get $array box] left bottom right top
anotile::port AVSS m3 $left $bottom [expr {$left + 1.0}] [expr {$bottom + 1.0}] 2 ground

property FIXED_BBOX [list [anotile::internal $left] [anotile::internal $bottom] \
    [anotile::internal $right] [anotile::internal $top]]
save cap_array
