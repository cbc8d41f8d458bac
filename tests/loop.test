# LOOP PROBE
# Loops of ideal transconductors, resistors and capacitors, whose margins
# are solved by hand below. Their devices are subcircuits named like the
# kit's, so the cut sorts them as it sorts the block's: pfet_diode and
# pfet_copy on the load side, nfet_sink's drain and every capacitor on the
# drive side.

lappend auto_path [file join $::root lib]
package require mirlaw

set scratch [file join $::root build tests loop]
file delete -force $scratch
file mkdir $scratch

set kit [mirlaw::kit sky130A]
set header [file join $scratch header.spice]
set handle [open $header w]
puts $handle "* test header\n.param vdd=3.3\n.temp 27"
close $handle

set devices {
.subckt pfet_diode d g s b gm=1m
g1 d s g s {gm}
cg g s 1f
.ends
.subckt pfet_copy d g s b gm=1m
g1 s d g s {gm}
cg g s 1f
.ends
.subckt nfet_sink d g s b gm=1m
g1 d s g s {gm}
.ends
.subckt pstack_test d g s b
x1 d g m1 b pfet_diode gm=0.5m
x2 m1 g s b pfet_diode gm=0.5m
.ends
}

# Each PMOS has 1 fF of gate capacitance, far below CL.
# The loop G -> A (gain gm RA, pole p1) -> C (gain 1, pole p3) -> G
# through the sink into the diode (gain 1, pole p2 of the diode and CL).
# Every stage pushes current into its node but the sink, which pulls it,
# so the loop is negative feedback with T = 100 / ((1 + jf/p1)(1 + jf/p3)
# (1 + jf/p2)) at RA = 100 kOhm.
proc loop_cell {ca cb cl {extra ""}} {
    set text "$::devices.subckt banba VDD VSS VREF\n"
    append text "xd G G VSS VSS pfet_diode gm=1m\nxc A G VSS VSS pfet_copy gm=1m\n"
    append text "ra A VSS 100k\nca A VSS $ca\n"
    if {$cb eq ""} {
        append text "rvref A VREF 1k\nxs G A VSS VSS nfet_sink gm=1m\n"
    } else {
        append text "g2 VSS B A VSS 1e-4\nrb B VSS 10k\ncb B VSS $cb\nxs G B VSS VSS nfet_sink gm=1m\nrvref B VREF 1k\n"
    }
    append text "cl G VSS $cl\n$extra.ends\n"
    return $text
}

proc probe_text {name text} {
    global kit header scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set netlist [file join $folder netlist.spice]
    set handle [open $netlist w]
    puts $handle $text
    close $handle
    return [mirlaw::loop::probe $kit $header $netlist banba G $folder]
}

# Hand margins of T = a0 / prod(1 + jf/p): |T| = 1 by bisection on log f.
proc hand_margins {a0 poles} {
    set low 1e-3
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude $a0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $middle / $pole)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 180.0
    foreach pole $poles {
        set phase [expr {$phase - atan($middle / $pole) * 180.0 / 3.141592653589793}]
    }
    return [list $middle $phase]
}

proc close_to {figures ugf pm} {
    list [expr {abs([dict get $figures ugf_hz] / $ugf - 1) < 0.02}] [expr {abs([dict get $figures pm_deg] - $pm) < 1.0}]
}

set pi 3.141592653589793

# One pole at 100 Hz (CA = 15.9 nF) and the diode's at 100 MHz (CL = 1.59 pF).
test loop-one-pole {a one-pole loop against its hand margin and unity-gain frequency} -body {
    set ca [expr {1 / (2 * $pi * 100e3 * 100)}]
    set cl [expr {1e-3 / (2 * $pi * 100e6)}]
    lassign [hand_margins 100 [list 100 100e6]] ugf pm
    set figures [probe_text one_pole [loop_cell $ca "" $cl]]
    list {*}[close_to $figures $ugf $pm] [format %.2f [dict get $figures gain_db]] [format %.1f $pm]
} -result {1 1 40.00 90.6}

# Poles at 1 kHz, 100 kHz (CB on C) and the diode's at 1 MHz.
test loop-two-pole {a loop of three poles against its hand margin} -body {
    set ca [expr {1 / (2 * $pi * 100e3 * 1e3)}]
    set cb [expr {1 / (2 * $pi * 10e3 * 100e3)}]
    set cl [expr {1e-3 / (2 * $pi * 1e6)}]
    lassign [hand_margins 100 [list 1e3 100e3 1e6]] ugf pm
    set figures [probe_text two_pole [loop_cell $ca $cb $cl]]
    list {*}[close_to $figures $ugf $pm] [format %.1f $pm]
} -result {1 1 48.1}

