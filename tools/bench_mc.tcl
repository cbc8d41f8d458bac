#!/usr/bin/env tclsh
# Samples per second of a Monte Carlo unit-pair deck: every sample in one
# ngspice process (mc_source) against one ngspice launch per sample.
#     tclsh tools/bench_mc.tcl [KIT DEVICE SAMPLES]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require mirlaw

lassign [concat $argv {sky130A pfet_g5v0d10v5 10}] kit_name name samples
if {[llength $argv] == 3} {
    lassign $argv kit_name name samples
}
set kit [mirlaw::kit $kit_name]
set device [mirlaw::device $kit $name]
set units [mirlaw::unit_pairs $kit $device [dict get $device areas]]
set currents [lmap current [dict get $device currents] {mirlaw::spice_number $current}]
set folder [file join $root build bench $kit_name $name]
file delete -force $folder
file mkdir $folder

# One process
set start [clock milliseconds]
mirlaw::run_ngspice $kit $folder one [mirlaw::mismatch_deck $kit $device $name $units $currents $samples 1] 0
set one [expr {([clock milliseconds] - $start) / 1000.0}]

# One launch per sample
set start [clock milliseconds]
for {set sample 1} {$sample <= $samples} {incr sample} {
    mirlaw::run_ngspice $kit $folder each [mirlaw::mismatch_deck $kit $device $name $units $currents 1 $sample] 0
}
set each [expr {([clock milliseconds] - $start) / 1000.0}]

puts [format "%s %s, %d samples of %d currents and %d areas" $kit_name $name $samples [llength $currents] [llength $units]]
puts [format "  one process (mc_source):    %6.1f s, %.2f samples/s" $one [expr {$samples / $one}]]
puts [format "  one launch per sample:      %6.1f s, %.2f samples/s" $each [expr {$samples / $each}]]
