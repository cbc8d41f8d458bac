# LAW OF AREA

# Sigma of a device of one area scaled to another, by the law of area.
proc mirlaw::scale_sigma {sigma area_from area_to} {
    if {$area_from <= 0 || $area_to <= 0} {
        error "areas must be positive: $area_from, $area_to"
    }
    return [expr {$sigma * sqrt(double($area_from) / $area_to)}]
}

# Fits sigma = A / sqrt(WL) through the origin by least squares, from a list
# of {area sigma} points (area WL in um2). Returns A, the free-intercept line
# sigma = intercept + slope / sqrt(WL), the RMS residual of the fit through
# the origin and the exponent of sigma against area on log axes (-0.5 under
# the law of area).
proc mirlaw::fit_area {points} {
    if {[llength $points] < 2} {
        error "a fit needs at least two points, got [llength $points]"
    }
    set xs {}
    set ys {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point is an area and a sigma: '$point'"
        }
        lassign $point area sigma
        if {![string is double -strict $area] || ![string is double -strict $sigma] || $area <= 0 || $sigma < 0} {
            error "not an area and a sigma: '$point'"
        }
        lappend xs [expr {1.0 / sqrt($area)}]
        lappend ys $sigma
    }
    if {[llength [lsort -unique -real $xs]] < 2} {
        error "a fit needs at least two different areas"
    }

    # Through the origin
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $xs y $ys {
        set sum_xy [expr {$sum_xy + $x * $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    set coefficient [expr {$sum_xy / $sum_xx}]
    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($y - $coefficient * $x) ** 2}]
    }
    set residual [expr {sqrt($squares / [llength $xs])}]

    # Free intercept
    set count [llength $xs]
    lassign [line_fit $xs $ys] slope intercept

    # Exponent on log axes
    set exponent nan
    if {[tcl::mathfunc::min {*}$ys] > 0} {
        set exponent [lindex [line_fit [lmap point $points {expr {log([lindex $point 0])}}] \
            [lmap y $ys {expr {log($y)}}]] 0]
    }
    return [dict create A $coefficient intercept $intercept slope $slope \
        residual $residual exponent $exponent points $count]
}

# Least-squares line y = slope x + intercept; returns slope and intercept.
proc mirlaw::line_fit {xs ys} {
    set mean_x [mean $xs]
    set mean_y [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# True where the exponent on log axes is within 0.2 of the law of area.
proc mirlaw::follows_area_law {fit} {
    set exponent [dict get $fit exponent]
    return [expr {$exponent eq "nan" ? 0 : abs($exponent + 0.5) <= 0.2}]
}
