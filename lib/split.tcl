# LAW-OF-AREA SPLIT

# Spends area on the matched parts for a target sigma. Each part is a dict
# with name, coefficient K (sigma of its contribution times sqrt(area) of
# one device, % um) and devices (equal devices that each take that area).
# The sigma of the fixed sources (not sized by area) is taken off first.
# A part may carry max_area, the largest area of one of its devices.
# Returns per part the area of one device, the part's total area and its
# sigma, and the total area (sum of K_eff)^2 / sigma^2.
proc mirlaw::split_area {parts target_pct {fixed_pct 0.0}} {
    if {![string is double -strict $target_pct] || $target_pct <= 0} {
        error "the target sigma must be a positive number, got '$target_pct'"
    }
    set budget [expr {$target_pct ** 2 - $fixed_pct ** 2}]
    if {$budget <= 0} {
        error "the fixed sources alone ([format %.3f $fixed_pct] %) use up the target of $target_pct %"
    }
    set sum 0.0
    foreach part $parts {
        foreach key {name coefficient devices} {
            if {![dict exists $part $key]} {
                error "a part lacks its $key: $part"
            }
        }
        set coefficient [dict get $part coefficient]
        set devices [dict get $part devices]
        if {![string is double -strict $coefficient] || $coefficient < 0 \
                || ![string is integer -strict $devices] || $devices < 1} {
            error "part [dict get $part name] has a garbled coefficient or device count"
        }
        set sum [expr {$sum + sqrt($devices) * $coefficient}]
    }
    # A part whose device area would pass its own maximum is held at that
    # maximum, and the rest of the budget is split again among the others.
    foreach part $parts {
        if {[dict exists $part max_area]} {
            set effective [expr {sqrt([dict get $part devices]) * [dict get $part coefficient]}]
            set device [expr {$effective * $sum / $budget / [dict get $part devices]}]
            if {$device > [dict get $part max_area]} {
                set capped [dict get $part max_area]
                set sigma [expr {[dict get $part coefficient] / sqrt($capped)}]
                set others {}
                foreach other $parts {
                    if {[dict get $other name] ne [dict get $part name]} {
                        lappend others $other
                    }
                }
                set inner [split_area $others $target_pct [expr {sqrt($fixed_pct ** 2 + $sigma ** 2)}]]
                dict set inner parts [dict get $part name] [dict create device_area $capped \
                    part_area [expr {$capped * [dict get $part devices]}] sigma $sigma]
                dict set inner total [expr {[dict get $inner total] + $capped * [dict get $part devices]}]
                return $inner
            }
        }
    }
    set result [dict create total [expr {$sum ** 2 / $budget}] sigma_area [expr {sqrt($budget)}] parts {}]
    foreach part $parts {
        set effective [expr {sqrt([dict get $part devices]) * [dict get $part coefficient]}]
        set total [expr {$effective * $sum / $budget}]
        set device [expr {$total / [dict get $part devices]}]
        set sigma [expr {$device > 0 ? [dict get $part coefficient] / sqrt($device) : 0.0}]
        dict set result parts [dict get $part name] [dict create device_area $device \
            part_area $total sigma $sigma]
    }
    return $result
}

# Root sum of squares.
proc mirlaw::rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Fails where the estimate passes the limit.
proc mirlaw::check_area {estimate limit} {
    if {$estimate > $limit} {
        error "the area estimate [format %.0f $estimate] um2 exceeds the limit of $limit um2"
    }
    return $estimate
}
