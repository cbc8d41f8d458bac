# The listed misses of signoff/pending against the tests of a run, for
# tests/all.tcl and its own test file.

# The names of the mirlaw:miss rows of a pending list's text
proc mirlaw_misses {text} {
    set misses {}
    foreach line [split $text \n] {
        if {[regexp {^mirlaw:miss:(\S+)} $line -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    return $misses
}

# The listed misses whose test did not run or did not fail
proc mirlaw_stale_misses {misses run failed} {
    set stale {}
    foreach name $misses {
        if {$name ni $run || $name ni $failed} {
            lappend stale $name
        }
    }
    return $stale
}
