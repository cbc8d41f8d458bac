# TESTBENCHES
# The netlisted benches run against a stand-in block of ideal sources,
# whose figures are known by hand, and two of them against the block at tt.

lappend auto_path [file join $::root lib]
package require mirlaw

set benches [file join $::root build sky130 benches]
set scratch [file join $::root build tests benches]
file delete -force $scratch
file mkdir $scratch

# A stand-in with VREF, a 1 MOhm load on the supply and every net that the
# benches hold within the rails, at 1.0 V unless levels gives the net a
# voltage of its own. E2 sits 54 mV below B unless told, the drop across R0
# of the core's real state. The net x has an expression of its own.
proc stand_in {vref x {levels {}}} {
    set levels [dict merge {e2 0.946} $levels]
    set text ".subckt banba VDD VSS VREF\nbref VREF VSS v = $vref\nrload VDD VSS 1e6\n"
    foreach net $mirlaw::block_nets {
        if {$net ne "x"} {
            set level [expr {[dict exists $levels $net] ? [dict get $levels $net] : 1.0}]
            append text "v$net $net VSS $level\n"
        }
    }
    append text "bx x VSS v = $x\n"
    # The start-up devices whose currents the dc bench reads, as level-1
    # devices with every terminal on VDD, so that they draw nothing
    append text "XMSU3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5\nXMSX VDD VDD VDD VDD sky130_fd_pr__nfet_g5v0d10v5\n"
    append text "XMSC VDD VDD VDD VDD stub_stack\nXMSH VDD VDD VDD VDD stub_stack\n.ends\n"
    append text ".model stub_pmos pmos level=1\n.model stub_nmos nmos level=1\n"
    append text ".subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b\nmsky130_fd_pr__pfet_g5v0d10v5 d g s b stub_pmos w=1u l=1u\n.ends\n"
    append text ".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b\nmsky130_fd_pr__nfet_g5v0d10v5 d g s b stub_nmos w=1u l=1u\n.ends\n"
    append text ".subckt stub_stack d g s b\nX1 d g s b sky130_fd_pr__pfet_g5v0d10v5\n.ends\n"
}

