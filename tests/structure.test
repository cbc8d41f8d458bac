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

test structure-row-complete {the built mirror, every row with both end dummies, passes} -body {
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

# CENTROID OF THE MIRROR

# Offsets of the three centroids from the centre, in gate pitches.
proc offsets {output {digits 2}} {
    regexp {gate pitch (\S+) um} $output -> pitch
    set result {}
    foreach drain {A B VREF} {
        if {[regexp "\n\\S+: $drain \\d+ gates, centroid (\\S+) um in x and (\\S+) um in y" $output -> dx dy]} {
            lappend result $drain [format %.${digits}f [expr {$dx / $pitch}]] [format %.${digits}f [expr {$dy / $pitch}]]
        } else {
            lappend result $drain none
        }
    }
    return $result
}

test structure-centroid-built {the built mirror has one centroid for A, B and VREF in x and y} -body {
    lassign [structure row mirror row_complete.gds] code output
    list $code [offsets $output]
} -result {0 {A 0.00 0.00 B 0.00 0.00 VREF 0.00 0.00}}

test structure-centroid-row {a drawn row A B VREF VREF B A passes} -body {
    lassign [structure row mirror row_centroid.gds] code output
    list $code [offsets $output] [lindex [split $output \n] end]
} -result {0 {A 0.00 0.00 B 0.00 0.00 VREF 0.00 0.00} {structure: PASS mirror}}

# Four segments to a finger, so a pair is 8 gate pitches wide. In A B VREF,
# A and VREF sit one pair from the centre.
test structure-centroid-abc {a row of one pair per device, A B VREF, fails} -body {
    lassign [structure row mirror row_abc.gds] code output
    list $code [offsets $output] [regexp {A centroid \S+ um from the centre in x, more than a tenth of a pitch} $output] \
        [regexp {VREF centroid \S+ um from the centre in x} $output] [regexp {B centroid} $output]
} -result {1 {A -8.00 0.00 B 0.00 0.00 VREF 8.00 0.00} 1 1 0}

# Swapping the two end pairs moves A and B by half a pair each.
test structure-centroid-swap-left {B A VREF VREF B A, two pairs swapped at the left end, fails} -body {
    lassign [structure row mirror row_swap_left.gds] code output
    list $code [offsets $output] [regexp {A centroid \S+ um from the centre in x} $output] \
        [regexp {B centroid \S+ um from the centre in x} $output] [regexp {VREF centroid} $output]
} -result {1 {A 4.00 0.00 B -4.00 0.00 VREF 0.00 0.00} 1 1 0}

test structure-centroid-swap-right {A B VREF VREF A B, two pairs swapped at the right end, fails} -body {
    lassign [structure row mirror row_swap_right.gds] code output
    list $code [offsets $output] [regexp {A centroid \S+ um from the centre in x} $output] \
        [regexp {B centroid \S+ um from the centre in x} $output] [regexp {VREF centroid} $output]
} -result {1 {A -4.00 0.00 B 4.00 0.00 VREF 0.00 0.00} 1 1 0}

# The bound is a tenth of the gate pitch. The drawn cases sit just inside and
# just outside it.
test structure-centroid-bound-inside {A's centroid 0.095 gate pitches off passes} -body {
    lassign [structure row mirror row_wider_inside.gds] code output
    set offset [lindex [offsets $output 3] 1]
    list $code [expr {$offset < -0.09 && $offset > -0.1}]
} -result {0 1}

test structure-centroid-bound-outside {A's centroid 0.106 gate pitches off fails} -body {
    lassign [structure row mirror row_wider_outside.gds] code output
    set offset [lindex [offsets $output 3] 1]
    list $code [expr {$offset < -0.1 && $offset > -0.11}] \
        [regexp {A centroid \S+ um from the centre in x, more than a tenth of a pitch} $output]
} -result {1 1 1}

# The bound in y is a tenth of the row pitch. Two rows A B VREF VREF B A,
# with A's gates in the upper row shortened from the top so that A's
# centroid sits 0.09 and 0.11 row pitches below the centre, and untrimmed.
proc y_offset {output drain} {
    regexp {row pitch (\S+) um} $output -> pitch
    if {![regexp "\n\\S+: $drain \\d+ gates, centroid \\S+ um in x and (\\S+) um in y" $output -> dy]} {
        return none
    }
    format %.3f [expr {$dy / $pitch}]
}

test structure-rows-centred {two centred rows pass with every centroid at the centre in y} -body {
    lassign [structure row mirror rows_centred.gds] code output
    list $code [y_offset $output A] [y_offset $output B] [y_offset $output VREF]
} -result {0 0.000 0.000 0.000}

test structure-rows-bound-inside {A's centroid 0.09 row pitches low passes} -body {
    lassign [structure row mirror rows_low_inside.gds] code output
    list $code [y_offset $output A] [y_offset $output B]
} -result {0 -0.090 0.000}

test structure-rows-bound-outside {A's centroid 0.11 row pitches low fails in y} -body {
    lassign [structure row mirror rows_low_outside.gds] code output
    list $code [y_offset $output A] [regexp {A centroid \S+ um from the centre in y, more than a tenth of a pitch} $output] \
        [regexp {centre in x} $output]
} -result {1 -0.110 1 0}

test structure-centroid-no-fingers {a row whose VREF bus reaches no finger fails} -body {
    lassign [structure row mirror row_no_fingers.gds] code output
    list $code [regexp {VREF has no fingers} $output]
} -result {1 1}

test structure-centroid-label-missing {the built mirror without its VREF label fails} -body {
    lassign [structure row mirror row_label_missing.gds] code output
    list $code [regexp {no label VREF on any net} $output] [regexp {VREF has no fingers} $output]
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
