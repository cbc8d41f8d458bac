#!/usr/bin/env tclsh
# Types out the per-kit symbols of the block into symbols/KIT/:
#     tclsh xschem/symbols.tcl
# Every symbol carries the size attributes of both kits; each kit's symbol
# reads only its own.

set here [file dirname [file normalize [info script]]]

# Pins as name, x and y, in netlist order. A PMOS has its source on top.
set shapes {
    pmos4 {{d 20 30} {g -20 0} {s 20 -30} {b 20 0}}
    nmos4 {{d 20 -30} {g -20 0} {s 20 30} {b 20 0}}
    pstack {{d 20 30} {g -20 0} {s 20 -30} {b 20 0}}
    nstack {{d 20 -30} {g -20 0} {s 20 30} {b 20 0}}
    cap_array {{p 0 -30} {n 0 30}}
    res3 {{p 0 -30} {n 0 30} {b -20 0}}
    resd {{p 0 -30} {n 0 30} {b -20 0}}
    cap2 {{p 0 -30} {n 0 30}}
    mirror {{G -200 0} {A -160 80} {B 0 80} {VREF 160 80} {VDD 0 -80}}
    bjt_array {{E1 -20 -60} {E2 20 -60} {VSS 0 60}}
}

# Drawings, in the symbol's own coordinates
set mos {
    L 4 -20 0 -10 0 {}
    L 4 -10 -15 -10 15 {}
    L 4 0 -20 0 20 {}
    L 4 0 -20 20 -20 {}
    L 4 20 -30 20 -20 {}
    L 4 0 20 20 20 {}
    L 4 20 20 20 30 {}
    L 4 0 0 20 0 {}
}
set stack {
    L 4 3 -20 3 20 {}
    T {stack} -30 18 0 0 0.15 0.15 {}
}
set resistor {
    L 4 0 -30 0 -20 {}
    L 4 0 -20 8 -16 {}
    L 4 8 -16 -8 -8 {}
    L 4 -8 -8 8 0 {}
    L 4 8 0 -8 8 {}
    L 4 -8 8 8 16 {}
    L 4 8 16 0 20 {}
    L 4 0 20 0 30 {}
    L 4 -20 0 -12 0 {}
}
set capacitor {
    L 4 0 -30 0 -5 {}
    L 4 -15 -5 15 -5 {}
    L 4 -15 5 15 5 {}
    L 4 0 5 0 30 {}
}
set drawings [dict create \
    pmos4 [concat $mos {L 4 8 -24 2 -20 {} L 4 8 -16 2 -20 {} A 4 -13 0 3 0 360 {}}] \
    nmos4 [concat $mos {L 4 8 16 14 20 {} L 4 8 24 14 20 {}}] \
    pstack [concat $mos $stack {L 4 8 -24 2 -20 {} L 4 8 -16 2 -20 {} A 4 -13 0 3 0 360 {}}] \
    nstack [concat $mos $stack {L 4 8 16 14 20 {} L 4 8 24 14 20 {}}] \
    res3 $resistor \
    resd [concat $resistor {T {hp} 10 -6 0 0 0.15 0.15 {}}] \
    cap2 $capacitor \
    cap_array [concat $capacitor {T {array} 18 -6 0 0 0.15 0.15 {}}] \
    mirror {
        L 4 -180 -60 180 -60 {} L 4 180 -60 180 60 {} L 4 180 60 -180 60 {} L 4 -180 60 -180 -60 {}
        L 4 0 -80 0 -60 {} L 4 -200 0 -180 0 {} L 4 -160 60 -160 80 {} L 4 0 60 0 80 {} L 4 160 60 160 80 {}
        T {MP1} -175 30 0 0 0.2 0.2 {} T {MP2} -15 30 0 0 0.2 0.2 {} T {MP3} 145 30 0 0 0.2 0.2 {}
        T {mirror row} -40 -20 0 0 0.25 0.25 {}
    } \
    bjt_array {
        L 4 -50 -40 50 -40 {} L 4 50 -40 50 40 {} L 4 50 40 -50 40 {} L 4 -50 40 -50 -40 {}
        L 4 -20 -60 -20 -40 {} L 4 20 -60 20 -40 {} L 4 0 40 0 60 {}
        T {Q1 : Q2} -35 -25 0 0 0.2 0.2 {} T {1 : 8} -20 0 0 0 0.2 0.2 {}
    }]

