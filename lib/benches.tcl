# BENCH CONTROL CODE
# The xhigh_po model turns to negative resistance at large voltages, so an
# operating point can land on a false solution with nets far outside the
# rails. Every point that a bench solves is held net by net between -0.1 V
# and the supply plus 0.1 V, and the core must be in its real state. A
# point that fails either is solved again by source stepping, and a point
# that still fails gives no figure.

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
# of voltages outside the rails (and of any extra terms). The first retry
# skips the plain Newton start and steps gmin down to 1e-15. The second steps the source alone, because gmin
# stepping under the kit's hsa mode ended on B at 3.19 V at
# ss_cold_2v0_rlow and 2.2 V, where source stepping found the true point.
# With keep, a solve that needed a retry keeps its settings, so that an ac
# or noise analysis after it linearises around the same point. out is set
# to 1 before each count, because ngspice goes on past a count that it
# cannot evaluate (a missing net, an unset variable) and would otherwise
# take the point for good.
proc mirlaw::guarded_op {voltages supply {keep 0} {extra ""}} {
    set count [rails_count $voltages $supply]
    if {$extra ne ""} {
        append count " + $extra"
    }
    set measure "let out = 1\nlet out = $count\n"
    set text "op\n${measure}if out > 0\noptran 0 1 1 1e-12 1e-11 0\noption gmin=1e-15\nop\n$measure"
    append text "if out > 0\noption gmin=1e-12 gminsteps=0\nop\n${measure}end\n"
    if {!$keep} {
        append text "option gmin=1e-12 gminsteps=10\n"
    }
    append text "end\n"
    return $text
}

# VREF far from its design value marks a point of no real state, for the
# headroom deck with its ideal amplifier. The benches judge the block by
# its core instead, because a false low-current state sat at VREF 0.31 V,
# inside this band.
proc mirlaw::vref_band {vref} {
    return "(v(vref) lt [expr {0.5 * $vref}]) + (v(vref) gt [expr {1.5 * $vref}])"
}

# An ngspice expression that counts the ways the core is off its real
# state, from node voltages alone so that it holds on an extracted
# netlist: the drop across R0 below half of VT ln 8 at the temperature in
# C (a number or a control variable), or the amplifier's inputs more than
# 20 mV apart. The real state drops the whole VT ln 8, 54 mV at 27 C.
proc mirlaw::core_state {instance temperature} {
    set per_kelvin [expr {0.5 * log(8.0) * 8.617333e-5}]
    set drop "(v($instance.b) - v($instance.e2))"
    set inputs "abs(v($instance.at) - v($instance.bt))"
    return "($drop lt $per_kelvin * ($temperature + 273.15)) + ($inputs gt 0.02)"
}

# A guarded operating point that the bench cannot do without.
proc mirlaw::required_op {voltages supply {keep 0} {extra ""}} {
    set text [guarded_op $voltages $supply $keep $extra]
    set reason [expr {$extra eq "" ? "outside the rails" : "outside the rails or off the real state"}]
    append text "if out > 0\necho mirlaw: the operating point stays $reason\nquit 1\nend\n"
    return $text
}

# A solve starts from the node guesses by plain Newton, then gmin and
# source stepping. The line bench skips the plain Newton start, because
# its first steps threw the xhigh_po body to 1e206 V at fs_cold_3v6_rhigh
# and 2.1 V, and ngspice reports that overflow as an error even when
# stepping then finds the point. The tc bench keeps it, because from a
# gmin-stepping start it failed at three corners. ngspice's last resort, a
# transient from the start that it reports as the operating point, is cut
# to 10 ps so that it fails with an error: at its default of 10 us it ended
# on states that were no operating point but lay inside the rails (VREF
# 2.86 V at ss_cold_2v0_rlow and 3.34 V, 0.395 V at fs, -40 C and 2.0 V).
proc mirlaw::rails_setup {{newton 1}} {
    return "set num_threads=1\noptran $newton 1 1 1e-12 1e-11 0\n"
}

# The block's nets as bench voltages, the output at the top level.
proc mirlaw::bench_voltages {instance nets output} {
    set voltages [lmap net $nets {string cat "v($instance.$net)"}]
    lappend voltages "v($output)"
    return $voltages
}

