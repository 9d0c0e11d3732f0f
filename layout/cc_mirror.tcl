# A diode units on VBP, B output units on OUT, C cascode-bias diode on VBC,
# D dummies tied to AVDD
set pattern {D ABBACABBA D}
set map {A source_unit B source_unit C bias_unit D source_dummy}

# m2 tracks above the bottom of the row
set tracks {AVDD 2.0 OUT 5.0 VBC 8.0 VBP 10.75}
set track_width 0.5
set ring_space 0.3

file delete -force cc_mirror.mag
load cc_mirror -silent
set array [anotile::place $pattern $map -name unit]
lassign [dict get $array box] left bottom right top
set y(AVDD) [expr {$bottom + [dict get $tracks AVDD]}]
set y(OUT) [expr {$bottom + [dict get $tracks OUT]}]
set y(VBC) [expr {$bottom + [dict get $tracks VBC]}]
set y(VBP) [expr {$bottom + [dict get $tracks VBP]}]

# n-tap guard ring on AVDD
set width $anotile::ring_width
set ring [anotile::tap_ring ntap \
    [expr {$left - $ring_space - $width}] [expr {$bottom - $ring_space - $width}] \
    [expr {$right + $ring_space + $width}] [expr {$top + $ring_space + $width}]]
lassign $ring ring_left ring_bottom ring_right ring_top
set edge_left [expr {$ring_left - $anotile::well_surround}]
set edge_right [expr {$ring_right + $anotile::well_surround}]

# sources, dummies and diodes
foreach index [anotile::cells $array ABC] {
    anotile::connect $array {*}$index S m2 $y(AVDD)
}
foreach index [anotile::cells $array D] {
    anotile::connect $array {*}$index TIE m2 $y(AVDD)
}
foreach index [anotile::cells $array AC] {
    lassign [anotile::terminal $array {*}$index D] layer dx1 dy1 dx2 dy2
    lassign [anotile::terminal $array {*}$index G] layer gx1 gy1 gx2 gy2
    anotile::wire m1 [expr {$gx2 - 0.2}] [expr {$dy2 - 0.2}] $dx2 $gy2
}
foreach index [anotile::cells $array AB] {
    anotile::connect $array {*}$index G m2 $y(VBP)
}
foreach index [anotile::cells $array B] {
    anotile::connect $array {*}$index D m2 $y(OUT)
}
foreach index [anotile::cells $array C] {
    anotile::connect $array {*}$index D m2 $y(VBC)
}

# tracks run the full width, so the level above can reach them anywhere
foreach net {AVDD OUT VBC VBP} {
    anotile::bus m2 $y($net) $track_width $edge_left $edge_right
}
foreach x [list [expr {$ring_left + $width / 2}] [expr {$ring_right - $width / 2}]] {
    anotile::via m1 m2 $x $y(AVDD)
}

set index 0
foreach net {AVDD VBP VBC OUT} use {power signal signal signal} {
    anotile::port $net m2 [expr {$edge_right - 1.0}] [expr {$y($net) - $track_width / 2}] \
        $edge_right [expr {$y($net) + $track_width / 2}] [incr index] $use
}

select top cell
property FIXED_BBOX [box values]
save cc_mirror
