fconfigure stdout -buffering line
set count 0
while {[gets stdin line] >= 0} {
    puts -nonewline "ngspice [incr count] -> "
    switch -glob -- $line {
        "echo *" {puts [string range $line 5 end]}
        "tran *" {puts "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
        "flood *" {
            for {set index 0} {$index < [lindex $line 1]} {incr index} {
                puts "line $index"
            }
        }
        "die" {
            puts "about to end"
            exit 3
        }
        "quit" {
            puts "done"
            exit 0
        }
        default {puts $line}
    }
}
