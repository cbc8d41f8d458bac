# SELF-TEST
# Before a fit is trusted, the law-of-area arithmetic must reproduce the
# reference thesis (section 5.9.3): the factor sqrt(1440/166) and the scaled
# pMOS table rebuilt from the measured one, and a synthetic set of known A
# must be recovered.

proc mirlaw::read_thesis_table {path} {
    if {![file exists $path]} {
        error "thesis table $path not found"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    foreach line $lines {
        if {[string match "#*" $line] || [string match "Current Level*" $line]} {
            continue
        }
        set fields [split $line \t]
        set chip [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {![string match "chip*" $chip] || [llength $values] != 5} {
            error "$path: unreadable row '$line'"
        }
        foreach value $values {
            if {![regexp {^\$?\s*([0-9]\.[0-9]+)e([-+][0-9]+)\s*\$?$} $value]} {
                error "$path: unreadable value '$value'"
            }
        }
        dict set rows $chip [lmap value $values {string trim $value " \$"}]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Half a unit in the last printed digit of a value such as 1.11e+01.
proc mirlaw::rounding {text} {
    regexp {^[0-9]\.([0-9]+)e([-+][0-9]+)$} $text -> digits exponent
    return [expr {0.5 * 10.0 ** ($exponent - [string length $digits])}]
}

proc mirlaw::selftest {{folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root tests fixtures]
    }
    set factor [expr {1.0 / [scale_sigma 1.0 166 1440]}]
    if {abs($factor - 2.9453) > 0.00005} {
        error "self-test: the area factor is $factor, the thesis gives 2.9453"
    }

    set measured [read_thesis_table [file join $folder thesis_pmos_measured.txt]]
    set scaled [read_thesis_table [file join $folder thesis_pmos_scaled.txt]]
    if {[lsort [dict keys $measured]] ne [lsort [dict keys $scaled]]} {
        error "self-test: the two thesis tables have different chips"
    }
    # Table 5.5 prints 3.56 for chip3 at 1 nA, where 10.8 / 2.9453 = 3.67.
    # Every other cell agrees within the printed rounding, so that one cell is
    # held as a misprint of the thesis, and the self-test fails if any other
    # cell disagrees or if that one starts to agree.
    set misprints {{chip3 1nA}}
    set currents {1nA 10nA 100nA 1uA 10uA}
    set cells 0
    set outside {}
    foreach chip [dict keys $measured] {
        foreach small [dict get $measured $chip] large [dict get $scaled $chip] current $currents {
            set rebuilt [scale_sigma $small 166 1440]
            set allowed [expr {[rounding $small] / $factor + [rounding $large]}]
            if {abs($rebuilt - $large) > $allowed} {
                lappend outside [list $chip $current]
            }
            incr cells
        }
    }
    if {$outside ne $misprints} {
        error "self-test: cells off the thesis's scaled table beyond rounding: [list $outside], expected [list $misprints]"
    }

    set known 3.0
    set points [lmap area {25 100 400} {list $area [expr {$known / sqrt($area)}]}]
    set fit [fit_area $points]
    if {abs([dict get $fit A] - $known) > 1e-9 || ![follows_area_law $fit]} {
        error "self-test: a synthetic set of A = $known fits as A = [dict get $fit A]"
    }
    return [dict create factor $factor cells $cells misprints $misprints]
}
