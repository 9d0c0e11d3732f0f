package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] anotile_setup.tcl]

# units

test internal-microns {microns to 5 nm units and back} -body {
    list [anotile::internal 1.2] [anotile::microns 240]
} -result {240 1.2}

# wire and bus

test wire-corners {a wire is painted whatever the order of its corners} -setup {
    fresh
} -body {
    anotile::wire m2 3 4 1 2
    list [lindex [contents] 0] [layers_at 2 3]
} -result {{200 400 600 800} metal2}

test bus-centre {a bus is centred on its height} -setup {
    fresh
} -body {
    anotile::bus m3 5.0 0.5 0 10
    lindex [contents] 0
} -result {0 950 2000 1050}

# via

test via-stack {a stack from metal1 to metal3 paints both cuts and the pads} -setup {
    fresh
} -body {
    anotile::via m1 m3 5 5
    list [lindex [contents] 0] [layers_at 5 5]
} -result {{950 950 1050 1050} {via1 via2}}

test via-pads {the landing pads stand out of the cut} -setup {
    fresh
} -body {
    anotile::via m1 m2 5 5
    list [layers_at 4.85 5] [layers_at 5 5.15]
} -result {{metal1 metal2} {metal1 metal2}}

test via-order {a stack may be asked for from the top down} -setup {
    fresh
} -body {
    anotile::via m5 m4 5 5
    layers_at 5 5
} -result via4

test via-unknown {an unknown metal is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::via m1 m7 0 0}
} -result {anotile: no via stack from 'm1' to 'm7'}

test via-same {a stack needs two metals} -setup {
    fresh
} -body {
    fails_cleanly {anotile::via m2 m2 0 0}
} -result {anotile: no via stack from 'm2' to 'm2'}

# connect

test connect-terminal {a via from a terminal up to metal2 at a given height} -setup {
    fresh
} -body {
    set array [anotile::place "S" {S source_unit}]
    set point [anotile::connect $array 0 0 D m2 5.0]
    list $point [layers_at {*}$point]
} -result {{8.645 5.0} via1}

test connect-middle {without a height the terminal's middle is used} -setup {
    fresh
} -body {
    set array [anotile::place "A" {A anotile_square}]
    anotile::connect $array 0 0 T m2
} -result {1.0 1.0}

test connect-same-metal {no via when the terminal is on the asked metal} -setup {
    fresh
} -body {
    set array [anotile::place "A" {A anotile_lambda}]
    list [anotile::connect $array 0 0 T m2] [layers_at 1 1]
} -result {{1.0 1.0} {}}

# well and tap_ring

test well-paint {an n-well rectangle} -setup {
    fresh
} -body {
    anotile::well 0 0 2 3
    list [lindex [contents] 0] [layers_at 1 1]
} -result {{0 0 400 600} nwell}

test tap-ring-ntap {an n-tap ring with contacts, metal1 and n-well under it} -setup {
    fresh
} -body {
    anotile::tap_ring ntap 0 0 10 5
    list [lindex [contents] 0] [layers_at 0.205 2.5] [layers_at 0.03 2.5] [layers_at 5 2.5]
} -result {{-36 -36 2036 1036} {nsubdiffcont nwell viali} {locali metal1 nsubdiff nwell} nwell}

test tap-ring-ptap {a p-tap ring leaves its inside empty} -setup {
    fresh
} -body {
    anotile::tap_ring ptap 0 0 10 5
    list [lindex [contents] 0] [layers_at 9.795 4.795] [layers_at 9.97 2.5] [layers_at 5 2.5]
} -result {{0 0 2000 1000} {psubdiffcont viali} {locali metal1 psubdiff} {}}

test tap-ring-kind {an unknown ring kind is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::tap_ring ndiff 0 0 10 10}
} -result {anotile: ring kind 'ndiff' must be ntap or ptap}

test tap-ring-small {a ring too small to close is refused} -setup {
    fresh
} -body {
    fails_cleanly {anotile::tap_ring ptap 0 0 1 10}
} -result {anotile: ptap ring {0 0 1 10} is too small}

# label and port

test label-metal {a label on metal paints the metal under it} -setup {
    fresh
} -body {
    anotile::label SRC m3 0 0 1 1
    list [layers_at 0.5 0.5] [lindex [contents] 0]
} -result {metal3 {0 0 200 200}}

test port-index {a port keeps its index and use} -setup {
    fresh
} -body {
    anotile::port AVDD m2 0 0 1 1 4 power
    list [port AVDD index] [port AVDD use]
} -result {4 power}

cleanupTests
