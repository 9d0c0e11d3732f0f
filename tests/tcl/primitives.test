package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] anotile_setup.tcl]

# res_array.tcl saves guard_ring and nwell_shield at its own size, here in the scratch folder
set home [pwd]
cd [temporaryDirectory]
apply {{file} {source $file}} [file join $root layout res_array.tcl]

proc flat {cell} {
    if {[lsearch -exact [cellname list allcells] ${cell}_flat] < 0} {
        load $cell -silent
        flatten ${cell}_flat
    }
    load ${cell}_flat -silent
}

# ports of Magic's netlist and its count of devices
proc extracted {cell} {
    flat $cell

    # Magic writes a new cell's .ext into the first folder of its search path
    set saved [path search]
    path search [concat [list [pwd]] $saved]
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o ${cell}_flat.spice
    path search $saved
    set channel [open ${cell}_flat.spice]
    set text [read $channel]
    close $channel
    set ports {}
    set devices 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {
            continue
        }
        if {[regexp {^[XMRCDQ]} $line]} {
            incr devices
        }
    }
    return [list [string trim $ports] $devices]
}

proc outline {cell} {
    load $cell -silent
    select top cell
    set box {}
    foreach value [box values] {
        lappend box [anotile::microns $value]
    }
    select clear
    return $box
}

proc has {found types} {
    foreach type $types {
        if {$type in $found} {
            return 1
        }
    }
    return 0
}

# points every 0.25 um round the centre line of a ring whose outer edge is the
# box, where the tap, li or metal1 is missing
proc broken {cell kind x1 y1 x2 y2} {
    set tap [dict get {ptap {psubdiff psubdiffcont} ntap {nsubdiff nsubdiffcont}} $kind]
    set li [list locali {*}[lindex $tap 1] viali]
    set half [expr {$anotile::ring_width / 2}]
    set left [expr {$x1 + $half}]
    set right [expr {$x2 - $half}]
    set bottom [expr {$y1 + $half}]
    set top [expr {$y2 - $half}]
    set points {}
    for {set x $left} {$x <= $right} {set x [expr {$x + 0.25}]} {
        lappend points $x $bottom $x $top
    }
    for {set y $bottom} {$y <= $top} {set y [expr {$y + 0.25}]} {
        lappend points $left $y $right $y
    }
    flat $cell
    set gaps {}
    foreach {x y} $points {
        set found [layers_at $x $y]
        if {![has $found $tap] || ![has $found $li] || ![has $found {metal1 viali}]} {
            lappend gaps [list $x $y]
        }
    }
    return [list [expr {[llength $points] / 2}] [lrange $gaps 0 4]]
}

test guard-ring-netlist {the guard ring extracts as its one port AVSS and no device} -body {
    extracted guard_ring
} -result {AVSS 0}

test guard-ring-closed {tap, li and metal1 run unbroken round the guard ring} -body {
    lassign [broken guard_ring ptap {*}[outline guard_ring]] count gaps
    list [expr {$count > 200}] $gaps
} -result {1 {}}

test shield-netlist {the shield extracts as its one port AVDD and no device} -body {
    extracted nwell_shield
} -result {AVDD 0}

test shield-ring-closed {the shield's n-tap ring runs unbroken inside the well's edge} -body {
    set surround $anotile::well_surround
    lassign [outline nwell_shield] x1 y1 x2 y2
    lassign [broken nwell_shield ntap [expr {$x1 + $surround}] [expr {$y1 + $surround}] \
        [expr {$x2 - $surround}] [expr {$y2 - $surround}]] count gaps
    list [expr {$count > 200}] $gaps
} -result {1 {}}

# the corners and the middle of every resistor's drawn box
test shield-cover {every resistor of res_array lies on the shield's n-well} -body {
    load res_array -silent
    set boxes {}
    select top cell
    foreach instance [instance list children] {
        if {[instance list celldef $instance] in {res_unit res_dummy}} {
            select cell $instance
            lappend boxes [box values]
        }
    }
    select clear
    flat res_array
    set bare 0
    foreach box $boxes {
        lassign [lmap value $box {anotile::microns $value}] x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]] {
            if {"nwell" ni [layers_at $x $y]} {
                incr bare
            }
        }
    }
    list [llength $boxes] $bare
} -result {111 0}

file delete {*}[glob -nocomplain *.mag *.ext *.spice]
cd $home
cleanupTests
