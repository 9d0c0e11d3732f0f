namespace eval netlist {
    variable ports {}
}

# subcircuits of a SPICE file as a dict: name -> {ports {...} lines {...}}
proc netlist::read {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set circuits {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports [string tolower $word]
            }
            dict set circuits $current [dict create ports $ports lines {}]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $keyword]} {
            dict with circuits $current {
                lappend lines $words
            }
        }
    }
    return $circuits
}

# kit transistors of a subcircuit, flattened: a list of dicts with path, model, d, g, s, b
proc netlist::devices {path top} {
    set circuits [netlist::read $path]
    set top [string tolower $top]
    if {![dict exists $circuits $top]} {
        error "netlist: no subcircuit $top in $path"
    }
    variable ports [dict get $circuits $top ports]
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    set found [netlist::expand $circuits $top "" $map]
    if {[llength $found] == 0} {
        error "netlist: no transistor in $top of $path"
    }
    return $found
}

proc netlist::expand {circuits name prefix map} {
    set found {}
    foreach words [dict get $circuits $name lines] {
        set instance [string tolower [lindex $words 0]]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes [string tolower $word]
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set local {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } else {
                lappend local $prefix$node
            }
        }
        if {[dict exists $circuits $model]} {
            set inner {}
            foreach port [dict get $circuits $model ports] node $local {
                dict set inner $port $node
            }
            lappend found {*}[netlist::expand $circuits $model "$prefix$instance." $inner]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model] && [llength $local] == 4} {
            lappend found [dict create path $prefix$instance model $model \
                d [lindex $local 0] g [lindex $local 1] s [lindex $local 2] b [lindex $local 3]]
        }
    }
    return $found
}

# the net that an extracted node belongs to: SRC__x1_3 is a piece of SRC
proc netlist::net {node} {
    set cut [string first __ $node]
    if {$cut > 0} {
        set node [string range $node 0 [expr {$cut - 1}]]
    }
    return [string tolower $node]
}

# devices whose model ends in suffix and whose terminals sit on the given nets
proc netlist::select {devices suffix args} {
    set chosen {}
    foreach device $devices {
        if {![string match *$suffix [dict get $device model]]} {
            continue
        }
        set match 1
        foreach {terminal net} $args {
            if {[netlist::net [dict get $device $terminal]] ne [string tolower $net]} {
                set match 0
            }
        }
        if {$match} {
            lappend chosen $device
        }
    }
    return $chosen
}

# a port of the top subcircuit is probed on the bench's node of the same name
proc netlist::node {instance node} {
    variable ports
    if {$node in $ports} {
        return $node
    }
    return "$instance.$node"
}

proc netlist::vdsat {instance device} {
    set model [dict get $device model]
    return "@m.$instance.[dict get $device path].m$model\[vdsat\]"
}
