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
if {[llength $argv] > 2} {
    source [lindex $argv 2]
}
set sizes $mirlaw::sizes
set devices $mirlaw::netlist_devices

proc header {cellname kit_name} {
    return "* $cellname, typed out by netlist/cells.tcl from layout/${kit_name}_sizes.tcl\n"
}

proc write_cell {folder name text} {
    set out [open [file join $folder $name.spice] w]
    puts -nonewline $out $text
    close $out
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
# Each device is fingers parallel stacks of segments in series. Every row of
# the layout ends in two dummies, each one segment with all four terminals
# on VDD.
set pfet [dict get $devices pfet]
set size "w=[dict get $sizes mirror_width] l=[dict get $sizes mirror_length]"
set segments [dict get $sizes mirror_segments]
set text [header mirror $kit_name]
append text ".subckt mirror G A B VREF VDD\n"
foreach {device drain} {MP1 A MP2 B MP3 VREF} {
    for {set k 1} {$k <= [dict get $sizes mirror_fingers]} {incr k} {
        set node $drain
        for {set j 1} {$j <= $segments} {incr j} {
            set next [expr {$j == $segments ? "VDD" : "${device}_${k}_$j"}]
            append text "X${device}_${k}_$j $node G $next VDD $pfet $size\n"
            set node $next
        }
    }
}
for {set k 1} {$k <= 2 * [dict get $sizes mirror_rows]} {incr k} {
    append text "XMD_$k VDD VDD VDD VDD $pfet $size\n"
}
append text ".ends\n"
set out [open [file join $folder mirror.spice] w]
puts -nonewline $out $text
close $out

# STACKS
# Series segments of one length behind one width parameter: the other
# devices on G as stacks of the mirror's segments, and the first stage's
# load.
proc stack_cell {name device count length kit_name} {
    set text [header $name $kit_name]
    append text ".subckt $name d g s b w=1\n"
    set node d
    for {set j 1} {$j <= $count} {incr j} {
        set next [expr {$j == $count ? "s" : "m$j"}]
        append text "X$j $node g $next b $device w=\{w\} l=$length\n"
        set node $next
    }
    append text ".ends\n"
    return $text
}
write_cell $folder pstack [stack_cell pstack $pfet $segments [dict get $sizes mirror_length] $kit_name]
write_cell $folder nstack [stack_cell nstack [dict get $devices nfet] [dict get $sizes load_segments] \
    [dict get $sizes load_length] $kit_name]

# CAPACITOR ARRAY
# C_X as equal square units, each a MIM device in both layers on one
# footprint. Met4 is the shared plate on n, so the lower device has its
# top plate on n and the upper one its bottom plate.
set lower [dict get $devices capacitor]
set upper [dict get $devices capacitor_stacked]
set side [dict get $sizes cap_side]
set text [header cap_array $kit_name]
append text ".subckt cap_array p n\n"
for {set j 1} {$j <= [dict get $sizes cap_units]} {incr j} {
    append text "XC${j}A n p $lower w=$side l=$side\n"
    append text "XC${j}B p n $upper w=$side l=$side\n"
}
append text ".ends\n"
write_cell $folder cap_array $text
