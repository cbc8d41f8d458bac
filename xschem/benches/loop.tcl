#!/usr/bin/env tclsh
# Loop probe bench, run by signoff once per corner and sample:
#     tclsh xschem/benches/loop.tcl KIT CELL
# It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
# prints pm_deg, gain_db and ugf_hz.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require mirlaw

if {[llength $argv] != 2} {
    puts stderr "usage: loop.tcl KIT CELL"
    exit 2
}
lassign $argv kit_name cell
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "loop: $name is not set"
        exit 2
    }
}
if {[catch {
    set kit [mirlaw::kit $kit_name]
    set result [mirlaw::loop::probe $kit $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cell G $env(SIGNOFF_DIR) \
        [mirlaw::core_state xdut \$temp]]
} message]} {
    puts stderr "loop: $message"
    exit 1
}
foreach key {pm_deg gain_db ugf_hz} {
    puts [format "%s = %.6g" $key [dict get $result $key]]
}