proc write_deck {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Figures printed as "name = value", and the exit status under "status".
proc figures {output status} {
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc bench_text {name} {
    global benches
    set handle [open [file join $benches $name.spice]]
    set lines [split [read $handle] \n]
    close $handle
    return [join [lrange $lines 1 end] \n]
}

proc run_bench {name vref x {vdd 3.3} {levels {}}} {
    set run [run_bench_output $name $vref $x $vdd $levels]
    return [figures [dict get $run output] [dict get $run status]]
}

proc run_bench_output {name vref x {vdd 3.3} {levels {}}} {
    global scratch
    set deck "* $name bench against a stand-in\n.param vdd=$vdd\n.temp 27\n[stand_in $vref $x $levels][bench_text $name]"
    set path [file join $scratch $name.sp]
    write_deck $path $deck
    set status [catch {exec ngspice -b $path 2>@1} output]
    return [dict create status $status output $output]
}

# The netlisted schematic and its two cells
proc block_netlists {} {
    list [file join $::root build sky130 banba.spice] [file join $::root netlist sky130A mirror.spice] \
        [file join $::root netlist sky130A bjt_array.spice]
}

# The block with the kit's models (tt at 27 C unless told), from its own
# netlists or from copies that stand for them.
proc block_lines {vdd {models nominal} {temperature 27} {netlists ""}} {
    set kit [mirlaw::kit sky130A]
    set text "[mirlaw::library_lines $kit $models].param vdd=$vdd\n.temp $temperature\n"
    if {$netlists eq ""} {
        set netlists [block_netlists]
    }
    foreach path $netlists {
        append text ".include $path\n"
    }
    return $text
}

proc run_block {name vdd {text ""} {models nominal} {temperature 27} {netlists ""}} {
    set run [run_block_output $name $vdd $text $models $temperature $netlists]
    return [figures [dict get $run output] [dict get $run status]]
}

proc run_block_output {name vdd {text ""} {models nominal} {temperature 27} {netlists ""}} {
    global scratch
    if {$text eq ""} {
        set text [bench_text $name]
    }
    set folder [file join $scratch block_${name}_${vdd}_$models]
    file mkdir $folder
    set kit [mirlaw::kit sky130A]
    file copy -force [mirlaw::kit_path [dict get $kit spiceinit]] [file join $folder .spiceinit]
    write_deck [file join $folder run.sp] "* $name bench on the block\n[block_lines $vdd $models $temperature $netlists]$text"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    return [dict create status $status output $output]
}

test bench-dc-figures {dc prints VREF, its error against 0.6 V and the supply current} -body {
    set figures [run_bench dc 0.603 1.0]
    list [format %.4f [dict get $figures vref]] [format %.3f [dict get $figures vref_err_pct]] \
        [format %.3f [dict get $figures idd_ua]]
} -result {0.6030 0.500 3.300}

# With G at 1.7 V, S5 at 0.25 V and T at 2.9 V under a 3.3 V supply, MN5's
# VDS is 1450 mV and the tail's VSD 400 mV. The four voltages differ from
# each other and from the other nets, so a swapped sign or node shows.
test bench-dc-headroom {dc prints MN5's drain-source and the tail's source-drain voltage} -body {
    set figures [run_bench dc 0.6 1.0 3.3 {g 1.7 s5 0.25 t 2.9}]
    list [format %.3f [dict get $figures mn5_vds_mv]] [format %.3f [dict get $figures tail_vsd_mv]]
} -result {1450.000 400.000}

# The block at tt: both figures against the node voltages of the same
# operating point, subtracted here.
test bench-dc-headroom-block {dc headroom at tt against the operating point's node voltages} -body {
    set text [string map [list "print mn5_vds_mv tail_vsd_mv" \
        "print mn5_vds_mv tail_vsd_mv\nlet node_g = v(xdut.g)\nlet node_s5 = v(xdut.s5)\nlet node_t = v(xdut.t)\nlet node_vdd = v(vdd)\nprint node_g node_s5 node_t node_vdd"] \
        [bench_text dc]]
    set figures [run_block dc 3.3 $text]
    set mn5 [expr {([dict get $figures node_g] - [dict get $figures node_s5]) * 1e3}]
    set tail [expr {([dict get $figures node_vdd] - [dict get $figures node_t]) * 1e3}]
    list [expr {abs([dict get $figures mn5_vds_mv] - $mn5) < 0.1}] \
        [expr {abs([dict get $figures tail_vsd_mv] - $tail) < 0.1}]
} -result {1 1}

# RAILS
# Each net is held between -0.1 V and VDD + 0.1 V on its own: x at 0.05 V
# past either rail passes, 0.2 V past either fails the run.
test bench-dc-rails-above {a net 0.2 V above VDD gives no figure, 0.05 V above passes} -body {
    set high [run_bench dc 0.6 3.5]
    set near [run_bench dc 0.6 3.35]
    list [dict exists $high vref] [dict get $high status] [dict exists $near vref] [dict get $near status]
} -result {0 1 1 0}

test bench-dc-rails-below {a net 0.2 V below VSS gives no figure, 0.05 V below passes} -body {
    list [dict exists [run_bench dc 0.6 -0.2] vref] [dict exists [run_bench dc 0.6 -0.05] vref]
} -result {0 1}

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

# LINE
# VREF = 0.6 + 1e-3 (VDD - 2.8) moves 1.6 mV over 2.0 to 3.6 V, so 1 mV/V
# rising or falling. With |VDD - 2.6| the extremes are 1.0 mV at 3.6 V and
# 0 at 2.6 V, inside the sweep: 0.625 mV/V, where the end points alone
# would give 0.25.
test bench-line-rising {line of a rising reference against the hand value} -body {
    format %.4f [dict get [run_bench line "0.6 + 1e-3 * (v(VDD) - 2.8)" 1.0] reg_mv_per_v]
} -result 1.0000

test bench-line-falling {line of a falling reference against the hand value} -body {
    format %.4f [dict get [run_bench line "0.6 - 1e-3 * (v(VDD) - 2.8)" 1.0] reg_mv_per_v]
} -result 1.0000

test bench-line-inner-extreme {line takes the extremes of the sweep, not its end points} -body {
    format %.4f [dict get [run_bench line "0.6 + 1e-3 * abs(v(VDD) - 2.6)" 1.0] reg_mv_per_v]
} -result 0.6250

# x follows the supply 0.05 V above it, and 0.2 V above it from 3.0 V.
test bench-line-rails {a point off the rails leaves no figure; one inside them does not} -body {
    list [dict exists [run_bench line 0.6 "v(VDD) + (v(VDD) > 2.99 ? 0.2 : 0.05)"] reg_mv_per_v] \
        [dict exists [run_bench line 0.6 "v(VDD) + 0.05"] reg_mv_per_v]
} -result {0 1}

# The block at tt: VREF rises with the supply over the whole sweep, so the
# figure equals the end points of two operating points of the dc bench.
test bench-line-block {line at tt against two dc operating points at 2.0 and 3.6 V} -body {
    set low [dict get [run_block dc 2.0] vref]
    set high [dict get [run_block dc 3.6] vref]
    set hand [expr {abs($high - $low) / 1.6 * 1e3}]
    set line [dict get [run_block line 3.3] reg_mv_per_v]
    list [expr {abs($line / $hand - 1) < 0.01}] [format %.3f $hand]
} -result {1 0.226}

# MN5 keeps its drain 50 mV above saturation at ss, -40 C and 2.0 V, here
# with the kit's nominal resistors.
test mn5-headroom-ss-cold {MN5 is saturated with 50 mV to spare at ss, -40 C, 2.0 V} -body {
    set text [string map [list "print vref vref_err_pct idd_ua" \
        "let mn5_margin_mv = (@m.xdut.xmn5.msky130_fd_pr__nfet_g5v0d10v5\[vds\] - @m.xdut.xmn5.msky130_fd_pr__nfet_g5v0d10v5\[vdsat\]) * 1e3\nprint mn5_margin_mv"] \
        [bench_text dc]]
    set margin [dict get [run_block dc 2.0 $text ss -40] mn5_margin_mv]
    expr {$margin >= 50 ? "saturated" : "[format %.1f $margin] mV"}
} -result saturated

# PSRR
# VREF = 0.6 + 0.01 VDD passes 1 % of the supply ripple: 40 dB, and 0.0099
# gives 40.087 dB.
test bench-psrr-hand {psrr against 20 log10 of the ripple ratio} -body {
    list [format %.3f [dict get [run_bench psrr "0.6 + 0.01 * v(VDD)" 1.0] psrr_1k_db]] \
        [format %.3f [dict get [run_bench psrr "0.6 + 0.0099 * v(VDD)" 1.0] psrr_1k_db]]
} -result {40.000 40.087}

test bench-psrr-rails {psrr gives no figure where the operating point is off the rails} -body {
    dict exists [run_bench psrr "0.6 + 0.01 * v(VDD)" 3.6] psrr_1k_db
} -result 0

# NOISE
# A stand-in of ideal sources has no noise, which the bench refuses.
test bench-noise-zero {noise refuses a figure that is not positive} -body {
    set figures [run_bench noise 0.6 1.0]
    list [dict exists $figures vn_uvrms] [dict get $figures status]
} -result {0 1}

# A stand-in that drives VREF through 1 MOhm: the output noise over the
# bench's band is that resistor's, sqrt(4 k T R (10 - 0.1) Hz) = 0.4050 uVrms
# at 27 C. The band's first and last frequencies are read from the density.
test bench-noise-hand {noise of 1 MOhm on VREF against sqrt(4kTR x 9.9 Hz), over 0.1 to 10 Hz} -body {
    global scratch
    set density [file join $scratch noise_hand_density.txt]
    set text [string map [list "setplot noise2" "setplot noise1\nwrdata $density onoise_spectrum\nsetplot noise2"] [bench_text noise]]
    set standin [string map [list "bref VREF VSS v = 0.6\n" "bref VREFI VSS v = 0.6\nrnoise VREFI VREF 1e6\n"] [stand_in 0.6 1.0]]
    set deck "* noise bench against a stand-in with 1 MOhm on VREF\n.param vdd=3.3\n.temp 27\n$standin$text"
    set path [file join $scratch noise_hand.sp]
    write_deck $path $deck
    set status [catch {exec ngspice -b $path 2>@1} output]
    set figure [dict get [figures $output $status] vn_uvrms]
    set handle [open $density]
    set frequencies {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 2} {
            lappend frequencies [lindex $line 0]
        }
    }
    close $handle
    set hand [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1e6 * 9.9) * 1e6}]
    list [expr {abs($figure / $hand - 1) < 0.01}] [format %.3g [lindex $frequencies 0]] [format %.3g [lindex $frequencies end]] \
        [string first rnoise $deck]
} -match glob -result {1 0.1 10 [0-9]*}