# The diode's own loop is fast (100 MHz), and the outer one is held to
# about 52 degrees by its poles at 1 kHz and 100 kHz. The cut keeps the
# diode whole and reads the outer margin; a cut that moved the diode's
# drain to the drive side reads the diode's loop, about 90 degrees.
test loop-diode-inner {a diode inner loop inside an outer loop of known margin} -body {
    set ca [expr {1 / (2 * $pi * 100e3 * 1e3)}]
    set cb [expr {1 / (2 * $pi * 10e3 * 100e3)}]
    set cl [expr {1e-3 / (2 * $pi * 100e6)}]
    lassign [hand_margins 100 [list 1e3 100e3 100e6]] ugf pm
    set text [loop_cell $ca $cb $cl]
    set right [probe_text diode_right $text]
    set drive [mirlaw::loop::classify $text banba G]
    dict lappend drive xd 0
    set folder [file join $scratch diode_wrong]
    file mkdir $folder
    set deck [mirlaw::loop::deck $header [mirlaw::loop::cut $text banba G $drive] banba G {}]
    set wrong [mirlaw::loop::probe_deck $kit $deck $folder]
    list {*}[close_to $right $ugf $pm] [format %.1f $pm] [expr {[dict get $wrong pm_deg] > 85}]
} -result {1 1 52.5 1}

test loop-sides {the cut puts NMOS drains and capacitors on one side, PMOS terminals on the other} -body {
    set text "$::devices.subckt banba VDD VSS VREF\nxd G G VSS VSS pfet_diode\nxp A G VSS VSS pstack_test\n"
    append text "xs G A VSS VSS nfet_sink\nm1 G A VSS VSS sky130_fd_pr__nfet_g5v0d10v5\nc1 G VSS 1p\nxm G VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n"
    lsort -stride 2 [mirlaw::loop::classify $text banba G]
} -result {c1 0 m1 0 xm 0 xs 0}

test loop-continuation {continuation lines are joined before the cut} -body {
    set text "$::devices.subckt banba VDD VSS VREF\nxd G G VSS VSS\n+ pfet_diode gm=1m\nxs G A VSS VSS nfet_sink\n+ gm=1m\n.ends\n"
    lsort -stride 2 [mirlaw::loop::classify $text banba G]
} -result {xs 0}

test loop-no-net {a netlist without net G fails} -body {
    mirlaw::loop::classify "$::devices.subckt banba VDD VSS VREF\nxs H A VSS VSS nfet_sink\n.ends\n" banba G
} -returnCodes error -result {banba has no net g}

test loop-no-nmos {a G with no NMOS drain or capacitor fails} -body {
    mirlaw::loop::classify "$::devices.subckt banba VDD VSS VREF\nxd G G VSS VSS pfet_diode\n.ends\n" banba G
} -returnCodes error -result {the drive side of the cut at g is empty}

test loop-no-pmos {a G with no PMOS terminal fails} -body {
    mirlaw::loop::classify "$::devices.subckt banba VDD VSS VREF\nxs G A VSS VSS nfet_sink\n.ends\n" banba G
} -returnCodes error -result {the load side of the cut at g is empty}

test loop-nmos-gate {an NMOS gate on G has no side and fails} -body {
    mirlaw::loop::classify "$::devices.subckt banba VDD VSS VREF\nxd G G VSS VSS pfet_diode\nxs A G VSS VSS nfet_sink\n.ends\n" banba G
} -returnCodes error -result {an NMOS (nfet_sink) has its gate on the cut net}

test loop-unknown-model {a MOS whose model is neither kind fails} -body {
    mirlaw::loop::classify "$::devices.subckt banba VDD VSS VREF\nxd G G VSS VSS pfet_diode\nm1 G A VSS VSS nch\n.ends\n" banba G
} -returnCodes error -result {no side of the cut for a M element (nch)}

test loop-mixed-subckt {a subcircuit with both sides on one port fails} -body {
    set text "$::devices.subckt mixed d g\nx1 d g 0 0 pfet_diode\nx2 d g 0 0 nfet_sink\n.ends\n"
    append text ".subckt banba VDD VSS VREF\nxd G G VSS VSS pfet_diode\nxs G A VSS VSS nfet_sink\nxm G A mixed\n.ends\n"
    mirlaw::loop::classify $text banba G
} -returnCodes error -result {subcircuit mixed holds both sides of the cut on its port d}

test loop-no-cell {a netlist without the cell fails} -body {
    mirlaw::loop::classify "$::devices" banba G
} -returnCodes error -result {the netlist has no subcircuit banba}

