package provide anotile 0.1

namespace eval anotile {
    namespace export place surround rows centroid leaf find_leaf terminal cells cell \
        wire bus via connect well tap_ring ring label port

    variable layers {
        li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5
    }

    # cut with its surround as Magic draws it, and the landing pad on each side
    variable vias {
        li {m1 mcon 0.17 0.33 0.33}
        m1 {m2 via1 0.26 0.32 0.37}
        m2 {m3 via2 0.28 0.37 0.5}
        m3 {m4 via3 0.32 0.5 0.5}
        m4 {m5 via4 1.18 1.3 2.0}
    }

    variable ring_width 0.41
    variable ring_contact 0.17
    variable well_surround 0.18
}

# units

proc anotile::internal {microns} {
    return [expr {round($microns / [cif scale out])}]
}

proc anotile::microns {units} {
    return [expr {round($units * [cif scale out] * 1000.0) / 1000.0}]
}

proc anotile::layer {name} {
    variable layers
    if {[dict exists $layers $name]} {
        return [dict get $layers $name]
    }
    return $name
}

proc anotile::paint_box {layer x1 y1 x2 y2} {
    set xa [internal [expr {min($x1, $x2)}]]
    set xb [internal [expr {max($x1, $x2)}]]
    set ya [internal [expr {min($y1, $y2)}]]
    set yb [internal [expr {max($y1, $y2)}]]
    snap internal
    box values $xa $ya $xb $yb
    paint [layer $layer]
}

# leaf cells

proc anotile::find_leaf {name} {
    foreach folder [concat [list [pwd]] [path search]] {
        set file [file join $folder $name.mag]
        if {[file isfile $file]} {
            return [file normalize $file]
        }
    }
    return ""
}

proc anotile::scaled {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {round($value * $factor * 1000.0) / 1000.0}]
    }
    return $result
}

proc anotile::leaf {name} {
    set file [find_leaf $name]
    if {$file eq ""} {
        error "anotile: leaf cell '$name' not found (no $name.mag in the search path)"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lambda [tech lambda]
    set per_lambda [expr {double([lindex $lambda 1]) / [lindex $lambda 0]}]
    set scale $per_lambda
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        set scale [expr {$per_lambda * $numerator / $denominator}]
    }
    set grid [cif scale out]

    set box {}
    set terminals {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set box [lrange $words 2 5]
                }
            }
            rlabel - flabel {
                if {[lindex $words 2] eq "s"} {
                    set words [lreplace $words 2 2]
                }
                set terminals [dict set terminals [lindex $words end] \
                    [list [lindex $words 1] {*}[lrange $words 2 5]]]
            }
        }
    }
    if {[llength $box] != 4} {
        error "anotile: leaf cell '$name' ($file) has no abutment box (FIXED_BBOX property)"
    }

    set factor [expr {$scale * $grid}]
    set box [scaled $box $factor]
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "anotile: leaf cell '$name' ($file) has an empty abutment box"
    }
    dict for {terminal shape} $terminals {
        dict set terminals $terminal [list [lindex $shape 0] {*}[scaled [lrange $shape 1 4] $factor]]
    }
    return [dict create name $name file $file box $box \
        width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] terminals $terminals]
}

# patterns

proc anotile::rows {pattern} {
    set rows {}
    foreach line [split $pattern \n] {
        set row [regsub -all {\s} $line ""]
        if {$row ne ""} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "anotile: pattern is empty"
    }
    set length [string length [lindex $rows 0]]
    set index 0
    foreach row $rows {
        incr index
        if {[string length $row] != $length} {
            error "anotile: pattern row $index '$row' has [string length $row] cells, row 1 '[lindex $rows 0]' has $length"
        }
    }
    return $rows
}

proc anotile::surround {pattern letter} {
    if {[string length $letter] != 1 || [string is space $letter]} {
        error "anotile: ring letter '$letter' must be one character"
    }
    set rows [rows $pattern]
    set edge [string repeat $letter [expr {[string length [lindex $rows 0]] + 2}]]
    set result [list $edge]
    foreach row $rows {
        lappend result $letter$row$letter
    }
    lappend result $edge
    return [join $result \n]
}

