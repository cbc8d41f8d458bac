# SPECIFICATION AND TABLES

proc mirlaw::read_spec {path kit_name} {
    if {![file exists $path]} {
        error "spec $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set spec [spec_data $text "spec $path"]
    if {![dict exists $spec $kit_name]} {
        error "spec $path has no entry for $kit_name"
    }
    set entry [dict get $spec $kit_name]
    if {[catch {dict size $entry}]} {
        error "spec $path: the entry of $kit_name is garbled"
    }
    set keys {vref branch_current ratio sigma_pct area_limit supply temperatures}
    foreach key [dict keys $entry] {
        if {$key ni $keys} {
            error "spec $path: unknown key $key for $kit_name; known: [join $keys {, }]"
        }
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "spec $path lacks $key for $kit_name"
        }
    }

    # Single values
    foreach key {vref sigma_pct area_limit} {
        if {![is_positive [dict get $entry $key]]} {
            error "spec $path: $key of $kit_name is '[dict get $entry $key]', not a positive number"
        }
    }
    if {[dict get $entry vref] >= 1.0} {
        error "spec $path: vref of $kit_name is [dict get $entry vref] V, and the reference must stay below 1 V"
    }
    set ratio [dict get $entry ratio]
    if {![string is digit -strict $ratio] || [string index $ratio 0] eq "0" || $ratio < 2} {
        error "spec $path: ratio of $kit_name is '$ratio', not a count of emitters of at least 2"
    }
    set current [dict get $entry branch_current]
    if {[catch {spice_number $current} value] || $value <= 0} {
        error "spec $path: branch_current of $kit_name is '$current', not a positive current (such as 0.8u)"
    }
    dict set entry branch_current $value

    # Ranges
    foreach key {supply temperatures} unit {V C} {
        set range [dict get $entry $key]
        if {[catch {llength $range} count] || $count != 2
                || ![is_number [lindex $range 0]] || ![is_number [lindex $range 1]]} {
            error "spec $path: $key of $kit_name is '$range', not two numbers in $unit"
        }
        lassign $range low high
        if {$low >= $high} {
            error "spec $path: $key of $kit_name runs from $low to $high $unit, and the first must be the lower"
        }
    }
    if {[lindex [dict get $entry supply] 0] <= 0} {
        error "spec $path: supply of $kit_name starts at [lindex [dict get $entry supply] 0] V, not above zero"
    }
    if {[lindex [dict get $entry temperatures] 0] <= -273.15} {
        error "spec $path: temperatures of $kit_name start at [lindex [dict get $entry temperatures] 0] C, below absolute zero"
    }
    return $entry
}

# The spec is data, never run: comment lines, then each kit's name and its
# entry of keys and values in braces. A character that Tcl would take for a
# command, a variable or an escape is refused with its line, and so is a
# brace left open or closed twice.
proc mirlaw::spec_data {text label} {
    set lines [split $text \n]
    set data {}
    set depth 0
    set opened 0
    set number 0
    foreach line $lines {
        incr number
        if {[string index [string trimleft $line] 0] eq "#" && $depth == 0} {
            lappend data ""
            continue
        }
        foreach character {\[ \] \$ \\ \;} name {"\[" "\]" "\$" "a backslash" ";"} {
            if {[string first $character $line] >= 0} {
                error "$label, line $number: $name would make Tcl run or substitute something; the spec holds values only"
            }
        }
        if {$depth == 0 && [regexp {^\s*dict\s} $line]} {
            error "$label, line $number: 'dict' is a command; write each kit as its name and its entry in braces"
        }
        foreach character [split $line ""] {
            if {$character eq "\{"} {
                if {$depth == 0} {
                    set opened $number
                }
                incr depth
            } elseif {$character eq "\}"} {
                incr depth -1
                if {$depth < 0} {
                    error "$label, line $number: a closing brace that no brace opened"
                }
            }
        }
        lappend data $line
    }
    if {$depth > 0} {
        error "$label, line $opened: the brace opened here is not closed"
    }
    set data [join $data \n]
    if {[catch {llength $data} count] || $count % 2 != 0} {
        error "$label: the spec is not pairs of a kit's name and its entry"
    }
    return $data
}

proc mirlaw::load_table {kit_name device} {
    variable root
    return [read_table [file join $root tables $kit_name $device.tcl]]
}

# A fitted coefficient (figure didi or dv) at a current, interpolated on a
# log scale of current between the table's currents.
proc mirlaw::coefficient {table figure current} {
    set points {}
    dict for {key entry} [dict get $table currents] {
        lappend points [list $key [dict get $entry $figure A]]
    }
    set points [lsort -real -index 0 $points]
    if {$current <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$current >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$current >= $x0 && $current <= $x1} {
            set t [expr {log($current / $x0) / log($x1 / $x0)}]
            return [expr {$y0 + $t * ($y1 - $y0)}]
        }
    }
}


# HAND EQUATIONS

# RA/R0 for a zero temperature coefficient: the CTAT slope of VBE (V/K, the
# secant over the range) against the PTAT slope (k/q) ln(ratio).
proc mirlaw::zero_tc_ratio {slope ratio} {
    if {$slope >= 0 || $ratio <= 1} {
        error "a zero-TC ratio needs a falling VBE and an emitter ratio above 1"
    }
    return [expr {-$slope / (1.380649e-23 / 1.602176634e-19 * log($ratio))}]
}

# A pole in Hz of a transconductance against a capacitance.
proc mirlaw::pole {gm capacitance} {
    return [expr {$gm / (2 * 3.141592653589793 * $capacitance)}]
}

# The shunt capacitor at the first-stage output that puts the loop's unity
# gain at half the G pole: the loop gain there is gm1 / (2 pi f C_X) times
# the second stage's gain to G and the core's gain from G back to the taps.
proc mirlaw::shunt_capacitor {gm1 stage_gain core_gain pole_g} {
    return [expr {$gm1 * $stage_gain * $core_gain / (2 * 3.141592653589793 * 0.5 * $pole_g)}]
}

proc mirlaw::nearest {table value} {
    set best ""
    foreach key [dict keys $table] {
        if {$best eq "" || abs(log($key / $value)) < abs(log($best / $value))} {
            set best $key
        }
    }
    return $best
}

