package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] anotile_setup.tcl]

# rows

test rows-strips-space {spaces group letters and blank lines are dropped} -body {
    anotile::rows "\n  D AB D\n\n  D BA D\n"
} -result {DABD DBAD}

test rows-unequal {rows of unequal length name the row} -body {
    anotile::rows "AB\nABC"
} -returnCodes error -result {anotile: pattern row 2 'ABC' has 3 cells, row 1 'AB' has 2}

test rows-empty {an empty pattern is an error} -body {
    anotile::rows "  \n "
} -returnCodes error -result {anotile: pattern is empty}

# surround

test surround-ring {a ring of the letter around every side} -body {
    anotile::rows [anotile::surround "AB\nBA" D]
} -result {DDDD DABD DBAD DDDD}

test surround-letter {the ring letter must be one character} -body {
    anotile::surround "AB" DD
} -returnCodes error -result {anotile: ring letter 'DD' must be one character}

test surround-unequal {unequal rows are refused before the ring is added} -body {
    anotile::surround "A\nAA" D
} -returnCodes error -result {anotile: pattern row 2 'AA' has 2 cells, row 1 'A' has 1}

# centroid

test centroid-mirror {even halves mirrored about an odd unit in the middle, as in cc_mirror} -body {
    anotile::centroid {A 4 B 4 C 1}
} -result ABBACABBA

test centroid-odd-sides {two odd sides around one unit still share its centroid} -body {
    set order [anotile::centroid {N 1 A 5 B 5}]
    list $order [lindex [anotile::moments [split $order ""]] 0]
} -result {BABAANBABBA 0.0}

test centroid-singles {single units take the two middle places of an even row} -body {
    set order [anotile::centroid {I 2 T 6 N 1 C 1 O 16}]
    list [string length $order] [string range $order 12 13] [lindex [anotile::moments [split $order ""]] 0]
} -result {26 NC 0.5}

test centroid-count {a count must be a whole number} -body {
    anotile::centroid {A 2 B x}
} -returnCodes error -result {anotile: count 'x' of letter 'B' must be a whole number}

test centroid-letter {a letter must be one character} -body {
    anotile::centroid {AB 2}
} -returnCodes error -result {anotile: letter 'AB' must be one character}

test centroid-empty {counts must hold a unit} -body {
    anotile::centroid {A 0}
} -returnCodes error -result {anotile: counts 'A 0' hold no unit}

# leaf and find_leaf

test find-leaf-path {a leaf is found on Magic's search path} -body {
    file tail [anotile::find_leaf anotile_square]
} -result anotile_square.mag

test find-leaf-missing {a missing leaf gives an empty path} -body {
    anotile::find_leaf anotile_no_such_leaf
} -result {}

test leaf-box {box, size and terminals in microns} -body {
    set data [anotile::leaf anotile_square]
    list [dict get $data box] [dict get $data width] [dict get $data height] [dict get $data terminals]
} -result {{0.0 0.0 2.0 2.0} 2.0 2.0 {T {metal1 0.5 0.5 1.5 1.5}}}

test leaf-lambda {a file without magscale is read in lambda} -body {
    set data [anotile::leaf anotile_lambda]
    list [dict get $data box] [dict get $data terminals]
} -result {{0.0 0.0 2.0 2.0} {T {metal2 0.5 0.5 1.5 1.5}}}

test leaf-missing {a missing leaf names the cell} -body {
    anotile::leaf anotile_no_such_leaf
} -returnCodes error -result {anotile: leaf cell 'anotile_no_such_leaf' not found (no anotile_no_such_leaf.mag in the search path)}

test leaf-unboxed {a leaf without FIXED_BBOX names the cell} -body {
    anotile::leaf anotile_unboxed
} -returnCodes error -match glob -result {anotile: leaf cell 'anotile_unboxed' (*anotile_unboxed.mag) has no abutment box (FIXED_BBOX property)}

test leaf-kit {every cell in leaf/ has an abutment box} -body {
    set missing {}
    foreach file [glob [file join $root leaf *.mag]] {
        set name [file rootname [file tail $file]]
        if {[catch {anotile::leaf $name}]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# place

test place-grid {cells abut on the leaf pitch, the first row on top} -setup {
    fresh
} -body {
    set array [anotile::place "AB\nBA" {A anotile_square B anotile_lambda} -at {1 2} -name unit]
    set boxes {}
    foreach cell [dict get $array cells] {
        lappend boxes [list [dict get $cell row] [dict get $cell column] [dict get $cell letter] [dict get $cell box]]
    }
    list [dict get $array box] $boxes [lsort [cellname list children [cellname list self]]]
} -result {{1.0 2.0 5.0 6.0} {{0 0 A {1.0 4.0 3.0 6.0}} {0 1 B {3.0 4.0 5.0 6.0}} {1 0 B {1.0 2.0 3.0 4.0}} {1 1 A {3.0 2.0 5.0 4.0}}} {anotile_lambda anotile_square}}

test place-instances {every cell is placed once, on its pitch} -setup {
    fresh
} -body {
    anotile::place "AAA" {A anotile_square} -name unit
    select top cell
    set result [list [box values] [llength [instance list children]]]
    select clear
    set result
} -result {{100 100 1100 300} 3}

test place-missing-leaf {a missing leaf cell names it and places nothing} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "AB" {A anotile_square B anotile_no_such_leaf}}
} -result {anotile: leaf cell 'anotile_no_such_leaf' not found (no anotile_no_such_leaf.mag in the search path)}

test place-unequal-rows {rows of unequal length name the row and place nothing} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "AA\nA" {A anotile_square}}
} -result {anotile: pattern row 2 'A' has 1 cells, row 1 'AA' has 2}