# a row in common-centroid order from {letter count ...}: half of every count is
# mirrored about the middle, the odd units sit in the middle with the fewest
# units innermost, and swaps then bring every letter's centroid as near the
# middle as the counts allow
proc anotile::centroid {counts} {
    if {[llength $counts] % 2 != 0} {
        error "anotile: counts '$counts' must pair letters with numbers"
    }
    set total 0
    dict for {letter count} $counts {
        if {[string length $letter] != 1 || [string is space $letter]} {
            error "anotile: letter '$letter' must be one character"
        }
        if {![string is integer -strict $count] || $count < 0} {
            error "anotile: count '$count' of letter '$letter' must be a whole number"
        }
        incr total $count
    }
    if {$total == 0} {
        error "anotile: counts '$counts' hold no unit"
    }
    return [balanced [split [mirrored $counts] ""]]
}

proc anotile::mirrored {counts} {
    set half {}
    set odd {}
    dict for {letter count} $counts {
        if {$count >= 2} {
            dict set half $letter [expr {$count / 2}]
        }
        if {$count % 2} {
            lappend odd [list $letter $count]
        }
    }
    set side [expr {[dict size $half] ? [mirrored $half] : ""}]
    set middle ""
    set first [expr {[llength $odd] % 2}]
    set index 0
    foreach item [lsort -integer -index 1 $odd] {
        set letter [lindex $item 0]
        if {$index < $first} {
            set middle $letter
        } elseif {($index - $first) % 2 == 0} {
            set middle $letter$middle
        } else {
            set middle $middle$letter
        }
        incr index
    }
    return $side$middle[string reverse $side]
}

# first moments about the middle, and how far the second moments stray from
# each letter's share
proc anotile::moments {cells} {
    set middle [expr {([llength $cells] - 1) / 2.0}]
    set first {}
    set second {}
    set number {}
    set index 0
    foreach letter $cells {
        set offset [expr {$index - $middle}]
        if {![dict exists $number $letter]} {
            dict set first $letter 0.0
            dict set second $letter 0.0
        }
        dict incr number $letter
        dict set first $letter [expr {[dict get $first $letter] + $offset}]
        dict set second $letter [expr {[dict get $second $letter] + $offset * $offset}]
        incr index
    }
    set whole [tcl::mathop::+ {*}[dict values $second]]
    set error 0.0
    set spread 0.0
    dict for {letter sum} $first {
        set error [expr {$error + $sum * $sum}]
        set share [expr {$whole * [dict get $number $letter] / [llength $cells]}]
        set spread [expr {$spread + abs([dict get $second $letter] - $share)}]
    }
    return [list $error $spread]
}

# the swap that lowers the first moments most, the least spread among equals,
# until no swap lowers them
proc anotile::balanced {cells} {
    set count [llength $cells]
    while 1 {
        set best [list {*}[moments $cells] {}]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set a [lindex $cells $i]
                set b [lindex $cells $j]
                if {$a eq $b} {
                    continue
                }
                set trial [lreplace [lreplace $cells $i $i $b] $j $j $a]
                lassign [moments $trial] error spread
                lassign $best best_error best_spread
                if {$error < $best_error - 1e-9 ||
                        ([lindex $best 2] ne "" && $error < $best_error + 1e-9 && $spread < $best_spread - 1e-9)} {
                    set best [list $error $spread $trial]
                }
            }
        }
        if {[lindex $best 2] eq ""} {
            return [join $cells ""]
        }
        set cells [lindex $best 2]
    }
}