# A .nodeset line from the kit's guesses; vdd in a guess becomes the
# bench's supply parameter. Given slopes in V/K, a guess follows the
# parameter tguess, the temperature in C, from its value at 0 C. Given a
# factor, every guess is multiplied by that parameter.
proc mirlaw::nodeset_line {instance guesses {slopes ""} {factor ""}} {
    set items {}
    dict for {net value} $guesses {
        if {[dict exists $slopes $net]} {
            set value "$value + [dict get $slopes $net] * tguess"
        }
        if {$factor ne ""} {
            set value "$factor*($value)"
        }
        if {[regexp {[a-z*]} $value]} {
            set value "{$value}"
        }
        lappend items "v($instance.$net)=$value"
    }
    return ".nodeset [join $items]"
}

# BENCHES
# Each returns the control lines of one bench. A bench that cannot give a
# figure says why and quits with status 1, which voids the run.

proc mirlaw::bench_dc {instance voltages supply vref {idle ""}} {
    set text [rails_setup]
    append text [required_op $voltages $supply 0 [core_state $instance \$temp]]
    append text "let vref = v(vref)\nlet vref_err_pct = (v(vref) / $vref - 1) * 100\nlet idd_ua = -i(vdd) * 1e6\n"
    append text "print vref vref_err_pct idd_ua\n"

    # The headroom of MN5 and of the tail is read as node differences, not
    # from the devices, so that the figures survive extraction.
    append text "let mn5_vds_mv = (v($instance.g) - v($instance.s5)) * 1e3\n"
    append text "let tail_vsd_mv = ($supply - v($instance.t)) * 1e3\n"
    append text "print mn5_vds_mv tail_vsd_mv\n"

    # The start-up's idle current: the current of every start-up device
    # that draws from the supply, read from the devices, so only on the
    # schematic.
    if {$idle ne ""} {
        append text "let startup_idle_na = ([join [lmap probe $idle {string cat "abs($probe\[id\])"}] { + }]) * 1e9\n"
        append text "print startup_idle_na\n"
    }
    return $text
}

# The start-up's devices that draw from the supply, as device probes: the
# supply end of the pull-up chain (MSU3), each sense copy (MSC and MSH,
# stacks of the mirror's segments in series, read at their first segment,
# which every stack has) and the X charger MSX, whose drain is on the
# supply.
proc mirlaw::startup_supply_probes {kit instance} {
    set pfet [string tolower [dict get $kit devices [dict get $kit block pfet] subckt]]
    set nfet [string tolower [dict get $kit devices [dict get $kit block nfet] subckt]]
    set probes {}
    foreach device {xmsu3 xmsc.x1 xmsh.x1} {
        lappend probes "@m.$instance.$device.m$pfet"
    }
    lappend probes "@m.$instance.xmsx.m$nfet"
    return $probes
}

# Box method over -40 to 125 C in 5 C steps. The node guesses follow the
# temperature through tguess; reset takes its new value and clears the
# control options, which are set again.
proc mirlaw::bench_tc {instance voltages supply} {
    set temperatures {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        lappend temperatures $temperature
    }
    set text "set num_threads=1\n"
    append text [temperature_sweep $instance $voltages $supply $temperatures]
    append text "if bad > 0\nquit 1\nend\n"
    append text "let tc_ppm = (maximum(vrefs) - minimum(vrefs)) / mean(vrefs) / 165 * 1e6\nprint tc_ppm\n"
    return $text
}

# One guarded operating point per temperature into vrefs, with the count of
# points outside the rails or off the real state of the core in bad. A
# body given as extra runs before each point's reset.
proc mirlaw::temperature_sweep {instance voltages supply temperatures {extra ""}} {
    set text "let vrefs = vector([llength $temperatures])\nlet index = 0\nlet bad = 0\n"
    append text "foreach temperature $temperatures\n${extra}alterparam tguess = \$temperature\nreset\n"
    append text [rails_setup]
    append text "option temp = \$temperature\n"
    append text [guarded_op $voltages $supply 0 [core_state $instance \$temperature]]
    append text "if out > 0\nlet bad = bad + 1\necho mirlaw: outside the rails or off the real state of the core at \$temperature C\nelse\nlet vrefs\[index\] = v(vref)\nend\n"
    append text "let index = index + 1\nend\n"
    return $text
}