test loop-rails {an operating point that stays outside the rails fails} -body {
    set ca [expr {1 / (2 * $pi * 100e3 * 100)}]
    probe_text rails [loop_cell $ca "" 1p "i1 VSS N 10m\nr1 N VSS 1k\n"]
} -returnCodes error -match glob -result {ngspice: mirlaw: the operating point stays outside the rails*}

# CORE GUARD
# The sign-off script runs the one-pole loop with ideal sources on the
# core's nets, which the guard reads. The real state drops 54 mV across R0;
# the false state only 3 mV.
proc signoff_loop {name core} {
    global env header scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set netlist [file join $folder netlist.spice]
    set ca [expr {1 / (2 * $::pi * 100e3 * 100)}]
    set handle [open $netlist w]
    puts $handle [loop_cell $ca "" 1p $core]
    close $handle
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder]
    set status [catch {exec tclsh [file join $::root xschem benches loop.tcl] sky130A banba 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    return [list $status [lindex [split $output \n] 0]]
}

test loop-core-real {the loop bench passes a core in its real state} -body {
    signoff_loop core_real "vb B VSS 0.70\nve2 E2 VSS 0.646\nvat AT VSS 0.65\nvbt BT VSS 0.65\n"
} -match glob -result {0 {pm_deg = *}}

test loop-core-false {the loop bench fails a core in the false state} -body {
    signoff_loop core_false "vb B VSS 0.70\nve2 E2 VSS 0.697\nvat AT VSS 0.65\nvbt BT VSS 0.65\n"
} -match glob -result {1 {loop: ngspice: mirlaw: the operating point stays outside the rails or off the real state*}}

# Just inside and just past each bound of the guard: 28 and 26 mV across
# R0 at 27 C (the bound is 26.9 mV there), and AT and BT 19 and 21 mV apart
# with either one above.
test loop-core-drop-bound {the loop bench passes 28 mV across R0 at 27 C and fails 26 mV} -body {
    list [lindex [signoff_loop drop_inside "vb B VSS 0.70\nve2 E2 VSS 0.672\nvat AT VSS 0.65\nvbt BT VSS 0.65\n"] 0] \
        [lindex [signoff_loop drop_past "vb B VSS 0.70\nve2 E2 VSS 0.674\nvat AT VSS 0.65\nvbt BT VSS 0.65\n"] 0]
} -result {0 1}

test loop-core-inputs-bound {the loop bench passes AT and BT 19 mV apart and fails 21 mV, either one above} -body {
    lmap {at bt} {0.669 0.65 0.671 0.65 0.65 0.669 0.65 0.671} {
        lindex [signoff_loop inputs_${at}_$bt "vb B VSS 0.70\nve2 E2 VSS 0.646\nvat AT VSS $at\nvbt BT VSS $bt\n"] 0
    }
} -result {0 1 0 1}

test loop-core-no-e2 {the loop bench fails a netlist without net E2} -body {
    signoff_loop core_no_e2 "vb B VSS 0.70\nvat AT VSS 0.65\nvbt BT VSS 0.65\n"
} -result {1 {loop: banba has no net e2, which the guard of the operating point reads}}

# MARGINS
# Points of T as {f {re im}}.
proc polar {f magnitude_db phase} {
    set magnitude [expr {10 ** ($magnitude_db / 20.0)}]
    set radians [expr {$phase * 3.141592653589793 / 180.0}]
    list $f [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# |T| falls through 0 dB halfway between 1 kHz and 100 kHz on log f, where
# the phase is halfway too.
test loop-margins-interpolated {the crossing is interpolated on log frequency} -body {
    set result [mirlaw::loop::margins [list [polar 1 20 0] [polar 1e3 10 -60] [polar 1e5 -10 -120] [polar 1e6 -30 -170]]]
    list [format %.1f [dict get $result ugf_hz]] [format %.2f [dict get $result pm_deg]] [format %.1f [dict get $result gain_db]]
} -result {10000.0 90.00 20.0}

# A phase that passes -180 is unwrapped, so a negative margin reads as one.
test loop-margins-unwrapped {a phase past -180 degrees gives a negative margin} -body {
    set result [mirlaw::loop::margins [list [polar 1 20 -10] [polar 10 10 -170] [polar 100 5 170] [polar 1000 -5 150]]]
    format %.1f [dict get $result pm_deg]
} -result -20.0

# Two crossings: the first fall through 1 counts, whichever comes higher.
test loop-margins-first-crossing {the first fall of |T| through 1 counts} -body {
    set first [mirlaw::loop::margins [list [polar 1 10 0] [polar 10 -10 -40] [polar 100 10 -80] [polar 1000 -10 -100]]]
    set second [mirlaw::loop::margins [list [polar 1 10 0] [polar 10 -10 -100] [polar 100 10 -80] [polar 1000 -10 -40]]]
    list [format %.2f [dict get $first pm_deg]] [format %.2f [dict get $second pm_deg]]
} -result {160.00 130.00}

test loop-margins-positive-feedback {a loop gain negative at low frequency fails} -body {
    mirlaw::loop::margins [list [polar 1 20 180] [polar 1e3 -10 90]]
} -returnCodes error -match glob -result {the loop gain is not positive*}

test loop-margins-below-one {a loop gain below 1 at low frequency fails} -body {
    mirlaw::loop::margins [list [polar 0.01 -3 0] [polar 1e3 -10 -90]]
} -returnCodes error -match glob -result {the loop gain is -3.0 dB at 0.01 Hz*}

test loop-margins-no-crossing {a loop gain that never falls through 1 fails} -body {
    mirlaw::loop::margins [list [polar 1 20 0] [polar 1e3 10 -90]]
} -returnCodes error -match glob -result {the loop gain does not fall through 1*}

# MIDDLEBROOK
# A driver of open-circuit gain H = 50 and source impedance Zs = 1 kOhm
# into a load of ZL = 4 kOhm: the loop gain is H ZL / (Zs + ZL) = 40,
# while the voltage run alone reads Tv = H + Zs/ZL = 50.25 and the current
# run Ti = (H + 1) ZL / Zs = 204.
test loop-middlebrook {the two runs combine to the loaded loop gain} -body {
    set tv {50.25 0.0}
    set ti {204.0 0.0}
    lassign [mirlaw::loop::combine $tv $ti] re im
    list [format %.6f $re] [format %.6f $im]
} -result {40.000000 0.000000}

test loop-gain-lengths {two runs of different length fail} -body {
    mirlaw::loop::gain [list {1 {1 0} {-10 0}} {10 {1 0} {-5 0}}] [list {1 {0.5 0}}]
} -returnCodes error -result {the two ac runs differ in length or are empty}

test loop-columns-garbled {a garbled line of the ac data fails} -body {
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle "1.0 2.0 3.0\n1.0 2,0 3.0"
    close $handle
    mirlaw::loop::read_columns $path 3
} -returnCodes error -match glob -result {*not a number: 2,0}

test loop-columns-missing {a missing file of ac data fails} -body {
    mirlaw::loop::read_columns [file join $scratch none.txt] 3
} -returnCodes error -match glob -result {*was not written}

# SECOND CUT
# The block at tt, cut at G as the bench cuts it and again at MN5's gate,
# with every other terminal on X on the drive side. One loop passes both
# cuts, so both read the same loop gain.
proc block_files {} {
    global scratch kit
    set header [file join $scratch block_header.spice]
    set handle [open $header w]
    puts $handle "* tt\n[mirlaw::library_lines $kit nominal].param vdd=3.3\n.temp 27"
    close $handle
    set text ""
    foreach path [list [file join $::root build sky130 banba.spice] \
            [file join $::root netlist sky130A mirror.spice] [file join $::root netlist sky130A bjt_array.spice]] {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    set netlist [file join $scratch block.spice]
    set handle [open $netlist w]
    puts $handle $text
    close $handle
    return [list $header $netlist $text]
}

test loop-block-second-cut {the block's loop read at G and at MN5's gate agrees} -body {
    lassign [block_files] header netlist text
    set folder [file join $scratch block_g]
    file mkdir $folder
    set at_g [mirlaw::loop::probe $kit $header $netlist banba G $folder]
    set drive [dict create]
    foreach line [mirlaw::loop::lines $text] {
        set name [string tolower [lindex $line 0]]
        if {[string index $name 0] ni {x m c}} {
            continue
        }
        set index 0
        foreach node [dict get [mirlaw::loop::element $line] nodes] {
            if {$node eq "x" && !($name eq "xmn5" && $index == 1)} {
                dict lappend drive $name $index
            }
            incr index
        }
    }
    set folder [file join $scratch block_x]
    file mkdir $folder
    set deck [mirlaw::loop::deck $header [mirlaw::loop::cut $text banba X $drive] banba X [dict get $kit block nodeset]]
    set at_x [mirlaw::loop::probe_deck $kit $deck $folder]
    list [expr {abs([dict get $at_g gain_db] - [dict get $at_x gain_db]) < 0.05}] \
        [expr {abs([dict get $at_g pm_deg] - [dict get $at_x pm_deg]) < 0.5}] \
        [expr {abs([dict get $at_g ugf_hz] / [dict get $at_x ugf_hz] - 1) < 0.01}] \
        [format %.1f [dict get $at_g pm_deg]]
} -result {1 1 1 57.6}