# rows run from the top line of the pattern down, and the lower-left corner of
# the array lands on -at; everything is checked before the first cell is placed
proc anotile::place {pattern map args} {
    set options [dict merge {-at {0 0} -name cell} $args]
    foreach key [dict keys $options] {
        if {$key ni {-at -name}} {
            error "anotile: unknown option '$key' (use -at or -name)"
        }
    }
    lassign [dict get $options -at] x0 y0
    set x0 [expr {double($x0)}]
    set y0 [expr {double($y0)}]
    set prefix [dict get $options -name]

    if {[llength $map] % 2 != 0} {
        error "anotile: map '$map' must pair letters with leaf cells"
    }
    set rows [rows $pattern]
    set leaves {}
    set row_index 0
    foreach row $rows {
        incr row_index
        foreach letter [split $row ""] {
            if {![dict exists $map $letter]} {
                error "anotile: letter '$letter' in pattern row $row_index '$row' has no leaf cell in the map ([dict keys $map])"
            }
            set name [dict get $map $letter]
            if {![dict exists $leaves $name]} {
                dict set leaves $name [leaf $name]
            }
        }
    }

    set height ""
    dict for {name data} $leaves {
        if {$height eq ""} {
            set height [dict get $data height]
            set first $name
        } elseif {abs([dict get $data height] - $height) > 1e-6} {
            error "anotile: leaf cell '$name' is [dict get $data height] um high, '$first' is $height um; a pattern needs one height"
        }
    }

    set count [llength $rows]
    set cells {}
    set right $x0
    for {set row 0} {$row < $count} {incr row} {
        set y [expr {$y0 + ($count - 1 - $row) * $height}]
        set x $x0
        set column 0
        foreach letter [split [lindex $rows $row] ""] {
            set name [dict get $map $letter]
            set data [dict get $leaves $name]
            lassign [dict get $data box] bx1 by1
            snap internal
            box values [internal $x] [internal $y] [internal $x] [internal $y]
            getcell $name
            set instance ${prefix}_${row}_${column}
            identify $instance
            set width [dict get $data width]
            lappend cells [dict create row $row column $column letter $letter leaf $name \
                instance $instance \
                box [list $x $y [expr {$x + $width}] [expr {$y + $height}]] \
                offset [list [expr {$x - $bx1}] [expr {$y - $by1}]]]
            set x [expr {$x + $width}]
            incr column
        }
        set right [expr {max($right, $x)}]
    }
    select clear
    return [dict create rows $rows cells $cells leaves $leaves \
        box [list $x0 $y0 $right [expr {$y0 + $count * $height}]]]
}

proc anotile::cell {array row column} {
    foreach cell [dict get $array cells] {
        if {[dict get $cell row] == $row && [dict get $cell column] == $column} {
            return $cell
        }
    }
    error "anotile: the array has no cell at row $row, column $column"
}

proc anotile::cells {array letters} {
    set found {}
    foreach cell [dict get $array cells] {
        if {[string first [dict get $cell letter] $letters] >= 0} {
            lappend found [list [dict get $cell row] [dict get $cell column]]
        }
    }
    return $found
}

# {layer x1 y1 x2 y2} of a leaf's labelled terminal, in the parent's microns
proc anotile::terminal {array row column name} {
    set cell [cell $array $row $column]
    set data [dict get $array leaves [dict get $cell leaf]]
    if {![dict exists $data terminals $name]} {
        error "anotile: leaf cell '[dict get $cell leaf]' has no terminal '$name' (it has [dict keys [dict get $data terminals]])"
    }
    lassign [dict get $data terminals $name] layer x1 y1 x2 y2
    lassign [dict get $cell offset] dx dy
    return [list $layer {*}[scaled [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]] 1.0]]
}

# wiring

proc anotile::wire {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
}

