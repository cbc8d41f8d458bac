# STRUCTURE CHECK

set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set cases [file join $::root build tests cases]

# Runs the check and returns its exit status and its output.
proc structure {kind cell file args} {
    global python cases
    set path [file join $cases $file]
    set status [catch {
        exec $python [file join $::root rules structure.py] --kit sky130A --kind $kind \
            --cell $cell {*}$args $path 2>@1
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    } else {
        set code 0
    }
    return [list $code $output]
}

proc verdict {result} {
    lassign $result code output
    return [list [expr {$code == 0 ? "pass" : "fail"}] [lindex [split $output \n] end]]
}

test structure-array-complete {a complete 5x5 array passes} -body {
    verdict [structure array bjt_array array_complete.gds]
} -result {pass {structure: PASS bjt_array}}

test structure-row-complete {a row with both end dummies passes} -body {
    verdict [structure row mirror row_complete.gds]
} -result {pass {structure: PASS mirror}}

test structure-ring-gap {a guard ring cut by one database unit fails} -body {
    lassign [structure array bjt_array array_ring_gap.gds] code output
    list $code [regexp {guard ring open or missing} $output]
} -result {1 1}

test structure-dummy-left {15 dummies fail, the left one missing} -body {
    lassign [structure array bjt_array array_dummy_left.gds] code output
    list $code [regexp {dummies 15 of 16} $output] [regexp {dummy missing at column 0 row 2} $output]
} -result {1 1 1}

test structure-dummy-top {15 dummies fail, the top one missing} -body {
    lassign [structure array bjt_array array_dummy_top.gds] code output
    list $code [regexp {dummy missing at column 2 row 4} $output]
} -result {1 1}

test structure-q2-dropped {an array lacking one Q2 cell fails} -body {
    lassign [structure array bjt_array array_q2_dropped.gds] code output
    list $code [regexp {active 8 of 9} $output] [regexp {active device missing at column 1 row 1} $output]
} -result {1 1 1}

test structure-q1-dropped {an array lacking its Q1 cell fails} -body {
    lassign [structure array bjt_array array_q1_dropped.gds] code output
    list $code [regexp {active device missing at column 2 row 2} $output]
} -result {1 1}

test structure-row-left {a row whose left end is an active finger fails} -body {
    lassign [structure row mirror row_left_active.gds] code output
    list $code [regexp {left active, right dummy} $output] [regexp {no dummy at its left end} $output]
} -result {1 1 1}

test structure-row-right {a row whose right end is an active finger fails} -body {
    lassign [structure row mirror row_right_active.gds] code output
    list $code [regexp {left dummy, right active} $output] [regexp {no dummy at its right end} $output]
} -result {1 1 1}

test structure-missing-file {a missing layout fails} -body {
    lassign [structure array bjt_array no_such_file.gds] code output
    list $code [regexp {no such file} $output]
} -result {2 1}

test structure-garbled-file {a garbled layout fails} -body {
    lassign [structure array bjt_array garbled.gds] code output
    list $code [regexp {unreadable} $output]
} -result {2 1}

test structure-cell-not-found {a layout without the expected cell fails} -body {
    lassign [structure array bjt_array array_renamed.gds] code output
    list $code [regexp {cell bjt_array not found} $output]
} -result {2 1}

test structure-unknown-kit {an unknown kit fails and names the known ones} -body {
    set status [catch {
        exec $python [file join $::root rules structure.py] --kit nokit --kind array \
            --cell bjt_array [file join $cases array_complete.gds] 2>@1
    } output]
    list $status [regexp {unknown kit nokit; known: sky130A} $output]
} -result {1 1}

test structure-wrong-units {the complete array read as 4 devices per cell fails} -body {
    lassign [structure array bjt_array array_complete.gds --units 4] code output
    list $code [regexp {expected 8x8} $output]
} -result {1 1}

# Hand count: a 5x5 grid around a 3x3 block of cells of one device each
# leaves 5 * 5 - 3 * 3 = 16 dummies and 9 active devices.
test structure-hand-count {the counts of the complete array agree with a hand count} -body {
    lassign [structure array bjt_array array_complete.gds] code output
    regexp {active (\d+) of \d+, dummies (\d+) of} $output -> active dummies
    list $active $dummies
} -result [list [expr {3 * 3}] [expr {5 * 5 - 3 * 3}]]
