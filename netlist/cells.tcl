#!/usr/bin/env tclsh
# Types out the SPICE schematics of the matched cells from the sizes in the
# kit facts: tclsh netlist/cells.tcl KIT [FOLDER]

namespace eval mirlaw {}
set here [file dirname [file normalize [info script]]]
set kit_name [lindex $argv 0]
set folder [file join $here $kit_name]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
}
source [file join $here .. layout $kit_name.tcl]
set sizes $mirlaw::sizes
set devices $mirlaw::netlist_devices

proc header {cellname kit_name} {
    return "* $cellname, typed out by netlist/cells.tcl from layout/$kit_name.tcl\n"
}

# BIPOLAR ARRAY
set units [dict get $sizes bjt_units]
set per_side [expr {round(sqrt($units))}]
set dummies [expr {4 * (3 * $per_side + 2) - 4}]
set pnp [dict get $devices pnp]
set text [header bjt_array $kit_name]
append text ".subckt bjt_array E1 E2 VSS\n"
for {set k 1} {$k <= $units} {incr k} {
    append text "XQ1_$k VSS VSS E1 $pnp\n"
}
for {set k 1} {$k <= 8 * $units} {incr k} {
    append text "XQ2_$k VSS VSS E2 $pnp\n"
}
for {set k 1} {$k <= $dummies} {incr k} {
    append text "XQD_$k VSS VSS VSS $pnp\n"
}
append text ".ends\n"
file mkdir $folder
set out [open [file join $folder bjt_array.spice] w]
puts -nonewline $out $text
close $out

# MIRROR ROW
set pfet [dict get $devices pfet]
set size "w=[dict get $sizes mirror_width] l=[dict get $sizes mirror_length]"
set text [header mirror $kit_name]
append text ".subckt mirror G A B VREF VDD\n"
foreach {device drain} {MP1 A MP2 B MP3 VREF} {
    for {set k 1} {$k <= [dict get $sizes mirror_fingers]} {incr k} {
        append text "X${device}_$k $drain G VDD VDD $pfet $size\n"
    }
}
foreach side {1 2} {
    append text "XMD_$side VDD VDD VDD VDD $pfet $size\n"
}
append text ".ends\n"
set out [open [file join $folder mirror.spice] w]
puts -nonewline $out $text
close $out
