#!/usr/bin/env tclsh
# Study helper, not product: the block's DC states, found by cutting the
# loop at MN5's gate.
#
#     tclsh study/startup/cut.tcl RUN CORNER VDD [CELLS]
#
# RUN is the folder of a finished `signoff sim ... dc --schematic --samples 0
# --out RUN`; its dc deck of CORNER gives the models and the temperature,
# and its cells.spice (or CELLS, a changed copy) the block. MN5's gate is
# moved to a port held by a swept source vx (0 to 1.3 V in 1 mV steps); d is
# X - vx, where X is left to the amplifier and the start-up. Every zero of d
# is a DC state of the closed loop: one where d falls through zero is
# stable, one where it rises is not. The sweep is written to
# RUN/cut/CORNER_VDD.txt (vx, d, VREF, SD). A sign change between two
# points both more than 10 mV from zero is printed as a jump: there the
# open loop has two solutions at one vx, and the closed loop may have a
# state between them that the sweep cannot place.
lassign $argv run corner vdd cells
set folder [file join $run spec dc $corner]
if {$cells eq ""} {
    set cells [file join $folder cells.spice]
}
set handle [open $cells]
set text [read $handle]
close $handle
foreach {pattern replacement} {{XMN5 G X S5} {XMN5 G XG S5}
        {\.subckt banba VDD VSS VREF} {.subckt banba VDD VSS VREF XG}} {
    if {![regsub $pattern $text $replacement text]} {
        puts stderr "cut.tcl: no '$pattern' in $cells"
        exit 1
    }
}
set out [file join $run cut]
file mkdir $out
set tag ${corner}_$vdd
set handle [open [file join $out $tag.spice] w]
puts -nonewline $handle $text
close $handle

# The deck's head up to the block's instance, with the supply left to us
set handle [open [file join $folder run.sp]]
set head ""
foreach line [split [read $handle] \n] {
    if {[string match ".param vdd=*" $line]} {
        continue
    }
    if {$line eq ".include cells.spice"} {
        set line ".include [file join $out $tag.spice]"
    }
    if {[string match "xdut *" $line]} {
        append head "xdut vdd GND vref xg banba\nVx xg 0 0\n"
        break
    }
    append head $line\n
}
close $handle
set sd [expr {[string match "* SD *" $text] ? "v(xdut.sd)" : "v(vref)"}]
set data [file join $out $tag.txt]
set handle [open [file join $out $tag.sp] w]
puts $handle "$head.param vdd=$vdd\n.option reltol=1e-5\n.control\nset num_threads=1\ndc vx 0 1.3 0.001\nlet d = v(xdut.x) - v(xg)\nwrdata $data d v(vref) $sd\n.endc\n.end"
close $handle
if {[catch {exec ngspice -b [file join $out $tag.sp] > [file join $out $tag.out] 2>@1}] || ![file exists $data]} {
    puts stderr "cut.tcl: the sweep did not run; see [file join $out $tag.out]"
    exit 1
}

set handle [open $data]
set rows {}
while {[gets $handle line] >= 0} {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] == 6} {
        lappend rows [list [lindex $values 0] [lindex $values 1] [lindex $values 3] [lindex $values 5]]
    }
}
close $handle
if {[llength $rows] < 1300} {
    puts stderr "cut.tcl: [llength $rows] points in $data, 1301 expected"
    exit 1
}
# Runs of one sign of d; a run of one or two points between runs of the
# other sign is an excursion of the open loop to a second solution, printed
# as a jump and not as two states.
set runs {}
foreach row $rows {
    set sign [expr {[lindex $row 1] < 0 ? -1 : 1}]
    if {[llength $runs] && [lindex $runs end 0] == $sign} {
        lset runs end 2 [expr {[lindex $runs end 2] + 1}]
    } else {
        lappend runs [list $sign $row 1]
    }
}
set states {}
set jumps {}
set kept {}
foreach run $runs {
    if {[lindex $run 2] <= 2 && [llength $kept] && $run ne [lindex $runs end]} {
        lappend jumps [format %.3f [lindex $run 1 0]]
        continue
    }
    if {[llength $kept] && [lindex $kept end 0] == [lindex $run 0]} {
        continue
    }
    lappend kept $run
}
foreach run [lrange $kept 1 end] {
    lassign [lindex $run 1] vx d vref sdv
    lappend states [format "%s at vx %.3f, VREF %.3f, SD %.2f" [expr {[lindex $run 0] < 0 ? "stable" : "unstable"}] $vx $vref $sdv]
}
set text "$corner $vdd V: [llength $states] states: [join $states {; }]"
if {[llength $jumps]} {
    append text "; [llength $jumps] jumps at vx [join $jumps {, }]"
}
puts $text
