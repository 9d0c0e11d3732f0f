namespace eval iref {
    # drawn coarse ratios against setting 1: 19, 13, 10 and 8 dac reference units on VNB
    variable coarse_ratios [list 0 [expr {13 / 19.0}] 2 [expr {13 / 10.0}] 3 [expr {13 / 8.0}]]
    variable default_rtrim 1
    variable default_code 16
    # a drift of 150 ppm/C is 0.35 % over 23 C, within the op's default reltol of 1e-3;
    # abstol or vntol below their defaults let the op settle on points that break KCL at VNB
    variable dc_options "reltol=1e-6"
    # trapezoidal integration leaves IOUT alternating between two values after the ramp
    variable ramp_options "method=gear"
}

# tvc_iref with every static input on a source of its own, and a diode of four 10/8 pfets
# on IOUT from a supply of its own, as the ramp core's source diode; vout reads the DAC's
# current and vdd the block's own
proc iref::deck {path title header netlist vdd nodesets {supply ""}} {
    variable default_rtrim
    variable default_code
    variable dc_options
    variable ramp_options
    set options $dc_options
    if {$supply eq ""} {
        set supply "dc $vdd"
    } else {
        set options $ramp_options
    }
    set out [open $path w]
    puts $out "* $title"
    puts $out ".include \"$header\""
    puts $out ".include \"$netlist\""
    puts $out "vdd avdd 0 $supply"
    puts $out "vsource asource 0 $supply"
    foreach name {tcsel0 tcsel1} {
        puts $out "v$name $name 0 0"
    }
    foreach level [levels $default_rtrim 2 $vdd] bit {0 1} {
        puts $out "vrtrim$bit rtrim$bit 0 $level"
    }
    foreach level [levels $default_code 5 $vdd] bit {0 1 2 3 4} {
        puts $out "vtrim$bit trim$bit 0 $level"
    }
    for {set index 1} {$index <= 4} {incr index} {
        puts $out "xsource$index diode diode asource asource sky130_fd_pr__pfet_01v8_lvt w=10 l=8"
    }
    puts $out "vout diode iout 0"
    puts $out "vvbc vbc 0 0.4"
    puts $out "xdut avdd 0 tcsel0 tcsel1 rtrim0 rtrim1 trim0 trim1 trim2 trim3 trim4 iout vbc tvc_iref"
    if {$options ne ""} {
        puts $out ".option $options"
    }
    puts $out ".nodeset $nodesets"
    puts $out ".end"
    close $out
}

proc iref::set_inputs {session vdd args} {
    foreach {name value} $args {
        switch -- $name {
            tcsel { set sources {vtcsel0 vtcsel1} ; set bits 2 }
            rtrim { set sources {vrtrim0 vrtrim1} ; set bits 2 }
            code { set sources {vtrim0 vtrim1 vtrim2 vtrim3 vtrim4} ; set bits 5 }
            default { error "iref: unknown input '$name'" }
        }
        foreach source $sources level [levels $value $bits $vdd] {
            ngspice::send $session "alter $source dc = $level"
        }
    }
}