# One operating point per supply value from 2.0 to 3.6 V in 100 mV steps.
# The supply is the deck's parameter, so that the node guesses that follow
# it move with each step; reset takes the new value and clears the control
# options, which are set again. Each point is a fresh solve, and about one
# in a few hundred stopped on an overflow in the resistor model, so the
# sweep takes 17 points: VREF is smooth in the supply, and at 20 mV steps
# the figures agreed to 0.1 uV/V where both ran.
proc mirlaw::bench_line {instance voltages} {
    set points 17
    set text "set num_threads=1\n"
    append text "let vrefs = vector($points)\nlet index = 0\nlet bad = 0\n"
    append text "while index < $points\nlet supply = 2.0 + 0.1 * index\nalterparam vdd = \$&supply\nreset\n"
    append text [rails_setup 0]
    append text [guarded_op $voltages supply 0 [core_state $instance \$temp]]
    append text "if out > 0\nlet bad = bad + 1\necho mirlaw: outside the rails or off the real state of the core at \$&supply V\nelse\nlet vrefs\[index\] = v(vref)\nend\n"
    append text "let index = index + 1\nend\n"
    append text "if bad > 0\nquit 1\nend\n"
    append text "let reg_mv_per_v = (maximum(vrefs) - minimum(vrefs)) / 1.6 * 1e3\nprint reg_mv_per_v\n"
    return $text
}

# Start-up from every node at 0 V, first with the supply ramped from 0 to
# vdd in 10 us, then from the zero-current state with the supply up. The
# second case ramps the supply in 100 ns, because a step at zero time
# stopped ngspice on a timestep too small at sf_hot_2v0_rlow and
# ff_hot_2v0_rhigh. Each run is held against the block's own operating
# point, which must lie within 10 % of the design VREF. The maximum step
# and the tolerance are fixed here, because the settling time depends on
# both.
proc mirlaw::bench_startup {voltages supply vref {step 0.1u} {instance xdut}} {
    # The operating point must lie within 10 % of the design VREF and in the
    # core's real state, as in the other benches
    set band "(v(vref) lt [expr {0.9 * $vref}]) + (v(vref) gt [expr {1.1 * $vref}]) + [core_state $instance \$temp]"

    # The guesses follow the corner's temperature. From the guesses at 0 C
    # a mismatch sample at ss, -40 C and 2.0 V failed every solver step, and
    # ngspice's transient fallback then never returned.
    set text "alterparam tguess = \$temp\nreset\n"
    append text [rails_setup]
    append text [guarded_op $voltages $supply 0 $band]
    append text "if out > 0\necho mirlaw: the operating point is outside the rails, 10 % from the design VREF or off the real state of the core\nquit 1\nend\n"

    # The operating point and the supply outlive the op's plot as strings
    append text "let vdc = v(vref)\nset vdc = \"\$&vdc\"\n"
    foreach case {ramp zero} {
        if {$case eq "zero"} {
            append text "alterparam tramp = 1e-7\n"
        }
        append text "alterparam ns = 0\nreset\n"
        append text "tran $step 200u 0 $step uic\n"
        append text "let outside = abs(v(vref) - \$vdc) gt 0.01 * \$vdc\n"
        append text "let t_settle_us = maximum(time * outside) * 1e6\n"
        append text "meas tran v100 find v(vref) at=100u\n"
        append text "let zero_err_pct = abs(v100 / \$vdc - 1) * 100\n"
        append text "let vref_peak_v = maximum(v(vref))\n"
        append text "echo mirlaw case $case\nprint t_settle_us zero_err_pct vref_peak_v\n"
    }
    return $text
}

# A small-signal bench: the analysis around a guarded operating point,
# whose solver settings it keeps, and one figure that must lie above a
# floor. A nan fails the comparison too.
proc mirlaw::small_signal_bench {instance voltages supply analysis figure floor message} {
    set text [rails_setup]
    append text [required_op $voltages $supply 1 [core_state $instance \$temp]]
    append text "$analysis\nif $figure > $floor\nprint $figure\nelse\necho mirlaw: $message\nquit 1\nend\n"
    return $text
}

# VREF against an ac source of 1 V on the supply, at 1 kHz.
proc mirlaw::bench_psrr {instance voltages supply} {
    return [small_signal_bench $instance $voltages $supply "ac lin 1 1e3 1e3\nlet psrr_1k_db = -db(v(vref))" \
        psrr_1k_db -1e3 "no supply rejection figure"]
}

# Output noise at VREF integrated from 0.1 to 10 Hz. The kit can give a
# device negative thermal noise, so a figure that is not a positive number
# voids the run.
proc mirlaw::bench_noise {instance voltages supply} {
    return [small_signal_bench $instance $voltages $supply \
        "noise v(vref) vdd dec 20 0.1 10\nsetplot noise2\nlet vn_uvrms = onoise_total * 1e6" \
        vn_uvrms 0 "output noise is not a positive number"]
}
