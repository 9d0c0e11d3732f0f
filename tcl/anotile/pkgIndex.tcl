package ifneeded anotile 0.1 [list source [file join $dir anotile.tcl]]
