set layout [file dirname [file normalize [info script]]]
lappend auto_path [file join $layout .. tcl]
package require anotile
path search [concat [list [file join $layout .. leaf]] [path search]]

foreach cell {cap_array cc_mirror tvc_ramp res_array tvc_iref ipair tvc_ota logic_cells tvc_logic} {
    if {[catch {apply {{file} {source $file}} [file join $layout $cell.tcl]} message]} {
        puts stderr "build: $cell: $message"
        exit 1
    }
}
quit -noprompt
