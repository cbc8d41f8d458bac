# Runs every tests/*.test file in this interpreter. A failing test that is
# listed as a mirlaw:miss row in signoff/pending is reported and does not
# fail the run.

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
configure -verbose {} -testdir $here

# Each test goes through this wrapper, which keeps the names of the failures.
set ::failed_tests {}
rename ::test {}
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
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
set misses {}
set pending [open [file join $::root signoff pending]]
foreach line [split [read $pending] \n] {
    if {[regexp {^mirlaw:miss:(\S+)} $line -> name] && $name ne "*"} {
        lappend misses $name
    }
}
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
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
