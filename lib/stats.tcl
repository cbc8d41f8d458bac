# STATISTICS

proc mirlaw::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation, N - 1 in the denominator.
proc mirlaw::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma of $count values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Quantile of the chi-square distribution with the given degrees of freedom,
# by bisection on tcllib's distribution function
proc mirlaw::chi_square_quantile {probability freedom} {
    if {$probability <= 0.0 || $probability >= 1.0} {
        error "probability $probability outside (0, 1)"
    }
    if {$freedom <= 0} {
        error "chi-square with $freedom degrees of freedom"
    }
    package require math::statistics
    set low 0.0
    set high [expr {$freedom + 10.0 * sqrt(2.0 * $freedom) + 10.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[::math::statistics::cdf-chisquare $freedom $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Quantile of the standard normal distribution (Acklam's rational form).
# It stays by hand: tcllib's cdf-normal is good to about 5e-4 only (its
# quantile by bisection gave 1.96044 for 0.975, against 1.95996).
proc mirlaw::normal_quantile {probability} {
    if {$probability <= 0.0 || $probability >= 1.0} {
        error "probability $probability outside (0, 1)"
    }
    set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
    set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
    set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00}
    lassign $a a1 a2 a3 a4 a5 a6
    lassign $b b1 b2 b3 b4 b5
    lassign $c c1 c2 c3 c4 c5 c6
    lassign $d d1 d2 d3 d4
    set low 0.02425
    if {$probability < $low} {
        set q [expr {sqrt(-2 * log($probability))}]
        return [expr {((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
    }
    if {$probability > 1 - $low} {
        set q [expr {sqrt(-2 * log(1 - $probability))}]
        return [expr {-((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
    }
    set q [expr {$probability - 0.5}]
    set r [expr {$q * $q}]
    return [expr {((((($a1*$r+$a2)*$r+$a3)*$r+$a4)*$r+$a5)*$r+$a6)*$q / ((((($b1*$r+$b2)*$r+$b3)*$r+$b4)*$r+$b5)*$r+1)}]
}

# Interval of sample sigma over true sigma that holds with the given
# confidence for a sample of the given size.
proc mirlaw::sigma_interval {samples confidence} {
    set freedom [expr {$samples - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    return [list [expr {sqrt([chi_square_quantile $tail $freedom] / $freedom)}] \
        [expr {sqrt([chi_square_quantile [expr {1.0 - $tail}] $freedom] / $freedom)}]]
}
