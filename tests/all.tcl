# Runs every tests/*.test file in this interpreter. A failing test that is
# listed as a mirlaw:miss row in signoff/pending is reported and does not
# fail the run; a listed miss whose test did not run or passed fails it.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
configure -verbose {} -testdir $here
source [file join $here misses.tcl]

# Each test goes through this wrapper, which keeps the names of the tests
# that ran and of those that failed.
set ::failed_tests {}
set ::run_tests {}
rename ::test {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    set skipped $::tcltest::numTests(Skipped)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Skipped) == $skipped} {
        lappend ::run_tests $name
    }
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_tests $name
    }
}

# An optional argument names the one test file to run.
set pattern *.test
if {[llength $argv] > 0} {
    set pattern [lindex $argv 0].test
}
foreach file [lsort [glob -directory $here $pattern]] {
    source $file
}

# KNOWN MISSES
set pending [open [file join $::root signoff pending]]
set misses [mirlaw_misses [read $pending]]
close $pending

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unlisted 0
foreach name [lsort $::failed_tests] {
    if {$name in $misses} {
        puts "miss: $name (listed in signoff/pending)"
    } else {
        puts "FAILED: $name"
        incr unlisted
    }
}
# A listed miss must name a test of the full run that failed: a row whose
# test did not run, or passed, is stale and fails the run.
if {$pattern eq "*.test"} {
    foreach name [mirlaw_stale_misses $misses $::run_tests $::failed_tests] {
        puts "STALE: mirlaw:miss:$name in signoff/pending [expr {$name in $::run_tests ? {passed} : {names no test that ran}}]"
        incr unlisted
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
