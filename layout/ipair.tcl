# A the fingers on GA and DA, B on GB and DB, D dummies on S; the ring ties the
# n-well to S
set pattern D[string repeat AB 4]D
set map {A pair_pfet B pair_pfet D pair_pfet_dummy}

# m2 tracks above the bottom of the row, the drains a track apart
set tracks {S 0.75 GA 1.45 GB 2.15 DA 3.55 DB 4.95}
set track_width 0.4
set ring_space 0.3

file delete -force ipair.mag
load ipair -silent
set array [anotile::place $pattern $map -name finger]
lassign [dict get $array box] left bottom right top
dict for {net offset} $tracks {
    set y($net) [expr {$bottom + $offset}]
}

set width $anotile::ring_width
set ring [anotile::tap_ring ntap \
    [expr {$left - $ring_space - $width}] [expr {$bottom - $ring_space - $width}] \
    [expr {$right + $ring_space + $width}] [expr {$top + $ring_space + $width}]]
lassign $ring ring_left ring_bottom ring_right ring_top
set edge_left [expr {$ring_left - $anotile::well_surround}]
set edge_right [expr {$ring_right + $anotile::well_surround}]

# sources and dummies down to the ring
set floor [expr {$ring_bottom + $width / 2}]
foreach {letters name} {AB S D TIE} {
    foreach index [anotile::cells $array $letters] {
        lassign [anotile::terminal $array {*}$index $name] layer x1 y1 x2 y2
        anotile::wire m1 $x1 $floor $x2 $y1
    }
}

# gates and drains
foreach {letter gate drain} {A GA DA B GB DB} {
    foreach index [anotile::cells $array $letter] {
        anotile::connect $array {*}$index G m2 $y($gate)
        anotile::connect $array {*}$index D m2 $y($drain)
    }
}

# tracks run the full width, so the level above can reach them anywhere
dict for {net offset} $tracks {
    anotile::bus m2 $y($net) $track_width $edge_left $edge_right
}
foreach x [list [expr {$ring_left + $width / 2}] [expr {$ring_right - $width / 2}]] {
    anotile::via m1 m2 $x $y(S)
}

set index 0
foreach net {S GA GB DA DB} {
    set use [expr {$net eq "S" ? "power" : "signal"}]
    anotile::port $net m2 [expr {$edge_right - 1.0}] [expr {$y($net) - $track_width / 2}] \
        $edge_right [expr {$y($net) + $track_width / 2}] [incr index] $use
}

select top cell
property FIXED_BBOX [box values]
save ipair
