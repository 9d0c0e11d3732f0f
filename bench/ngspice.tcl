namespace eval ngspice {
    variable program ngspice
    variable sessions 0
    variable line_limit 2000000
    variable tail_length 12
    variable channel
    variable serial
    variable tail

    # lines that void a command
    variable failures {
        {Error}
        {error:}
        {\mERROR\M}
        {\mFatal\M}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {simulation not started}
        {interrupted due to error}
        {no such command}
        {failed!}
        {^Command '.*' failed}
        {is not a valid .* line, ignored}
        {is not available or has zero length}
        {error executing}
    }
    # lines that a bench accepts, none found with ngspice 45 and the kit's tt and tt_mm sections
    variable harmless {}

    variable analyses {run tran op dc ac}
    variable blocks {while repeat dowhile foreach if else end break continue label goto}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

proc ngspice::open {args} {
    variable program
    variable sessions
    variable channel
    variable serial
    variable tail

    set pipe [::open |[list {*}$program -p {*}$args 2>@1] r+]
    fconfigure $pipe -buffering line -blocking 1 -translation {auto lf} -encoding iso8859-1

    set handle ngspice[incr sessions]
    set channel($handle) $pipe
    set serial($handle) 0
    set tail($handle) {}

    # a .spiceinit may ask for more threads, so this comes after it
    if {[catch {send $handle "set num_threads=1"} problem options]} {
        catch {close $handle}
        return -options $options $problem
    }
    return $handle
}

proc ngspice::send {handle command} {
    variable channel
    variable serial
    variable tail
    variable tail_length
    variable line_limit
    variable analyses
    variable blocks

    if {![info exists channel($handle)]} {
        error "ngspice: no open session $handle"
    }
    set command [string trim $command]
    if {$command eq "" || [string first \n $command] >= 0 || [string first \r $command] >= 0} {
        error "ngspice: send takes one command on one line, not '$command'"
    }
    set verb [string tolower [lindex [split $command] 0]]
    if {$verb in $blocks} {
        error "ngspice: '$verb' opens or closes a block, so put the block in a file and source it"
    }
    if {$verb in {quit exit}} {
        error "ngspice: end the session with ngspice::close"
    }

    set pipe $channel($handle)
    set marker "anotile_${handle}_[incr serial($handle)]"
    if {[catch {puts $pipe $command; puts $pipe "echo $marker"; flush $pipe} problem]} {
        lost $handle $command "cannot write to ngspice: $problem"
    }

    set output {}
    set count 0
    while {true} {
        if {[gets $pipe line] < 0} {
            lost $handle $command "ngspice ended"
        }
        set line [regsub {^(ngspice \d+ -> )+} $line {}]
        if {$line eq $marker} {
            break
        }
        if {[incr count] > $line_limit} {
            lost $handle $command "more than $line_limit lines of output" true
        }
        if {$line eq $command || $line eq "echo $marker"} {
            continue
        }
        lappend output $line
        set tail($handle) [lrange [linsert $tail($handle) end $line] end-[expr {$tail_length - 1}] end]
    }

    set text [join $output \n]
    foreach line $output {
        if {[failure $line]} {
            return -code error -errorcode [list NGSPICE FAILED $text] "ngspice: $command: [string trim $line]"
        }
    }
    if {$verb in $analyses} {
        set rows 0
        foreach line $output {
            regexp {No\. of Data Rows : (\d+)} $line -> rows
        }
        if {$rows == 0} {
            return -code error -errorcode [list NGSPICE FAILED $text] "ngspice: $command: the simulation did not run"
        }
    }
    return $text
}

proc ngspice::failure {line} {
    variable failures
    variable harmless

    foreach pattern $harmless {
        if {[regexp -- $pattern $line]} {
            return false
        }
    }
    foreach pattern $failures {
        if {[regexp -- $pattern $line]} {
            return true
        }
    }
    return false
}

proc ngspice::lost {handle command reason {kill false}} {
    variable channel
    variable serial
    variable tail
    variable tail_length
    variable line_limit

    set pipe $channel($handle)
    if {$kill} {
        catch {exec kill {*}[pid $pipe]}
    } else {
        set count 0
        catch {
            while {[incr count] <= $line_limit && [gets $pipe line] >= 0} {
                set line [regsub {^(ngspice \d+ -> )+} $line {}]
                set tail($handle) [lrange [linsert $tail($handle) end $line] end-[expr {$tail_length - 1}] end]
            }
        }
    }
    catch {fconfigure $pipe -blocking 0}
    catch {::close $pipe}

    set last [join $tail($handle) "\n    "]
    unset channel($handle) serial($handle) tail($handle)
    return -code error -errorcode {NGSPICE DIED} "ngspice: $command: $reason, last lines:\n    $last"
}

proc ngspice::value {handle expression} {
    variable number

    set text [send $handle "print $expression"]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {=\s*(\S+)\s*$} $line -> word]} {
            lappend found $word
        }
    }
    if {[llength $found] != 1 || ![regexp $number [lindex $found 0]]} {
        error "ngspice: print $expression gave no single number:\n$text"
    }
    return [expr {double([lindex $found 0])}]
}

proc ngspice::measure {text name} {
    variable number

    set quoted [regsub -all {[^A-Za-z0-9_]} $name {\\&}]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.?meas(ure)?\\s+\\S+\\s+$quoted\\s.*failed" $line]
                || [regexp -nocase "error: measure\\s+$quoted\\s" $line]} {
            error "ngspice: measure $name failed: [string trim $line]"
        }
        if {[regexp -nocase "^\\s*$quoted\\s*=\\s*(\\S+)" $line -> word]} {
            lappend found $word
        }
    }
    if {[llength $found] == 0} {
        error "ngspice: no measure $name in the output"
    }
    if {[llength $found] > 1} {
        error "ngspice: measure $name printed [llength $found] times"
    }
    if {![regexp $number [lindex $found 0]]} {
        error "ngspice: measure $name failed: [lindex $found 0]"
    }
    return [expr {double([lindex $found 0])}]
}

proc ngspice::close {handle} {
    variable channel
    variable serial
    variable tail
    variable line_limit

    if {![info exists channel($handle)]} {
        return
    }
    set pipe $channel($handle)
    unset channel($handle) serial($handle) tail($handle)

    set count 0
    set problem [catch {
        puts $pipe quit
        flush $pipe
        while {[incr count] <= $line_limit && [gets $pipe line] >= 0} {}
    } message]
    if {$count > $line_limit} {
        catch {exec kill {*}[pid $pipe]}
        catch {fconfigure $pipe -blocking 0}
        set problem 1
        set message "more than $line_limit lines after quit"
    }
    if {[catch {::close $pipe} closing]} {
        set problem 1
        set message $closing
    }
    if {$problem} {
        error "ngspice: $handle did not quit cleanly: $message"
    }
}
