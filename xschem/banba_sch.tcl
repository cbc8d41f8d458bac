#!/usr/bin/env tclsh
# Types out the one-topology schematic of the block, xschem/banba.sch, with
# placeholder sizes; mirlaw size then writes each kit's values into it:
#     tclsh xschem/banba_sch.tcl
# Every pin is joined to its net by a label at the pin.

set here [file dirname [file normalize [info script]]]

# Instance, symbol, nets in the symbol's pin order
set instances {
    XMIR mirror {G A B VREF VDD}
    XMPD pstack {G G VDD VDD}
    XQ bjt_array {A E2 VSS}
    XR0 res3 {B E2 VSS}
    XRAT res3 {A AT VSS}
    XRAB res3 {AT VSS VSS}
    XRBT res3 {B BT VSS}
    XRBB res3 {BT VSS VSS}
    XR3 res3 {VREF VSS VSS}
    XMPL pstack {NB G VDD VDD}
    XMNB nmos4 {NB NB VSS VSS}
    XMNB2 nmos4 {TB NB VSS VSS}
    XMTB pmos4 {TB TB VDD VDD}
    XMT pmos4 {T TB VDD VDD}
    XM1 pmos4 {Y AT T T}
    XM2 pmos4 {X BT T T}
    XMN3 nstack {Y Y VSS VSS}
    XMN4 nstack {X Y VSS VSS}
    XMN5 nmos4 {G X S5 VSS}
    XRS5 resd {S5 VSS VSS}
    XCX cap_array {X VSS}
    XMSC pstack {SN G VDD VDD}
    XRSU res3 {SN VSS VSS}
    XMSU1 pmos4 {SD VSS SU1 VDD}
    XMSU2 pmos4 {SU1 VSS SU2 VDD}
    XMSU3 pmos4 {SU2 VSS VDD VDD}
    XMSN nmos4 {SD SN VSS VSS}
    XMSD nmos4 {G SD VSS VSS}
    XMSH pstack {SH G VDD VDD}
    XMSW pmos4 {SN SD SH VDD}
    XMSX nmos4 {VDD SD X VSS}
}
set ports {VDD iopin VSS iopin VREF opin}

# Pin offsets read from the symbols of one kit
proc pins {symbol} {
    global here
    set handle [open [file join $here symbols sky130A $symbol.sym]]
    set pins {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x0 y0 x1 y1 name]} {
            lappend pins [list $name [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
    }
    close $handle
    return $pins
}

set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
set column 0
set row 0
set label 0
foreach {name symbol nets} $instances {
    set x [expr {$column * 240}]
    set y [expr {$row * 200}]
    set attributes "name=$name"
    if {$symbol in {pmos4 nmos4 res3 resd cap2}} {
        append attributes " W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u"
    } elseif {$symbol in {pstack nstack}} {
        append attributes " W_sky130=1 W_sg13g2=1u"
    }
    append text "C {$symbol.sym} $x $y 0 0 {$attributes}\n"
    foreach pin [pins $symbol] net $nets {
        lassign $pin pin_name px py
        incr label
        append text "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 0 {name=l$label lab=$net}\n"
    }
    incr column
    if {$column == 6} {
        set column 0
        incr row
    }
}
set y [expr {($row + 1) * 200}]
set x 0
foreach {port symbol} $ports {
    append text "C {$symbol.sym} $x $y 0 0 {name=p_$port lab=$port}\n"
    incr x 120
}
set handle [open [file join $here banba.sch] w]
puts -nonewline $handle $text
close $handle