test place-unknown-letter {an unknown letter names it and places nothing} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "AAQA" {A anotile_square}}
} -result {anotile: letter 'Q' in pattern row 1 'AAQA' has no leaf cell in the map (A)}

test place-unboxed {a leaf without abutment box names it and places nothing} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "AU" {A anotile_square U anotile_unboxed}}
} -match glob -result {anotile: leaf cell 'anotile_unboxed' (*) has no abutment box (FIXED_BBOX property)}

test place-heights {leaves of different heights are refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "AT" {A anotile_square T anotile_tall}}
} -result {anotile: leaf cell 'anotile_tall' is 3.0 um high, 'anotile_square' is 2.0 um; a pattern needs one height}

test place-odd-map {a map must pair letters with cells} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "A" {A}}
} -result {anotile: map 'A' must pair letters with leaf cells}

test place-option {an unknown option is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::place "A" {A anotile_square} -origin {0 0}}
} -result {anotile: unknown option '-origin' (use -at or -name)}

test place-real-row {a row of the project's source leaves abuts on their pitch} -setup {
    fresh
} -body {
    set array [anotile::place {D ABBACABBA D} {A source_unit B source_unit C bias_unit D source_dummy}]
    dict get $array box
} -result {0.0 0.0 95.0 11.2}

# cells, cell and terminal

test cells-letters {cells of the given letters, as row and column} -setup {
    fresh
} -body {
    set array [anotile::place "AB\nBA" {A anotile_square B anotile_square}]
    anotile::cells $array B
} -result {{0 1} {1 0}}

test cell-outside {a cell outside the array is an error} -setup {
    fresh
} -body {
    set array [anotile::place "AB" {A anotile_square B anotile_square}]
    anotile::cell $array 1 0
} -returnCodes error -result {anotile: the array has no cell at row 1, column 0}

test terminal-parent {a terminal in the parent's microns} -setup {
    fresh
} -body {
    set array [anotile::place "AB" {A anotile_square B anotile_square} -at {10 20}]
    anotile::terminal $array 0 1 T
} -result {metal1 12.5 20.5 13.5 21.5}

test terminal-offset {a leaf whose box does not start at its origin} -setup {
    fresh
} -body {
    set array [anotile::place "S" {S source_unit} -at {0 0}]
    anotile::terminal $array 0 0 G
} -result {metal1 0.52 10.635 8.48 10.865}

test terminal-unknown {an unknown terminal names the leaf and its terminals} -setup {
    fresh
} -body {
    set array [anotile::place "A" {A anotile_square}]
    anotile::terminal $array 0 0 X
} -returnCodes error -result {anotile: leaf cell 'anotile_square' has no terminal 'X' (it has T)}

# ring

test ring-box {outer and inner boxes follow from the counts} -setup {
    fresh
} -body {
    set ring [anotile::ring ring_corner ring_side_h ring_side_v 3 2 -at {1 2}]
    list [dict get $ring box] [dict get $ring inner]
} -result {{1.0 2.0 4.82 4.82} {1.41 2.41 4.41 4.41}}

test ring-instances {corners and sides are placed once each, nothing inside} -setup {
    fresh
} -body {
    anotile::ring ring_corner ring_side_h ring_side_v 3 2
    select top cell
    set result [list [box values] [llength [instance list children]] \
        [lsort [cellname list children [cellname list self]]]]
    select clear
    lappend result [layers_at 1.9 1.9]
} -result {{0 0 764 564} 14 {ring_corner ring_side_h ring_side_v} {}}

test ring-count {a count that is not a whole number is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::ring ring_corner ring_side_h ring_side_v 3 x}
} -result {anotile: ring count up 'x' must be a whole number of at least 1}

test ring-empty {a side needs at least one leaf} -setup {
    fresh
} -body {
    fails_cleanly {anotile::ring ring_corner ring_side_h ring_side_v 0 2}
} -result {anotile: ring count across '0' must be a whole number of at least 1}

test ring-corner-point {a garbled corner is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::ring ring_corner ring_side_h ring_side_v 3 2 -at {1 two}}
} -result {anotile: ring corner '1 two' must be two numbers}

test ring-missing-leaf {a missing leaf names it and places nothing} -setup {
    fresh
} -body {
    fails_cleanly {anotile::ring ring_corner ring_side_h anotile_no_such_leaf 3 2}
} -result {anotile: leaf cell 'anotile_no_such_leaf' not found (no anotile_no_such_leaf.mag in the search path)}

test ring-side-height {a side of another height than the corner is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::ring ring_corner anotile_square ring_side_v 3 2}
} -result {anotile: ring side 'anotile_square' is 2.0 um high, corner 'ring_corner' is 0.41 um}

cleanupTests
