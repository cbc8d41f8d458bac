# BENCH CONTROL CODE
# The xhigh_po model turns to negative resistance at large voltages, so an
# operating point can land on a false solution with nets far outside the
# rails. Every point that a bench solves is held net by net between -0.1 V
# and the supply plus 0.1 V. A point outside is solved again by source
# stepping, and a point still outside gives no figure.

namespace eval mirlaw {
    # Nets of the block that the benches hold within the rails
    variable block_nets {a b e2 at bt g nb tb t y x s5 sn su1 su2 sd sh}
}

# An ngspice expression that counts the listed voltages outside the rails
# of a supply (a vector name or a number).
proc mirlaw::rails_count {voltages supply} {
    set terms {}
    foreach voltage $voltages {
        lappend terms "($voltage lt -0.1) + ($voltage gt $supply + 0.1)"
    }
    return [join $terms " + "]
}

# Control lines that solve an operating point and leave in `out` the number
# of voltages outside the rails. The first solve skips the plain Newton
# start (noopiter, set once by rails_setup), because from the node guesses
# it can step a resistor body so far that the model's power term overflows
# and ngspice stops with an error. The second solve turns gmin stepping
# off, which leaves source stepping.
# With keep, a solve that needed the second try leaves gmin stepping off,
# so that an ac or noise analysis after it solves along the same path.
proc mirlaw::guarded_op {voltages supply {keep 0}} {
    set count [rails_count $voltages $supply]
    set text "op\nlet out = $count\nif out > 0\noption gminsteps=0\nop\nlet out = $count\n"
    if {!$keep} {
        append text "option gminsteps=1\n"
    }
    append text "end\n"
    return $text
}

# A guarded operating point that the bench cannot do without.
proc mirlaw::required_op {voltages supply {keep 0}} {
    set text [guarded_op $voltages $supply $keep]
    append text "if out > 0\necho mirlaw: the operating point stays outside the rails\nquit 1\nend\n"
    return $text
}

proc mirlaw::rails_setup {} {
    return "set num_threads=1\noption noopiter\n"
}

# The block's nets as bench voltages, the output at the top level.
proc mirlaw::bench_voltages {instance nets output} {
    set voltages [lmap net $nets {string cat "v($instance.$net)"}]
    lappend voltages "v($output)"
    return $voltages
}

# A .nodeset line from the kit's guesses; vdd in a guess becomes the
# bench's supply parameter.
proc mirlaw::nodeset_line {instance guesses} {
    set items {}
    dict for {net value} $guesses {
        if {[string match *vdd* $value]} {
            set value "{$value}"
        }
        lappend items "v($instance.$net)=$value"
    }
    return ".nodeset [join $items]"
}

# BENCHES
# Each returns the control lines of one bench. A bench that cannot give a
# figure says why and quits with status 1, which voids the run.

proc mirlaw::bench_dc {voltages supply vref} {
    set text [rails_setup]
    append text [required_op $voltages $supply]
    append text "let vref = v(vref)\nlet vref_err_pct = (v(vref) / $vref - 1) * 100\nlet idd_ua = -i(vdd) * 1e6\n"
    append text "print vref vref_err_pct idd_ua\n"
    return $text
}

# Box method over -40 to 125 C in 5 C steps.
proc mirlaw::bench_tc {voltages supply} {
    set temperatures {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        lappend temperatures $temperature
    }
    set text [rails_setup]
    append text "let vrefs = vector([llength $temperatures])\nlet index = 0\nlet bad = 0\n"
    append text "foreach temperature $temperatures\noption temp = \$temperature\n"
    append text [guarded_op $voltages $supply]
    append text "if out > 0\nlet bad = bad + 1\necho mirlaw: outside the rails at \$temperature C\nelse\nlet vrefs\[index\] = v(vref)\nend\n"
    append text "let index = index + 1\nend\n"
    append text "if bad > 0\nquit 1\nend\n"
    append text "let tc_ppm = (maximum(vrefs) - minimum(vrefs)) / mean(vrefs) / 165 * 1e6\nprint tc_ppm\n"
    return $text
}

# One operating point per supply value from 2.0 to 3.6 V in 20 mV steps.
proc mirlaw::bench_line {voltages} {
    set points 81
    set text [rails_setup]
    append text "let vrefs = vector($points)\nlet index = 0\nlet bad = 0\n"
    append text "while index < $points\nlet supply = 2.0 + 0.02 * index\nalter vdd dc = \$&supply\n"
    append text [guarded_op $voltages supply]
    append text "if out > 0\nlet bad = bad + 1\necho mirlaw: outside the rails at \$&supply V\nelse\nlet vrefs\[index\] = v(vref)\nend\n"
    append text "let index = index + 1\nend\n"
    append text "if bad > 0\nquit 1\nend\n"
    append text "let reg_mv_per_v = (maximum(vrefs) - minimum(vrefs)) / 1.6 * 1e3\nprint reg_mv_per_v\n"
    return $text
}

# A small-signal bench: the analysis around a guarded operating point,
# whose solver settings it keeps, and one figure that must lie above a
# floor. A nan fails the comparison too.
proc mirlaw::small_signal_bench {voltages supply analysis figure floor message} {
    set text [rails_setup]
    append text [required_op $voltages $supply 1]
    append text "$analysis\nif $figure > $floor\nprint $figure\nelse\necho mirlaw: $message\nquit 1\nend\n"
    return $text
}

# VREF against an ac source of 1 V on the supply, at 1 kHz.
proc mirlaw::bench_psrr {voltages supply} {
    return [small_signal_bench $voltages $supply "ac lin 1 1e3 1e3\nlet psrr_1k_db = -db(v(vref))" \
        psrr_1k_db -1e3 "no supply rejection figure"]
}

# Output noise at VREF integrated from 0.1 to 10 Hz. The kit can give a
# device negative thermal noise, so a figure that is not a positive number
# voids the run.
proc mirlaw::bench_noise {voltages supply} {
    return [small_signal_bench $voltages $supply \
        "noise v(vref) vdd dec 20 0.1 10\nsetplot noise2\nlet vn_uvrms = onoise_total * 1e6" \
        vn_uvrms 0 "output noise is not a positive number"]
}
