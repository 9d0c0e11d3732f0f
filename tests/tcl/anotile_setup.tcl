set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[lsearch -exact $auto_path [file join $root tcl]] < 0} {
    lappend auto_path [file join $root tcl]
}
package require anotile
set cases [file join $root tests cases]
if {[lsearch -exact [path search] $cases] < 0} {
    path search [concat [list $cases [file join $root leaf]] [path search]]
}

# a new, empty edit cell for each test; none is ever saved
proc fresh {} {
    load anotile_test_[incr ::fresh_count] -silent
    return anotile_test_$::fresh_count
}

proc contents {} {
    select top cell
    set result [list [box values] [cellname list children [cellname list self]]]
    select clear
    return $result
}

proc layers_at {x y} {
    set half 2
    set cx [anotile::internal $x]
    set cy [anotile::internal $y]
    snap internal
    box values [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    select area
    set found [lsort [lindex [what -list] 0]]
    select clear
    return $found
}

proc files_here {} {
    return [lsort [glob -nocomplain -directory [pwd] *.mag]]
}

# runs script, which must fail; returns its message if nothing was placed,
# painted or written, and says what changed otherwise
proc fails_cleanly {script} {
    set before [contents]
    set written [files_here]
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {[contents] ne $before} {
        return "changed the cell: $message"
    }
    if {[files_here] ne $written} {
        return "wrote a file: $message"
    }
    return $message
}
