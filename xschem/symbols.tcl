#!/usr/bin/env tclsh
# Types out the per-kit symbols of the block into symbols/KIT/:
#     tclsh xschem/symbols.tcl
# Every symbol carries the size attributes of both kits; each kit's symbol
# reads only its own.

set here [file dirname [file normalize [info script]]]

# Pins as name, side (left or right) and height, in netlist order.
set shapes {
    pmos4 {{d right -20} {g left 0} {s right 20} {b right 0}}
    nmos4 {{d right -20} {g left 0} {s right 20} {b right 0}}
    pstack {{d right -20} {g left 0} {s right 20} {b right 0}}
    nstack {{d right -20} {g left 0} {s right 20} {b right 0}}
    cap_array {{p right -20} {n right 20}}
    res3 {{p right -20} {n right 20} {b left 0}}
    resd {{p right -20} {n right 20} {b left 0}}
    cap2 {{p right -20} {n right 20}}
    mirror {{G left -40} {A right -40} {B right -20} {VREF right 0} {VDD right 20}}
    bjt_array {{E1 left -20} {E2 left 0} {VSS left 20}}
}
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

proc symbol {pins format template} {
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
    append text "K {type=primitive\nformat=\"$format\"\ntemplate=\"$template\"}\nV {}\nS {}\nE {}\n"
    set height 40
    foreach pin $pins {
        set height [expr {max($height, abs([lindex $pin 2]) + 20)}]
    }
    append text "L 4 -20 -$height 20 -$height {}\nL 4 20 -$height 20 $height {}\n"
    append text "L 4 20 $height -20 $height {}\nL 4 -20 $height -20 -$height {}\n"
    foreach pin $pins {
        lassign $pin name side y
        set x [expr {$side eq "left" ? -40 : 40}]
        set edge [expr {$side eq "left" ? -20 : 20}]
        append text "L 7 $x $y $edge $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=inout}\n"
        append text "T {$name} [expr {$side eq "left" ? -17 : 5}] [expr {$y - 12}] 0 0 0.2 0.2 {}\n"
    }
    append text "T {@name} -18 [expr {-$height - 16}] 0 0 0.25 0.25 {}\n"
    return $text
}

dict for {kit kinds} $formats {
    file mkdir [file join $here symbols $kit]
    dict for {kind format} $kinds {
        set handle [open [file join $here symbols $kit $kind.sym] w]
        puts -nonewline $handle [symbol [dict get $shapes $kind] $format [dict get $templates $kind]]
        close $handle
    }
}

# The block itself, for the testbenches
set handle [open [file join $here banba.sym] w]
puts -nonewline $handle [symbol {{VDD left -20} {VSS left 20} {VREF right 0}} {@name @pinlist banba} {name=xdut}]
close $handle