set templates {
    pmos4 {name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
    nmos4 {name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
    pstack {name=X1 W_sky130=1 W_sg13g2=1u}
    nstack {name=X1 W_sky130=1 W_sg13g2=1u}
    cap_array {name=X1}
    res3 {name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
    resd {name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
    cap2 {name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
    mirror {name=X1}
    bjt_array {name=X1}
}
set formats {
    sky130A {
        pmos4 {@name @pinlist sky130_fd_pr__pfet_g5v0d10v5 w=@W_sky130 l=@L_sky130}
        nmos4 {@name @pinlist sky130_fd_pr__nfet_g5v0d10v5 w=@W_sky130 l=@L_sky130}
        pstack {@name @pinlist pstack w=@W_sky130}
        nstack {@name @pinlist nstack w=@W_sky130}
        cap_array {@name @pinlist cap_array}
        res3 {@name @pinlist sky130_fd_pr__res_xhigh_po w=@W_sky130 l=@L_sky130}
        resd {@name @pinlist sky130_fd_pr__res_high_po w=@W_sky130 l=@L_sky130}
        cap2 {@name @pinlist sky130_fd_pr__cap_mim_m3_1 w=@W_sky130 l=@L_sky130}
        mirror {@name @pinlist mirror}
        bjt_array {@name @pinlist bjt_array}
    }
    ihp-sg13g2 {
        pmos4 {@name @pinlist sg13_hv_pmos w=@W_sg13g2 l=@L_sg13g2}
        nmos4 {@name @pinlist sg13_hv_nmos w=@W_sg13g2 l=@L_sg13g2}
        pstack {@name @pinlist pstack w=@W_sg13g2}
        nstack {@name @pinlist nstack w=@W_sg13g2}
        cap_array {@name @pinlist cap_array}
        res3 {@name @pinlist rppd w=@W_sg13g2 l=@L_sg13g2}
        resd {@name @pinlist rppd w=@W_sg13g2 l=@L_sg13g2}
        cap2 {@name @pinlist cap_cmim w=@W_sg13g2 l=@L_sg13g2}
        mirror {@name @pinlist mirror}
        bjt_array {@name @pinlist bjt_array}
    }
}

proc symbol {pins format template drawing {names 0} {size ""}} {
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
    append text "K {type=primitive\nformat=\"$format\"\ntemplate=\"$template\"}\nV {}\nS {}\nE {}\n"
    set counts {L 7 A 8 T 9}
    for {set k 0} {$k < [llength $drawing]} {incr k $count} {
        set count [dict get $counts [lindex $drawing $k]]
        set object [lrange $drawing $k [expr {$k + $count - 1}]]
        if {[lindex $object 0] eq "T"} {
            append text "T {[lindex $object 1]} [lrange $object 2 end-1] {}\n"
        } else {
            append text "[lrange $object 0 end-1] {}\n"
        }
    }
    set top 0
    foreach pin $pins {
        lassign $pin name x y
        set top [expr {min($top, $y)}]
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=inout}\n"
        if {$names} {
            append text "T {$name} [expr {$x + 4}] [expr {$y - 14}] 0 0 0.15 0.15 {}\n"
        }
    }
    append text "T {@name} -30 [expr {$top - 20}] 0 0 0.2 0.2 {}\n"
    if {$size ne ""} {
        # The instance's size, shown beside its name
        append text "T {$size} 25 -12 0 0 0.15 0.15 {}\n"
    }
    return $text
}

# The size text of a kit's symbol, from the attributes its format reads:
# W/L in um, or the width of a stack
proc size_text {format} {
    if {[regexp {w=(@W_\w+) l=(@L_\w+)} $format -> width length]} {
        return "$width/$length"
    }
    if {[regexp {w=(@W_\w+)} $format -> width]} {
        return "w=$width"
    }
    return ""
}

dict for {kit kinds} $formats {
    file mkdir [file join $here symbols $kit]
    dict for {kind format} $kinds {
        set handle [open [file join $here symbols $kit $kind.sym] w]
        puts -nonewline $handle [symbol [dict get $shapes $kind] $format [dict get $templates $kind] \
            [dict get $drawings $kind] [expr {$kind in {mirror bjt_array}}] [size_text $format]]
        close $handle
    }
}

# BLOCK SYMBOL
# Used by the testbenches, so its pins keep their places.
set handle [open [file join $here banba.sym] w]
puts -nonewline $handle [symbol {{VDD -40 -20} {VSS -40 20} {VREF 40 0}} {@name @pinlist banba} {name=xdut} {
    L 4 -20 -40 20 -40 {} L 4 20 -40 20 40 {} L 4 20 40 -20 40 {} L 4 -20 40 -20 -40 {}
    L 4 -40 -20 -20 -20 {} L 4 -40 20 -20 20 {} L 4 40 0 20 0 {}
} 1]
close $handle

# SUPPLY LABELS
# Net labels drawn as supply and ground marks. They are not global, so VDD
# and VSS stay ports of the block.
set labels {
    supply_vdd {VDD {L 4 0 0 0 -10 {}} {L 4 -10 -10 10 -10 {}} {T {@lab} -10 -28 0 0 0.2 0.2 {}}}
    supply_vss {VSS {L 4 0 0 0 10 {}} {L 4 -10 10 10 10 {}} {L 4 -6 14 6 14 {}} {L 4 -2 18 2 18 {}}}
}
dict for {name lines} $labels {
    set handle [open [file join $here $name.sym] w]
    puts -nonewline $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
    puts -nonewline $handle "K {type=label\nformat=\"*.alias @lab\"\ntemplate=\"name=l1 lab=[lindex $lines 0]\"}\nV {}\nS {}\nE {}\n"
    foreach line [lrange $lines 1 end] {
        puts $handle $line
    }
    puts $handle "B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}"
    close $handle
}
