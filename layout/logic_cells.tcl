# each logic leaf saved here with its labels made ports, in the schematic's order
set signals {
    logic_inv {A Y}
    logic_nand2 {A B Y}
    logic_nor2 {A B Y}
    logic_dff {D CLK RN SN Q QB}
    logic_arm {RST DA DAB}
}

dict for {cell names} $signals {
    file delete -force $cell.mag
    set terminals [dict get [anotile::leaf $cell] terminals]
    load $cell -silent
    select top cell
    erase labels
    set index 0
    foreach name [concat AVDD AVSS $names] {
        set use [expr {$name eq "AVDD" ? "power" : $name eq "AVSS" ? "ground" : "signal"}]
        lassign [dict get $terminals $name] layer x1 y1 x2 y2
        box values {*}[lmap value [list $x1 $y1 $x2 $y2] {anotile::internal $value}]
        label $name c $layer
        port make [incr index]
        port use $use
        port class inout
    }
    save [file join [pwd] $cell]
}