proc anotile::bus {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc anotile::via {from to x y} {
    variable vias
    set order {li m1 m2 m3 m4 m5}
    set start [lsearch $order $from]
    set end [lsearch $order $to]
    if {$start < 0 || $end < 0 || $start == $end} {
        error "anotile: no via stack from '$from' to '$to'"
    }
    if {$start > $end} {
        lassign [list $start $end] end start
    }
    set pads {}
    for {set level $start} {$level < $end} {incr level} {
        lassign [dict get $vias [lindex $order $level]] upper type size lower_pad upper_pad
        set lower [lindex $order $level]
        foreach {metal pad} [list $lower $lower_pad $upper $upper_pad] {
            if {![dict exists $pads $metal] || [dict get $pads $metal] < $pad} {
                dict set pads $metal $pad
            }
        }
    }
    dict for {metal pad} $pads {
        set half [expr {$pad / 2.0}]
        paint_box $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $start} {$level < $end} {incr level} {
        lassign [dict get $vias [lindex $order $level]] upper type size
        set half [expr {$size / 2.0}]
        paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# via from a terminal up to a metal at height y (the terminal's middle if y is
# empty), on the centre line of the terminal; returns the point
proc anotile::connect {array row column name to {y ""}} {
    lassign [terminal $array $row $column $name] layer x1 y1 x2 y2
    set metal [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 locali li} $layer]
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y eq ""} {
        set y [expr {($y1 + $y2) / 2.0}]
    }
    if {$metal ne $to} {
        via $metal $to $x $y
    }
    return [list $x $y]
}

# wells and rings

proc anotile::well {x1 y1 x2 y2} {
    paint_box nwell $x1 $y1 $x2 $y2
}

# a closed tap ring with its outer edge on the given box: tap, contacts, li and
# metal1 on every side; an n-tap ring also gets n-well over all it encloses
proc anotile::tap_ring {kind x1 y1 x2 y2} {
    variable ring_width
    variable ring_contact
    variable well_surround
    switch -- $kind {
        ntap {set tap nsubdiff; set contact nsubdiffcont}
        ptap {set tap psubdiff; set contact psubdiffcont}
        default {error "anotile: ring kind '$kind' must be ntap or ptap"}
    }
    set width $ring_width
    if {$x2 - $x1 < 3 * $width || $y2 - $y1 < 3 * $width} {
        error "anotile: $kind ring {$x1 $y1 $x2 $y2} is too small"
    }
    if {$kind eq "ntap"} {
        well [expr {$x1 - $well_surround}] [expr {$y1 - $well_surround}] \
            [expr {$x2 + $well_surround}] [expr {$y2 + $well_surround}]
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    set inset [expr {($width - $ring_contact) / 2.0}]
    foreach side $sides {
        lassign $side a b c d
        paint_box $tap $a $b $c $d
        paint_box locali $a $b $c $d
        paint_box metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        set a [expr {$a + $inset}]
        set b [expr {$b + $inset}]
        set c [expr {$c - $inset}]
        set d [expr {$d - $inset}]
        paint_box $contact $a $b $c $d
        paint_box viali $a $b $c $d
    }
    return [list $x1 $y1 $x2 $y2]
}

# a closed ring of leaves with its lower-left corner on -at: a corner leaf at each
# corner, across horizontal leaves along the bottom and top, up vertical leaves
# up each side; everything is checked before the first leaf is placed
proc anotile::ring {corner horizontal vertical across up args} {
    set options [dict merge {-at {0 0} -name ring} $args]
    foreach key [dict keys $options] {
        if {$key ni {-at -name}} {
            error "anotile: unknown option '$key' (use -at or -name)"
        }
    }
    foreach {count side} [list $across across $up up] {
        if {![string is integer -strict $count] || $count < 1} {
            error "anotile: ring count $side '$count' must be a whole number of at least 1"
        }
    }
    set at [dict get $options -at]
    if {[llength $at] != 2 || ![string is double -strict [lindex $at 0]] ||
            ![string is double -strict [lindex $at 1]]} {
        error "anotile: ring corner '$at' must be two numbers"
    }
    set corner_data [leaf $corner]
    set horizontal_data [leaf $horizontal]
    set vertical_data [leaf $vertical]
    if {abs([dict get $horizontal_data height] - [dict get $corner_data height]) > 1e-6} {
        error "anotile: ring side '$horizontal' is [dict get $horizontal_data height] um high, corner '$corner' is [dict get $corner_data height] um"
    }
    if {abs([dict get $vertical_data width] - [dict get $corner_data width]) > 1e-6} {
        error "anotile: ring side '$vertical' is [dict get $vertical_data width] um wide, corner '$corner' is [dict get $corner_data width] um"
    }

    lassign $at x0 y0
    set prefix [dict get $options -name]
    set side_width [dict get $corner_data width]
    set side_height [dict get $corner_data height]
    set x1 [expr {$x0 + $side_width + $across * [dict get $horizontal_data width]}]
    set y1 [expr {$y0 + $side_height + $up * [dict get $vertical_data height]}]
    set map [list C $corner H $horizontal V $vertical]
    set edge C[string repeat H $across]C
    set column [join [lrepeat $up V] \n]
    place $edge $map -at [list $x0 $y0] -name ${prefix}_bottom
    place $edge $map -at [list $x0 $y1] -name ${prefix}_top
    place $column $map -at [list $x0 [expr {$y0 + $side_height}]] -name ${prefix}_left
    place $column $map -at [list $x1 [expr {$y0 + $side_height}]] -name ${prefix}_right
    return [dict create \
        box [scaled [list $x0 $y0 [expr {$x1 + $side_width}] [expr {$y1 + $side_height}]] 1.0] \
        inner [scaled [list [expr {$x0 + $side_width}] [expr {$y0 + $side_height}] $x1 $y1] 1.0]]
}

# labels

proc anotile::label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    ::magic::label $name c [layer $layer]
}

proc anotile::port {name layer x1 y1 x2 y2 index {use signal}} {
    label $name $layer $x1 $y1 $x2 $y2
    ::magic::port make $index
    ::magic::port use $use
    ::magic::port class inout
}
