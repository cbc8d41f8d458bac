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
# by bisection on its distribution function.
proc mirlaw::chi_square_quantile {probability freedom} {
    if {$probability <= 0.0 || $probability >= 1.0} {
        error "probability $probability outside (0, 1)"
    }
    if {$freedom <= 0} {
        error "chi-square with $freedom degrees of freedom"
    }
    set low 0.0
    set high [expr {$freedom + 10.0 * sqrt(2.0 * $freedom) + 10.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gamma_lower [expr {$freedom / 2.0}] [expr {$middle / 2.0}]] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Regularized lower incomplete gamma function P(a, x): a series below
# a + 1, a continued fraction above.
proc mirlaw::gamma_lower {a x} {
    if {$x <= 0.0} {
        return 0.0
    }
    set front [expr {exp(-$x + $a * log($x) - [log_gamma $a])}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-15} {
                break
            }
        }
        return [expr {$front * $sum}]
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1.0) < 1e-15} {
            break
        }
    }
    return [expr {1.0 - $front * $h}]
}

# Lanczos approximation of ln Gamma(a), for a > 0
proc mirlaw::log_gamma {a} {
    set coefficients {76.18009172947146 -86.50532032941677 24.01409824083091
        -1.231739572450155 0.1208650973866179e-2 -0.5395239384953e-5}
    set y $a
    set temporary [expr {$a + 5.5}]
    set temporary [expr {$temporary - ($a + 0.5) * log($temporary)}]
    set series 1.000000000190015
    foreach coefficient $coefficients {
        set y [expr {$y + 1.0}]
        set series [expr {$series + $coefficient / $y}]
    }
    return [expr {-$temporary + log(2.5066282746310005 * $series / $a)}]
}

# Quantile of the standard normal distribution (Acklam's rational form).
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
