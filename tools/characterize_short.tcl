#!/usr/bin/env tclsh
# Short characterize run held against the committed table:
#     tclsh tools/characterize_short.tcl KIT DEVICE SAMPLES SEED

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require mirlaw

lassign $argv kit device samples seed
set committed [mirlaw::read_table [file join $root tables $kit $device.tcl]]
set out [file join $root build short $kit $device.tcl]
file delete $out
set status [catch {
    exec [file join $root bin mirlaw] characterize -kit $kit -dev $device \
        -currents [dict keys [dict get $committed currents]] \
        -areas [lmap unit [dict get $committed units] {dict get $unit area}] \
        -samples $samples -seed $seed -out $out 2>@1
} output]
puts $output
if {$status} {
    puts "short run of $kit $device: FAIL, characterize failed"
    exit 1
}
set result [mirlaw::compare_tables $committed [mirlaw::read_table $out]]
foreach row [dict get $result rows] {
    lassign $row current area figure ratio ok
    puts [format "  %8s A  %9.2f um2  %-4s  ratio %.3f  %s" $current $area $figure $ratio [expr {$ok ? "within" : "OUTSIDE"}]]
}
puts [format "short run of %s %s: %s (%d samples against %d, ratios allowed %.3f to %.3f)" \
    $kit $device [expr {[dict get $result pass] ? "PASS" : "FAIL"}] $samples \
    [dict get $committed samples] [dict get $result low] [dict get $result high]]
exit [expr {![dict get $result pass]}]
