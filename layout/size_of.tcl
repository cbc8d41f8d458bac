# Prints one provisional size of a kit: tclsh layout/size_of.tcl KIT KEY
namespace eval mirlaw {}
source [file join [file dirname [info script]] [lindex $argv 0].tcl]
puts [dict get $mirlaw::sizes [lindex $argv 1]]
