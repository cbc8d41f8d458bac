# TESTBENCHES
# The netlisted dc and tc benches run against a stand-in block of ideal
# sources, whose figures are known by hand.

set benches [file join $::root build sky130 benches]
set scratch [file join $::root build tests benches]
file delete -force $scratch
file mkdir $scratch

# A stand-in with VREF, a 1 MOhm load on the supply and every node that the
# benches guess or check. The node x is given its own source.
proc stand_in {vref x} {
    set text ".subckt banba VDD VSS VREF\nbref VREF VSS v = $vref\nrload VDD VSS 1e6\n"
    foreach node {a b at bt e2 s5 y g t sn tb nb sd} {
        append text "v$node $node VSS 1.0\n"
    }
    append text "bx x VSS v = $x\n.ends\n"
}

proc run_bench {name vref x} {
    global benches scratch
    set handle [open [file join $benches $name.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set deck "* $name bench against a stand-in\n.param vdd=3.3\n.temp 27\n[stand_in $vref $x]"
    append deck [join [lrange $lines 1 end] \n]
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set status [catch {exec ngspice -b $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

test bench-dc-figures {dc prints VREF, its error against 0.6 V and the supply current} -body {
    set figures [run_bench dc 0.603 1.0]
    list [format %.4f [dict get $figures vref]] [format %.3f [dict get $figures vref_err_pct]] \
        [format %.3f [dict get $figures idd_ua]]
} -result {0.6030 0.500 3.300}

# The check sums the magnitudes of 13 nodes against 100 V: twelve at 1 V
# and x at 87.99 V passes, x at 88.01 V leaves the run without figures.
test bench-dc-rails-limit {a solution just past the rail check prints no figure} -body {
    list [dict exists [run_bench dc 0.6 87.99] vref] [dict exists [run_bench dc 0.6 88.01] vref]
} -result {1 0}

# VREF = 0.6 (1 + 1e-5 (T - 27)) over -40 to 125 C in 5 C steps: the mean
# temperature is 42.5 C, so the box method gives 1e-5 / (1 + 1e-5 x 15.5)
# = 9.998 ppm/C, and 1e-5 / (1 - 1e-5 x 15.5) = 10.002 ppm/C for the
# falling reference.
test bench-tc-rising {tc of a rising reference against the hand value} -body {
    format %.3f [dict get [run_bench tc "0.6 * (1 + 1e-5 * (temper - 27))" 1.0] tc_ppm]
} -result 9.998

test bench-tc-falling {tc of a falling reference against its hand value} -body {
    format %.3f [dict get [run_bench tc "0.6 * (1 - 1e-5 * (temper - 27))" 1.0] tc_ppm]
} -result 10.002

test bench-tc-bad-point {one temperature whose solution is off the rails leaves no figure} -body {
    list [dict exists [run_bench tc 0.6 "temper > 120 ? 200 : 1"] tc_ppm] [dict exists [run_bench tc 0.6 1.0] tc_ppm]
} -result {0 1}
