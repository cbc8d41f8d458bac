# AREA ESTIMATE
# Every device of the block at the density measured on a landed cell (the
# MOS density on the mirror cell, the bipolar density on bjt_array: the
# cell's area over the square of its units' pitch), the
# resistors at an allowance for their dummies and spacing, C_X over the
# resistor array where it fits there at the footprint density of a stacked
# probe array (2.8 fF/um2 through signoff's drc, lvs and pex), and a share
# for routing.

proc mirlaw::area_estimate {kit design} {
    set block [dict get $kit block]
    set densities [dict get $block densities]
    set segment [dict get $block segment]
    set fixed [dict get $block fixed]
    set mirror [dict get $design mirror]
    set stack [expr {[dict get $mirror segments] * $segment}]

    # Gate areas
    set parts [dict create]
    dict set parts mirror [expr {3 * [dict get $mirror width] * $stack}]
    dict set parts "MPD, MPL and start-up copies" [expr {[dict get $design mpd width] * [dict get $design mpd length] \
        + ([dict get $design mpl_width] + [dict get $design msc_width] + [dict get $design msh_width]) * $stack}]
    dict set parts pair [expr {2 * [dict get $design pair width] * [dict get $design pair length]}]
    set load [dict get $design load]
    dict set parts load [expr {2 * [dict get $load width] * [dict get $load length] * [dict get $load segments]}]
    set others 0.0
    foreach role {mn5 tail tail_bias bias_sink bias_sink} {
        set size [dict get $design $role]
        set others [expr {$others + [dict get $size width] * [dict get $size length]}]
    }
    dict set parts "MN5, tail and bias" $others
    set startup 0.0
    foreach role {pull_up pull_up pull_up sense_switch pull_down hysteresis_switch x_charge} {
        set size [dict get $fixed $role]
        set startup [expr {$startup + [dict get $size width] * [dict get $size length]}]
    }
    dict set parts "start-up switches" $startup

    set estimate [dict create]
    dict for {name gate} $parts {
        dict set estimate $name [expr {[dict get $densities mos] * $gate}]
    }

    # Bipolar array with its dummy ring, at the pitch of the units and the
    # density of the landed bjt_array over that square (its guard ring and
    # pins)
    set side [expr {3 * round(sqrt([dict get $design units])) + 2}]
    set pitch [dict get $block bipolar_pitch]
    dict set estimate bipolar [expr {[dict get $densities bipolar] * ($side * $pitch) ** 2}]

    # Resistors, then C_X over them where it fits
    set resistors 0.0
    foreach resistor [dict values [dict get $design resistors]] {
        set resistors [expr {$resistors + [dict get $resistor area]}]
    }
    foreach key {rs5 rsu} {
        set resistors [expr {$resistors + [dict get $design $key area]}]
    }
    set resistors [expr {[dict get $densities resistor] * $resistors}]
    dict set estimate resistors $resistors
    set cx [dict get $design cx]
    set capacitor [expr {[dict get $cx capacitance] / ([dict get $block capacitor footprint_density] * 1e-15)}]
    set over [expr {$capacitor <= $resistors}]
    dict set estimate C_X [expr {$over ? 0.0 : $capacitor - $resistors}]

    set sum [tcl::mathop::+ {*}[dict values $estimate]]
    dict set estimate routing [expr {[dict get $densities routing] * $sum}]
    return [dict create parts $estimate total [expr {$sum * (1.0 + [dict get $densities routing])}] \
        capacitor_area $capacitor capacitor_over $over]
}