# The block at tt: the printed density, integrated by the trapezoid rule
# over 0.1 to 10 Hz, against the bench's own integral.
test bench-noise-block {noise at tt against a trapezoid integral of its density} -body {
    set text [string map {"setplot noise2" "setplot noise1\nwrdata density.txt onoise_spectrum\nsetplot noise2"} [bench_text noise]]
    set figure [dict get [run_block noise 3.3 $text] vn_uvrms]
    set handle [open [file join $scratch block_noise_3.3_nominal density.txt]]
    set points {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 2} {
            lappend points $line
        }
    }
    close $handle
    set sum 0.0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low f0 d0
        lassign $high f1 d1
        set sum [expr {$sum + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    set hand [expr {sqrt($sum) * 1e6}]
    list [llength $points] [expr {abs($figure / $hand - 1) < 0.02}] [expr {$figure > 10 && $figure < 1000}]
} -result {41 1 1}

# CORE STATE
# Half of VT ln 8 is 26.89 mV at 27 C. The stand-in's B stays at 1.0 V and
# E2 moves.
test bench-dc-core-drop {dc gives a figure with 28 mV across R0 at 27 C, none with 26 mV} -body {
    set inside [run_bench dc 0.6 1.0 3.3 {e2 0.972}]
    set past [run_bench dc 0.6 1.0 3.3 {e2 0.974}]
    list [dict exists $inside vref] [dict get $inside status] [dict exists $past vref] [dict get $past status]
} -result {1 0 0 1}

# The bound is 20.89 mV at -40 C and 35.67 mV at 125 C, and a fixed drop of
# 30 mV meets it up to 61.7 C, so the points from 65 C up fail.
test bench-tc-core-drop {tc holds a fixed 30 mV across R0 to the bound at each temperature} -body {
    set run [run_bench_output tc 0.6 1.0 3.3 {e2 0.97}]
    set failed [regexp -all -inline -line {^mirlaw: outside the rails or off the real state of the core at (\S+) C$} [dict get $run output]]
    list [dict get $run status] [dict exists [figures [dict get $run output] 0] tc_ppm] [lmap {- temperature} $failed {set temperature}]
} -result {1 0 {65 70 75 80 85 90 95 100 105 110 115 120 125}}

test bench-psrr-core-drop {psrr gives a figure with 28 mV across R0 at 27 C, none with 26 mV} -body {
    set inside [run_bench psrr "0.6 + 0.01 * v(VDD)" 1.0 3.3 {e2 0.972}]
    set past [run_bench psrr "0.6 + 0.01 * v(VDD)" 1.0 3.3 {e2 0.974}]
    list [format %.3f [dict get $inside psrr_1k_db]] [dict exists $past psrr_1k_db] [dict get $past status]
} -result {40.000 0 1}

test bench-dc-core-inputs {AT and BT 19 mV apart pass and 21 mV apart fail, either one above} -body {
    lmap levels {{at 1.019} {at 1.021} {bt 1.019} {bt 1.021}} {
        dict exists [run_bench dc 0.6 1.0 3.3 $levels] vref
    }
} -result {1 0 1 0}

# The guard on the core's state in the benches that the cases above leave
# out: 28 mV across R0 at 27 C passes and 26 mV fails (line, noise and
# startup), and AT and BT 19 mV apart pass and 21 mV apart fail, either one
# above (tc, line, psrr, noise and startup). Each value is the exit status
# of the bench against a stand-in; the noise stand-in drives VREF through
# 1 MOhm, so that its noise is positive.
proc guard_status {bench levels} {
    global scratch
    set vref [expr {$bench eq "psrr" ? "0.6 + 0.01 * v(VDD)" : "0.6"}]
    set standin [stand_in $vref 1.0 $levels]
    if {$bench eq "noise"} {
        set standin [string map [list "bref VREF VSS v = 0.6\n" "bref VREFI VSS v = 0.6\nrnoise VREFI VREF 1e6\n"] $standin]
    }
    set path [file join $scratch guard_$bench.sp]
    write_deck $path "* $bench bench against a stand-in\n.param vdd=3.3\n.temp 27\n$standin[bench_text $bench]"
    catch {exec ngspice -b $path 2>@1} output options
    return [expr {[dict get $options -code] == 0 ? 0 : 1}]
}

test bench-guard-core-drop {line, noise and startup pass with 28 mV across R0 at 27 C and fail with 26 mV} -body {
    lmap bench {line noise startup} {
        list $bench [guard_status $bench {e2 0.972}] [guard_status $bench {e2 0.974}]
    }
} -result {{line 0 1} {noise 0 1} {startup 0 1}}

test bench-guard-core-inputs {tc, line, psrr, noise and startup pass with AT and BT 19 mV apart and fail at 21 mV, either one above} -body {
    lmap bench {tc line psrr noise startup} {
        list $bench {*}[lmap levels {{at 1.019} {at 1.021} {bt 1.019} {bt 1.021}} {guard_status $bench $levels}]
    }
} -result {{tc 0 1 0 1} {line 0 1 0 1} {psrr 0 1 0 1} {noise 0 1 0 1} {startup 0 1 0 1}}

# A stand-in for the block's false low-current state: VREF at 0.31 V,
# inside the band of half to one and a half times the design VREF that the
# benches once held, the amplifier's inputs equal and 3 mV across R0.
test bench-dc-slow-zone {a core held in the slow zone gives no figure} -body {
    set figures [run_bench dc 0.31 1.0 3.3 {b 0.70 e2 0.697 at 0.65 bt 0.65}]
    list [dict exists $figures vref] [dict get $figures status]
} -result {0 1}

# ngspice goes on past a count that it cannot evaluate, so the bench must
# take such a point as failed: a deck without .temp leaves $temp unset,
# and a block without net E2 has no v(xdut.e2).
test bench-dc-core-unreadable {dc gives no figure where the core guard cannot be evaluated} -body {
    set block [stand_in 0.6 1.0]
    set without [string map {"ve2 e2 VSS 0.946\n" ""} $block]
    if {$without eq $block} {
        error "the stand-in has no line for E2"
    }
    set results {}
    foreach {name deck} [list no_temp "* dc without .temp\n.param vdd=3.3\n$block[bench_text dc]" \
            no_e2 "* dc without E2\n.param vdd=3.3\n.temp 27\n$without[bench_text dc]"] {
        set path [file join $scratch $name.sp]
        write_deck $path $deck
        set status [catch {exec ngspice -b $path 2>@1} output]
        set figures [figures $output $status]
        lappend results [dict exists $figures vref] [dict get $figures status]
    }
    set results
} -result {0 1 0 1}

# MP3 at half width is a real state of the core at half the output
# current, so dc must give its VREF, not void the run. The copy of the
# mirror keeps the lower half of MP3's fingers.
test bench-dc-mp3-half {the block with MP3 at half width gives its VREF of about 0.30 V at tt} -body {
    set mirror [mirlaw::read_file [file join $::root netlist sky130A mirror.spice]]
    set fingers [lsort -integer -unique [lmap {- finger} [regexp -all -inline -line {^XMP3_(\d+)_\d+ } $mirror] {set finger}]]
    if {[llength $fingers] < 2 || [llength $fingers] % 2} {
        error "MP3 has fingers {$fingers}, which do not halve"
    }
    set dropped [lrange $fingers [expr {[llength $fingers] / 2}] end]
    set kept {}
    foreach line [split $mirror \n] {
        if {!([regexp {^XMP3_(\d+)_} $line -> finger] && $finger in $dropped)} {
            lappend kept $line
        }
    }
    set path [file join $scratch mirror_mp3_half.spice]
    mirlaw::write_file $path [join $kept \n]
    set netlists [lreplace [block_netlists] 1 1 $path]
    set figures [run_block mp3_half 3.3 [bench_text dc] nominal 27 $netlists]
    list [dict get $figures status] [format %.2f [dict get $figures vref]]
} -result {0 0.30}

# GENERATED BENCHES
test bench-schematics-current {the committed bench schematics are those the generator types out} -body {
    set fresh [file join $scratch generated]
    file mkdir $fresh
    exec tclsh [file join $::root xschem benches benches.tcl] $fresh
    set stale {}
    foreach path [lsort [glob -directory $fresh *.sch]] {
        set name [file tail $path]
        set handle [open $path]
        set new [read $handle]
        close $handle
        set handle [open [file join $::root xschem benches $name]]
        set old [read $handle]
        close $handle
        if {$new ne $old} {
            lappend stale $name
        }
    }
    set stale
} -result {}

# Every net of the block's subcircuit, but the supplies, is held within the rails.
test bench-nets-complete {the benches hold every net of the netlisted block} -body {
    set handle [open [file join $::root build sky130 banba.spice]]
    set text [read $handle]
    close $handle
    set nets [mirlaw::loop::cell_nets $text banba]
    lsort [lmap net $nets {expr {$net in {vdd vss vref} ? [continue] : $net}}]
} -result [lsort $mirlaw::block_nets]

# START-UP
# The figures of each case, ramp and zero, from the lines after its marker
proc startup_cases {output} {
    set cases [dict create]
    set case ""
    foreach line [split $output \n] {
        if {[regexp {^mirlaw case (\w+)$} $line -> case]} {
            continue
        }
        if {$case ne "" && [regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set cases $case $key $value
        }
    }
    return $cases
}

proc run_startup {vref} {
    global scratch
    set deck "* startup bench against a stand-in\n.param vdd=3.3\n.temp 27\n[stand_in $vref 1.0][bench_text startup]"
    set path [file join $scratch startup.sp]
    write_deck $path $deck
    set status [catch {exec ngspice -b $path 2>@1} output]
    return [list $status [startup_cases $output]]
}

# Each case's settling time within one 0.1 us step below the given time
proc settle {cases time} {
    lmap case {ramp zero} {
        set value [dict get $cases $case t_settle_us]
        expr {$value <= $time + 1e-6 && $value >= $time - 0.1 - 1e-6}
    }
}

# VREF at 0.3 V until 99 us, then at its operating point of 0.6 V: the last
# sample outside the 1 % band lies within one 0.1 us step below 99 us.
test bench-startup-settle-99 {settling at 99 us gives 99 us, under the 100 us limit} -body {
    lassign [run_startup "(time > 0 && time < 99u) ? 0.3 : 0.6"] status cases
    list $status [settle $cases 99.0] [format %.2f [dict get $cases zero zero_err_pct]]
} -result {0 {1 1} 0.00}

test bench-startup-settle-101 {settling at 101 us gives 101 us, past the limit} -body {
    lassign [run_startup "(time > 0 && time < 101u) ? 0.3 : 0.6"] status cases
    list $status [settle $cases 101.0]
} -result {0 {1 1}}

test bench-startup-dead {a dead core, VREF held at 0.27 V, gives no figure} -body {
    lassign [run_startup 0.27] status cases
    list $status [dict size $cases]
} -result {1 0}

# The transient reaches 0.6 V, but the operating point itself is the wrong
# state, 25 % low.
test bench-startup-wrong-state {an operating point 25 % below the design VREF gives no figure} -body {
    lassign [run_startup "time > 0 ? 0.6 : 0.45"] status cases
    list $status [dict size $cases]
} -result {1 0}

# A 1 us excursion to 1.2 V is the peak, and VREF at 0.609 V after 50 us is
# 1.5 % off its operating point at 100 us and never settles.
test bench-startup-peak-error {the peak and the error at 100 us against hand figures} -body {
    lassign [run_startup "(time > 5u && time < 6u) ? 1.2 : (time > 50u ? 0.609 : 0.6)"] status cases
    list $status [format %.3f [dict get $cases ramp vref_peak_v]] [format %.2f [dict get $cases ramp zero_err_pct]] \
        [format %.0f [dict get $cases ramp t_settle_us]]
} -result {0 1.200 1.50 200}

# The block at tt, where both cases settle inside the run, against a run
# with half the step: within 5 % of the settling time.
test bench-startup-half-step {the settling time at tt holds within 5 % at half the step} -body {
    set text [bench_text startup]
    set fine [string map {"tran 0.1u 200u 0 0.1u uic" "tran 0.05u 200u 0 0.05u uic"} $text]
    set coarse [startup_cases [dict get [run_block_output startup 3.3 $text] output]]
    set half [startup_cases [dict get [run_block_output startup_fine 3.3 $fine] output]]
    lmap case {ramp zero} {
        expr {abs([dict get $coarse $case t_settle_us] / [dict get $half $case t_settle_us] - 1) < 0.05}
    }
} -result {1 1}


# THE START-UP'S IDLE CURRENT
# A copy of the block netlist with its text changed by a map inside the
# banba subcircuit, written to the scratch folder.
proc block_copy {name changes {extra ""}} {
    global scratch
    set handle [open [file join $::root build sky130 banba.spice]]
    set text [read $handle]
    close $handle
    set start [string first ".subckt banba " $text]
    set end [string first ".ends" $text $start]
    set block [string range $text $start [expr {$end - 1}]]
    foreach {old new} $changes {
        if {[string first $old $block] < 0} {
            error "block_copy: no line $old in the block"
        }
    }
    set block [string map $changes $block]
    set copy "[string range $text 0 [expr {$start - 1}]]$block$extra[string range $text $end end]"
    set path [file join $scratch $name.spice]
    write_deck $path $copy
    return [list $path [file join $::root netlist sky130A mirror.spice] [file join $::root netlist sky130A bjt_array.spice]]
}

# The dc bench reads the start-up's idle current from its devices; a second
# simulation routes the supply pins of the same devices through a 0 V
# source and reads that source. The two agree within 1 % at tt.
test startup-idle-second-simulation {the idle current against a 0 V source in the start-up's supply} -body {
    set bench [run_block dc 3.3]
    set changes {"XMSU3 SU2 VSS VDD VDD" "XMSU3 SU2 VSS VDDS VDD" "XMSC SN G VDD VDD" "XMSC SN G VDDS VDD"
        "XMSH SH G VDD VDD" "XMSH SH G VDDS VDD" "XMSX VDD SD X VSS" "XMSX VDDS SD X VSS"}
    set netlists [block_copy idle_probe $changes "VSUP VDD VDDS 0\n"]
    set text [string map {"print startup_idle_na" "print startup_idle_na\nlet supply_na = i(v.xdut.vsup) * 1e9\nprint supply_na"} \
        [bench_text dc]]
    set copy [run_block idle_probe 3.3 $text nominal 27 $netlists]
    set idle [dict get $bench startup_idle_na]
    set supply [dict get $copy supply_na]
    list [expr {$idle > 1.0}] [expr {abs($idle / $supply - 1) < 0.01}]
} -result {1 1}

# A figure of signoff sim's output against a bound at every corner of the
# lock, the bound being {max LIMIT} or {min LIMIT}: the corners whose line
# is missing, has no readable figure, or holds a value past the bound (the
# worse end of a printed spread). A run that exited with a status other
# than 0 is named as such.
proc corners_over {output status bench key corners bound} {
    lassign $bound sense limit
    if {$sense ni {max min} || ![string is double -strict $limit]} {
        error "corners_over: bound '$bound' is not {max LIMIT} or {min LIMIT}"
    }
    set over {}
    if {$status != 0} {
        lappend over "status $status"
    }
    set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?}
    foreach corner $corners {
        set lines [lsearch -all -inline -glob [split $output \n] "$bench $corner: *"]
        if {[llength $lines] == 0} {
            lappend over "$corner (no line)"
            continue
        }
        if {![regexp "(?:^|\[ ,\])$key=($number)(?:\\.\\.($number))?(?:\[,(\]|\$)" [lindex $lines 0] -> low high]} {
            lappend over "$corner (no figure)"
            continue
        }
        set values [expr {$high eq "" ? [list $low] : [list $low $high]}]
        if {$sense eq "max" ? [tcl::mathfunc::max {*}$values] > $limit : [tcl::mathfunc::min {*}$values] < $limit} {
            lappend over $corner
        }
    }
    return $over
}

test corners-over-limit {a figure just past the limit is over, one just under is not} -body {
    corners_over "dc tt: vref=0.6, startup_idle_na=50.01\ndc ss_hot: vref=0.6, startup_idle_na=49.99" 0 dc startup_idle_na {tt ss_hot} {max 50}
} -result tt

test corners-over-order {the higher of two corners is found in either order} -body {
    list [corners_over "dc tt: startup_idle_na=40\ndc ff_hot: startup_idle_na=60" 0 dc startup_idle_na {tt ff_hot} {max 50}] \
        [corners_over "dc ff_hot: startup_idle_na=60\ndc tt: startup_idle_na=40" 0 dc startup_idle_na {tt ff_hot} {max 50}]
} -result {ff_hot ff_hot}

test corners-over-spread {of a printed spread, the higher end counts, in either order of the cases} -body {
    list [corners_over "startup tt: t_settle_us=50..60, vref_peak_v=0.9..1.02" 0 startup vref_peak_v tt {max 1.0}] \
        [corners_over "startup tt: vref_peak_v=1.02..0.9" 0 startup vref_peak_v tt {max 1.0}] \
        [corners_over "startup tt: vref_peak_v=0.8..0.99" 0 startup vref_peak_v tt {max 1.0}]
} -result {tt tt {}}

test corners-over-missing {a corner without its line, or without a readable figure, is over} -body {
    list [corners_over "dc tt: startup_idle_na=40" 0 dc startup_idle_na {tt ss_cold} {max 50}] \
        [corners_over "dc tt: vref=0.6, idd_ua=4.8" 0 dc startup_idle_na tt {max 50}] \
        [corners_over "dc tt: startup_idle_na=abc" 0 dc startup_idle_na tt {max 50}] \
        [corners_over "dc tt: my_startup_idle_na=10" 0 dc startup_idle_na tt {max 50}]
} -result {{{ss_cold (no line)}} {{tt (no figure)}} {{tt (no figure)}} {{tt (no figure)}}}

test corners-over-min {against a lower bound, a figure just under is over, in either order, and the lower end of a spread counts} -body {
    list [corners_over "psrr tt: psrr_1k_db=39.99\npsrr ss_hot: psrr_1k_db=40.01" 0 psrr psrr_1k_db {tt ss_hot} {min 40}] \
        [corners_over "psrr ss_hot: psrr_1k_db=40.01\npsrr tt: psrr_1k_db=39.99" 0 psrr psrr_1k_db {ss_hot tt} {min 40}] \
        [corners_over "psrr tt: psrr_1k_db=45..39.9" 0 psrr psrr_1k_db tt {min 40}]
} -result {tt tt tt}

test corners-over-bound {a bound that is not max or min with a number is refused} -body {
    list [catch {corners_over "" 0 dc x tt {below 40}}] [catch {corners_over "" 0 dc x tt {max forty}}]
} -result {1 1}

test corners-over-status {a run that exited with status 1 is over even where its lines hold} -body {
    corners_over "dc tt: startup_idle_na=40" 1 dc startup_idle_na tt {max 50}
} -result {{status 1}}

# The nine corners of the lock
proc lock_corner_names {} {
    lmap corner [mirlaw::lock_corners [file join $::root signoff banba_sky130.limits.toml]] {dict get $corner name}
}

# The schematic at every corner of the lock: the idle row is a stretch row
# until the block is laid out, so this test holds the schematic to it.
test startup-idle-schematic {the start-up draws at most 50 nA after release at every corner} -body {
    set status [catch {exec signoff sim [file join $::root signoff banba_sky130.toml] dc --schematic --samples 0 2>@1} output]
    corners_over $output $status dc startup_idle_na [lock_corner_names] {max 50}
} -result {}

# The schematic at every corner of the lock: psrr_1k is a stretch row of
# the specification, so this test holds the schematic to it.
test psrr-schematic {the supply rejection at 1 kHz is 40 dB or more at every corner} -body {
    set status [catch {exec signoff sim [file join $::root signoff banba_sky130.toml] psrr --schematic --samples 0 2>@1} output]
    corners_over $output $status psrr psrr_1k_db [lock_corner_names] {min 40}
} -result {}

# The schematic at every corner of the lock, both cases: the start-up row
# on the peak is a stretch row until the block is laid out, so this test
# holds the schematic to it.
test startup-peak-schematic {VREF stays at or below 1.0 V during start-up at every corner} -body {
    set status [catch {exec signoff sim [file join $::root signoff banba_sky130.toml] startup --schematic --samples 0 2>@1} output]
    corners_over $output $status startup vref_peak_v [lock_corner_names] {max 1.0}
} -result {}

# X's charge during start-up: the design charges X towards a replica of
# MN5's gate voltage, so some start-up switch (a device named XMS...) path
# leads from X to the drain of a diode-connected NFET of MN5's length.
proc x_replica_path {block} {
    set devices {}
    set mn5_length ""
    foreach line [split $block \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match X* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name drain gate source bulk model
        set length ""
        regexp {l=([0-9.]+)} $line -> length
        if {$name eq "XMN5"} {
            set mn5_length $length
        }
        lappend devices [list $name $drain $gate $source $model $length]
    }
    if {$mn5_length eq ""} {
        error "x_replica_path: no XMN5 in the block"
    }
    set replicas {}
    foreach device $devices {
        lassign $device name drain gate source model length
        if {$name ne "XMN5" && [string match *nfet* $model] && $drain eq $gate && $length == $mn5_length} {
            lappend replicas $drain
        }
    }
    # nets reached from X through the start-up's switches
    set reached {X}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign $device name drain gate source
            if {![string match XMS* $name]} {
                continue
            }
            foreach {from to} [list $drain $source $source $drain] {
                if {$from in $reached && $to ni $reached && $to ni {VDD VSS}} {
                    lappend reached $to
                    set grown 1
                }
            }
        }
    }
    foreach net $replicas {
        if {$net in $reached} {
            return $net
        }
    }
    return "none"
}

test x-replica-path-cases {the path search finds a replica behind two switches, and none behind MSX to VDD} -body {
    set replica "XMN5 G X S5 VSS nfet w=12 l=4\nXMST X SDL XT VSS nfet w=4 l=1\nXMST2 XT SDL XR VSS nfet w=4 l=1\nXMSR XR XR XS VSS nfet w=6.5 l=4"
    set charger "XMN5 G X S5 VSS nfet w=12 l=4\nXMSX VDD SD X VSS nfet w=2 l=1\nXMNB NB NB VSS VSS nfet w=4 l=4"
    list [x_replica_path $replica] [x_replica_path $charger] [catch {x_replica_path "XMSX VDD SD X VSS nfet w=2 l=1"}]
} -result {XR none 1}

test startup-x-replica {the start-up charges X towards a replica of MN5's gate voltage} -body {
    set handle [open [file join $::root build sky130 banba.spice]]
    set text [read $handle]
    close $handle
    set start [string first ".subckt banba " $text]
    x_replica_path [string range $text $start [string first ".ends" $text $start]]
} -match glob -result {[A-Z]*}
