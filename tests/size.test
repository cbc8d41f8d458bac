# SIZE

lappend auto_path [file join $::root lib]
package require mirlaw

set scratch [file join $::root build tests size]
file delete -force $scratch
file mkdir $scratch
set committed_design [mirlaw::read_design [file join $::root designs sky130A.tcl]]

# HAND-SOLVED IDEAL CORE
# Ideal diodes (Q2 as one diode of area 8), ideal resistors and a mirror of
# three transconductors, each driven from G through its own gate source and
# held by the tool's own bounded amplifier. It takes the sources of a
# one-segment mirror and is perturbed by the list that size uses, so a
# source the hand solution below does not know fails its test.
set ideal {
    is 1e-16 r0 107.6e3 ra 1.1445e6 k 0.89 r3 552.9e3 gm 0.8e-6 vdd 3.3
}
set one_segment {mirror {segments 1 width 20.0}}

proc ideal_core {values design} {
    dict with values {}
    set parameters [lmap name [mirlaw::core_sources $design] {string cat $name =0}]
    set text ".model dq d is=$is\n"
    append text ".subckt core vdd vref g [join $parameters]\n"
    foreach {name node} {1 a 2 b 3 vref} {
        append text "vgmp$name g gmp$name {dvt_mp${name}_1*1e-3}\n"
        append text "gm$name vdd $node vdd gmp$name {$gm*(1+dmp$name)}\n"
    }
    append text "vq1 a e1 {dq1}\nd1 e1 0 dq\nd2 e2 0 dq 8\n"
    append text "r0 b e2 {$r0*(1+dr0)}\n"
    append text "rat a at {[expr {(1 - $k) * $ra}]*(1+drat)}\nrab at 0 {[expr {$k * $ra}]*(1+drab)}\n"
    append text "rbt b bt {[expr {(1 - $k) * $ra}]*(1+drbt)}\nrbb bt 0 {[expr {$k * $ra}]*(1+drbb)}\n"
    append text "r3 vref 0 {$r3*(1+dr3)}\n"
    append text [mirlaw::core_amplifier $vdd]
    append text ".ends\n"
    return $text
}

# Linearised core, per unit of each source (fractions, or volts for the
# offset and the diode shift); returns VREF's relative change. A gate
# source of 1 mV lifts its transconductor's current by gm x 1 mV.
proc hand_sensitivity {values source step} {
    dict with values {}
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set ip [expr {$vt * log(8) / $r0}]
    set u [expr {$vt * log($ip / $is)}]
    set c [expr {$ip + $u / $ra}]
    set a [expr {$ip / $vt / (1 + log(8))}]
    set b [expr {$ip / $vt * log(8) / (1 + log(8))}]
    set g1 [expr {$ip / $vt + 1 / $ra}]
    foreach name {d1 d2 d3 q rho0 rat rab rbt rbb rho3 off} {
        set $name 0.0
    }
    if {[regexp {^dvt_mp([123])_1$} $source -> device]} {
        set d$device [expr {$step * 1e-3 * $gm / $c}]
    } else {
        switch $source {
            voff {set off [expr {$step * 1e-3}]}
            dq1 {set q $step}
            dmp1 {set d1 $step}
            dmp2 {set d2 $step}
            dmp3 {set d3 $step}
            dr0 {set rho0 $step}
            drat {set rat $step}
            drab {set rab $step}
            drbt {set rbt $step}
            drbb {set rbb $step}
            dr3 {set rho3 $step}
            default {error "no hand solution for the source $source"}
        }
    }
    set rho_a [expr {(1 - $k) * $rat + $k * $rab}]
    set rho_b [expr {(1 - $k) * $rbt + $k * $rbb}]
    set tap_a [expr {(1 - $k) * ($rab - $rat)}]
    set tap_b [expr {(1 - $k) * ($rbb - $rbt)}]
    set delta [expr {$off / $k + $u * ($tap_b - $tap_a)}]
    set du [expr {($c * ($d1 - $d2) + $ip / $vt * $q + $u / $ra * ($rho_a - $rho_b) \
        - ($a + 1 / $ra) * $delta - $a * $ip * $r0 * $rho0) / $b}]
    set dc [expr {$g1 * $du - $u / $ra * $rho_a - $c * $d1 - $ip / $vt * $q}]
    return [expr {$dc / $c + $d3 + $rho3}]
}

set sky130 [mirlaw::kit sky130A]
set perturbations [mirlaw::core_perturbations $one_segment]
set tool [mirlaw::sensitivities $sky130 "* ideal core\n.temp 27\n" [ideal_core $ideal $one_segment] $perturbations $scratch ideal]

foreach perturbation $perturbations {
    lassign $perturbation source step
    test size-sensitivity-$source "the tool's sensitivity to $source is within 5 % of the hand value" -body {
        set hand [expr {100.0 * [hand_sensitivity $ideal $source $step]}]
        set measured [dict get $tool sensitivity $source]
        expr {abs($measured - $hand) <= 0.05 * abs($hand) ? "within" : "$measured against $hand"}
    } -result within
}

test size-sensitivity-sum {the three mirror sensitivities add up to nearly nothing} -body {
    set sum [expr {[dict get $tool sensitivity dmp1] + [dict get $tool sensitivity dmp2] + [dict get $tool sensitivity dmp3]}]
    expr {abs($sum) < 0.05}
} -result 1

# PERTURBATION LIST
# The list that size perturbs must hold the amplifier's offset, the IS of
# Q1, the widths of MP1 to MP3, the lengths of the six core resistors and
# the gate of every mirror segment, each at its documented step.

proc perturbation_problems {segments} {
    set list [mirlaw::core_perturbations [dict create mirror [dict create segments $segments width 20.0]]]
    set expected {voff dq1 dmp1 dmp2 dmp3 dr0 drat drab drbt drbb dr3}
    foreach device {mp1 mp2 mp3} {
        for {set index 1} {$index <= $segments} {incr index} {
            lappend expected dvt_${device}_$index
        }
    }
    set problems {}
    set names [lmap perturbation $list {lindex $perturbation 0}]
    if {[lsort $names] ne [lsort $expected]} {
        lappend problems "sources [lsort $names]"
    }

    # Steps: 1 mV, IS up 1 % (VT ln 1.01 at 27 C), 1 %
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    foreach perturbation $list {
        lassign $perturbation name step unit
        switch -glob $name {
            voff - dvt_* {set wanted 1.0}
            dq1 {set wanted [expr {-$vt * log(1.01)}]}
            default {set wanted 0.01}
        }
        if {![string is double -strict $step] || abs($step / $wanted - 1) > 0.005 || $unit != 1} {
            lappend problems "$name $step $unit"
        }
    }
    return $problems
}

# A child interpreter with a command limit, so that a procedure that loops
# forever on a bad input fails the test instead of hanging the suite.
proc limited {script} {
    set child [interp create]
    $child eval [list lappend auto_path [file join $::root lib]]
    $child eval {package require mirlaw}
    interp limit $child commands -value [expr {[$child eval info cmdcount] + 100000}]
    set status [catch {$child eval $script} message]
    interp delete $child
    if {[string match "*limit exceeded*" $message]} {
        return hung
    }
    return $status
}

test size-perturbations-cover {the list covers every source of a one- and a four-segment mirror at its step} -body {
    list [perturbation_problems 1] [perturbation_problems 4]
} -result {{} {}}

test size-perturbations-no-segments {a mirror of no segments has no perturbation list} -body {
    limited {mirlaw::core_perturbations {mirror {segments 0 width 20.0}}}
} -result 1

test size-perturbations-garbled {a missing or garbled segment count fails} -body {
    list [limited {mirlaw::core_perturbations {mirror {width 20.0}}}] \
        [limited {mirlaw::core_perturbations {mirror {segments two width 20.0}}}]
} -result {1 1}

# BOUNDED AMPLIFIER
# The tool's amplifier at 3.3 and 2.0 V, swept 20 mV either side of zero
# input: vdd - 2.5 V at zero, within 1 mV of its rails vdd and vdd - 5 V at
# the ends without passing them, and a 1 mV offset moves the zero to 1 mV.
# A second sweep in 1 uV steps gives 2.5 tanh(0.04) = 0.09995 V lower at
# 1 uV (a gain of 1e5 falling as AT rises).

proc amplifier_problems {} {
    global sky130 scratch
    set deck "* core amplifier\nvin in 0 0.6\nvbt bt 0 0.6\n"
    foreach vdd {3.3 2.0} {
        set name amp[string map {. {}} $vdd]
        append deck ".subckt $name at bt g voff=0\n[mirlaw::core_amplifier $vdd].ends\n"
        append deck "x$name in bt g$name $name\nxoff$name in bt goff$name $name voff=1\n"
    }
    append deck ".control\nset num_threads=1\ndc vin 0.58 0.62 1m\n"
    foreach vdd {3.3 2.0} {
        set name amp[string map {. {}} $vdd]
        foreach {label expression} [list low g$name\[0\] zero g$name\[20\] high g$name\[40\] \
                offset goff$name\[21\] most "vecmax(g$name)" least "vecmin(g$name)"] {
            append deck "let ${name}_$label = $expression\necho mirlaw $vdd $label \$&${name}_$label\n"
        }
    }
    append deck "dc vin 0.59998 0.60002 1u\n"
    foreach vdd {3.3 2.0} {
        set name amp[string map {. {}} $vdd]
        append deck "let ${name}_up = g$name\[21\]\necho mirlaw $vdd up \$&${name}_up\n"
    }
    append deck "quit\n.endc\n.end\n"
    set lines [dict get [mirlaw::run_decks $sky130 [file join $scratch amplifier] [dict create amplifier $deck]] amplifier]

    set values [dict create]
    foreach line $lines {
        if {[regexp {^mirlaw (\S+) (\w+) (\S+)$} $line -> vdd label value]} {
            dict set values $vdd $label $value
        }
    }
    set problems {}
    foreach vdd {3.3 2.0} {
        if {![dict exists $values $vdd]} {
            lappend problems "no output at $vdd V"
            continue
        }
        dict with values $vdd {}
        set centre [expr {$vdd - 2.5}]
        set top $vdd
        set bottom [expr {$vdd - 5.0}]
        foreach {check label} [list \
                {abs($zero - $centre) < 1e-3} zero \
                {abs($up - ($centre - 2.5 * tanh(0.04))) < 1e-4} gain \
                {abs($offset - $centre) < 1e-3} offset \
                {$low > $top - 1e-3 && $most <= $top + 1e-6} top \
                {$high < $bottom + 1e-3 && $least >= $bottom - 1e-6} bottom] {
            if {![expr $check]} {
                lappend problems "$label at $vdd V"
            }
        }
    }
    return $problems
}

test size-amplifier-bounds {the core deck's amplifier holds its centre, sign, offset and rails} -body {
    amplifier_problems
} -result {}

test size-amplifier-garbled {the amplifier needs a supply in volts} -body {
    list [catch {mirlaw::core_amplifier 3.3V}] [catch {mirlaw::core_amplifier}]
} -result {1 1}

# CORE WITH KIT DEVICES
# The committed resistors with a two-segment mirror of 20 um at tt. Hand
# figures: VREF is the design's 0.6 V, Q1 and Q2 at equal currents sit
# VT ln 8 = 53.8 mV apart, and the branch carries half the spec's 0.8 uA as
# PTAT current plus VBE over RA (RA / R0 taken from the resistor squares).
# VREF is MP3's current in R3, so its sensitivity to R3 and to MP3's width
# is +1; equal steps of the three widths, or of the six resistors, leave
# the current and VREF nearly where they were.

proc committed_resistors {} {
    set resistors [dict create]
    foreach line [split [mirlaw::read_file [file join $::root xschem banba.sch]] \n] {
        if {[regexp {name=XR(0|AT|AB|BT|BB|3) W_sky130=(\S+) L_sky130=(\S+)} $line -> name width length]} {
            dict set resistors r[string tolower $name] [dict create width $width length $length]
        }
    }
    return $resistors
}

set kit_design [dict create mirror {segments 2 width 20.0} units 1 resistors [committed_resistors]]

test size-kit-core-point {the core with kit devices against the hand figures} -body {
    set deck "[mirlaw::core_header $sky130][mirlaw::core_subckt $sky130 $kit_design]"
    append deck "vdd vdd 0 [dict get $sky130 supply]\nxcore vdd vref g core\n.nodeset v(g)=[expr {[dict get $sky130 supply] - 1.4}]\n"
    append deck ".control\nset num_threads=1\nop\necho mirlaw \$&v(vref) \$&i(v.xcore.vs3) \$&v(xcore.a) \$&v(xcore.e2)\nquit\n.endc\n.end\n"
    set lines [dict get [mirlaw::run_decks $sky130 [file join $scratch kit] [dict create point $deck]] point]
    if {![regexp {mirlaw (\S+) (\S+) (\S+) (\S+)} [lsearch -inline $lines "mirlaw *"] -> vref branch a e2]} {
        error "the kit core deck printed no values"
    }
    set spec [mirlaw::read_spec [file join $::root spec banba.tcl] sky130A]
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set dw [dict get $sky130 block resistor_dw]
    foreach name {r0 rat rab} {
        set squares($name) [expr {[dict get $kit_design resistors $name length] / ([dict get $kit_design resistors $name width] - $dw)}]
    }
    set ratio [expr {($squares(rat) + $squares(rab)) / $squares(r0)}]
    set hand_branch [expr {[dict get $spec branch_current] / 2.0 * (1 + $a / ($ratio * $vt * log(8)))}]
    set problems {}
    if {abs($vref / [dict get $spec vref] - 1) > 0.02} {
        lappend problems "VREF $vref V"
    }
    if {abs(($a - $e2) / ($vt * log(8)) - 1) > 0.02} {
        lappend problems "Q1 and Q2 apart by [format %.2f [expr {($a - $e2) * 1e3}]] mV"
    }
    if {abs($branch / $hand_branch - 1) > 0.05} {
        lappend problems "branch $branch A against $hand_branch A"
    }
    set problems
} -result {}

test size-kit-core-sensitivities {every source of the real list moves VREF with the right sign and size} -body {
    set list [mirlaw::core_perturbations $kit_design]
    set core [mirlaw::sensitivities $sky130 [mirlaw::core_header $sky130] [mirlaw::core_subckt $sky130 $kit_design] \
        $list [file join $scratch kit] sensitivities]
    set s [dict get $core sensitivity]
    set problems {}
    foreach perturbation $list {
        set name [lindex $perturbation 0]
        if {abs([dict get $s $name]) < 1e-3} {
            lappend problems "$name does not move VREF"
        }
        if {[regexp {^dvt_(mp[123])_} $name -> device]
                && [dict get $s $name] * [dict get $s d$device] <= 0} {
            lappend problems "$name against d$device"
        }
    }
    foreach name {dr3 dmp3} {
        if {abs([dict get $s $name] - 1) > 0.02} {
            lappend problems "$name [dict get $s $name]"
        }
    }
    if {[dict get $s voff] >= 0} {
        lappend problems "voff [dict get $s voff]"
    }
    set widths [expr {[dict get $s dmp1] + [dict get $s dmp2] + [dict get $s dmp3]}]
    set resistors 0.0
    foreach name {dr0 drat drab drbt drbb dr3} {
        set resistors [expr {$resistors + [dict get $s $name]}]
    }
    if {abs($widths) > 0.05 || abs($resistors) > 0.05} {
        lappend problems "sums $widths and $resistors"
    }
    set problems
} -result {}

test size-kit-core-missing-resistor {a design without R3 has no core deck} -body {
    set design $kit_design
    dict unset design resistors r3
    catch {mirlaw::core_subckt $sky130 $design}
} -result 1

# LAW-OF-AREA SPLIT
# Two sources of K = 2 and 1 % um and a target of 0.5 %: the total is
# (2 + 1)^2 / 0.25 = 36 um2, spent as 24 and 12 um2.

proc split_of {parts} {
    set result [mirlaw::split_area $parts 0.5]
    set areas {}
    foreach name {big small} {
        lappend areas [format %.6f [dict get $result parts $name device_area]]
    }
    lappend areas [format %.6f [dict get $result total]]
}

test split-two-sources {two sources split as the hand calculation says} -body {
    split_of {{name big coefficient 2.0 devices 1} {name small coefficient 1.0 devices 1}}
} -result {24.000000 12.000000 36.000000}

test split-two-sources-reversed {the same two sources given in the other order} -body {
    split_of {{name small coefficient 1.0 devices 1} {name big coefficient 2.0 devices 1}}
} -result {24.000000 12.000000 36.000000}

test split-sigma-met {the split meets the target sigma exactly} -body {
    set result [mirlaw::split_area {{name p coefficient 3.0 devices 2} {name q coefficient 1.5 devices 3} {name r coefficient 0.7 devices 1}} 0.6 0.2]
    set sum 0.0
    foreach name {p q r} {
        set sum [expr {$sum + [dict get $result parts $name sigma] ** 2}]
    }
    format %.6f [expr {sqrt($sum + 0.2 ** 2)}]
} -result 0.600000

test split-capped {a part held at its maximum area leaves the others the rest} -body {
    set result [mirlaw::split_area {{name big coefficient 2.0 devices 1 max_area 20} {name small coefficient 1.0 devices 1}} 0.5]
    list [format %.3f [dict get $result parts big device_area]] \
        [format %.4f [expr {sqrt([dict get $result parts big sigma] ** 2 + [dict get $result parts small sigma] ** 2)}]]
} -result {20.000 0.5000}

test split-fixed-too-large {fixed sources that use up the target fail} -body {
    catch {mirlaw::split_area {{name a coefficient 1.0 devices 1}} 0.5 0.6}
} -result 1

test split-garbled {a part with a garbled coefficient fails} -body {
    catch {mirlaw::split_area {{name a coefficient much devices 1}} 0.5}
} -result 1

# AREA LIMIT

test area-limit-just-past {an estimate 1 um2 past the limit fails, one at it passes} -body {
    list [catch {mirlaw::check_area 50001 50000}] [catch {mirlaw::check_area 50000 50000}]
} -result {1 0}

# SPEC AND INPUTS

proc spec_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test spec-read {the committed spec reads for sky130A} -body {
    dict get [mirlaw::read_spec [file join $::root spec banba.tcl] sky130A] vref
} -result 0.6

test spec-garbled {a spec with a brace left open is refused, naming the line where it opened} -body {
    list [catch {mirlaw::read_spec [spec_file garbled.tcl "# targets\nsky130A \{vref 0.6\n  ratio 8"] sky130A} message] \
        [string match "*garbled.tcl, line 2: the brace opened here is not closed" $message]
} -result {1 1}

test spec-command {a command in the spec is refused, and does not run} -body {
    set made [file join $::scratch made_by_spec]
    file delete -force $made
    set path [spec_file command.tcl "sky130A {vref 0.6 ratio \[close \[open $made w\]\]}"]
    list [catch {mirlaw::read_spec $path sky130A} message] [string match "*command.tcl, line 1: \\\[ would make Tcl run*" $message] \
        [file exists $made]
} -result {1 1 0}

test spec-variable {a variable or a backslash in the spec is refused} -body {
    list [catch {mirlaw::read_spec [spec_file variable.tcl "sky130A {vref \$x}"] sky130A} first] \
        [catch {mirlaw::read_spec [spec_file backslash.tcl "sky130A {vref 0.6 \\\n ratio 8}"] sky130A} second] \
        [string match "*line 1: \$ would*" $first] [string match "*line 1: a backslash would*" $second]
} -result {1 1 1 1}

test spec-dict-create {the old form that ran dict create is refused with the new form named} -body {
    list [catch {mirlaw::read_spec [spec_file old.tcl "dict create sky130A {vref 0.6}"] sky130A} message] $message
} -match glob -result {1 {*old.tcl, line 1: 'dict' is a command; write each kit as its name and its entry in braces}}

test spec-brace-closed-twice {a closing brace with no opening one is refused with its line} -body {
    list [catch {mirlaw::read_spec [spec_file closed.tcl "sky130A {vref 0.6}\n\x7d"] sky130A} message] [string match "*closed.tcl, line 2: a closing brace*" $message]
} -result {1 1}

test spec-odd-words {a kit without its entry is refused} -body {
    list [catch {mirlaw::read_spec [spec_file odd.tcl "sky130A {vref 0.6} ihp-sg13g2"] sky130A} message] [string match "*not pairs of a kit's name and its entry" $message]
} -result {1 1}

test spec-missing-key {a spec without the target sigma is an error} -body {
    list [catch {mirlaw::read_spec [spec_file nosigma.tcl {sky130A {vref 0.6 branch_current 1u ratio 8 area_limit 50000 supply {2.0 3.6}}}] sky130A} message] $message
} -result [list 1 "spec [file join $scratch nosigma.tcl] lacks sigma_pct for sky130A"]

test spec-vref-over-1v {a reference of 1 V or more is refused} -body {
    catch {mirlaw::read_spec [spec_file high.tcl {sky130A {vref 1.0 branch_current 1u ratio 8 sigma_pct 0.7 area_limit 50000 supply {2.0 3.6}}}] sky130A}
} -result 1

test size-nokit {size refuses an unknown kit} -body {
    set status [catch {exec tclsh [file join $::root bin mirlaw] size -kit nokit -spec [file join $::root spec banba.tcl] 2>@1} output]
    list $status [string match "*unknown kit 'nokit'*" $output]
} -result {1 1}

test size-missing-table {a missing coefficient table is a clear error} -body {
    list [catch {mirlaw::load_table sky130A nodevice} message] [string match "*coefficient table*nodevice.tcl not found" $message]
} -result {1 1}

test bench-design-value {the dc bench's design value is the spec's VREF} -body {
    set handle [open [file join $::root xschem benches dc.sch]]
    set text [read $handle]
    close $handle
    regexp {v\(vref\) / ([0-9.]+) - 1} $text -> value
    expr {$value == [dict get [mirlaw::read_spec [file join $::root spec banba.tcl] sky130A] vref]}
} -result 1

# SCHEMATIC ATTRIBUTES

test attributes-edit {size edits only its kit's attributes of the named instances} -body {
    set path [file join $scratch banba.sch]
    file copy -force [file join $::root xschem banba.sch] $path
    mirlaw::set_attributes $path {XM1 {W_sky130 7 L_sky130 3}}
    set handle [open $path]
    set line [lsearch -inline [split [read $handle] \n] "*name=XM1 *"]
    close $handle
    regexp {W_sky130=([^\s\}]+) L_sky130=([^\s\}]+) W_sg13g2=([^\s\}]+) L_sg13g2=([^\s\}]+)} $line -> w l wi li
    list $w $l $wi $li
} -result {7 3 1u 1u}

test attributes-missing-instance {an instance the schematic lacks is an error} -body {
    set path [file join $scratch banba.sch]
    catch {mirlaw::set_attributes $path {XNONE {W_sky130 1}}}
} -result 1

test resistor-size-value {a sized resistor has the asked value at a kit width} -body {
    set widths {0.35 0.69 1.41 2.85 5.73}
    set resistor [mirlaw::resistor_size 552.9e3 2000.0 820 $widths 0.056]
    set value [expr {2000.0 * [dict get $resistor length] / ([dict get $resistor width] - 0.056)}]
    list [expr {abs($value / 552.9e3 - 1) < 1e-3}] [expr {[dict get $resistor width] in $widths}]
} -result {1 1}

# Ideal width sqrt(820 x 2000 / 552.9e3) + 0.056 = 1.78 um lies nearer 1.41
# than 2.85 on a log scale; 3000 um2 asks for 3.35 um, nearer 2.85.
test resistor-size-nearest {the kit width nearest the ideal one on a log scale} -body {
    set widths {0.35 0.69 1.41 2.85 5.73}
    list [dict get [mirlaw::resistor_size 552.9e3 2000.0 820 $widths 0.056] width] \
        [dict get [mirlaw::resistor_size 552.9e3 2000.0 3000 $widths 0.056] width]
} -result {1.41 2.85}

test resistor-size-short {a body under 10 um takes a wider width} -body {
    dict get [mirlaw::resistor_size 4e3 2000.0 10 {0.35 5.73} 0.056] width
} -result 5.73

test resistor-size-none {no kit width that gives 10 um of body is an error} -body {
    catch {mirlaw::resistor_size 1e3 2000.0 100 {0.35 0.69} 0.056}
} -result 1

# C_X OF UNITS
# Each unit stacks both MIM layers at 2 fF/um2 each. 23.5 pF at 4 fF/um2 is
# 5,875 um2, so 7 units of at most 900 um2, each 28.97 um on a side.
test capacitor-units {C_X is split into stacked units of at most 30 x 30 um} -body {
    set kit [mirlaw::kit sky130A]
    set design [mirlaw::capacitor_units $kit {} 23.5e-12]
    set cx [dict get $design cx]
    list [dict get $cx units] [dict get $cx side] [dict get $cx layers] [format %.2f [expr {[dict get $cx capacitance] * 1e12}]]
} -result {7 28.97 2 23.50}

test capacitor-units-exact {a capacitance of exactly one full unit stays one unit} -body {
    set design [mirlaw::capacitor_units [mirlaw::kit sky130A] {} 3.6e-12]
    list [dict get $design cx units] [dict get $design cx side]
} -result {1 30.00}

# The cell netlist types out both devices of a unit, met4 on n
test capacitor-netlist-stacked {each unit of the cap array is one device in each MIM layer} -body {
    set lines [split [mirlaw::read_file [file join $::root netlist sky130A cap_array.spice]] \n]
    set units [dict get [mirlaw::read_design [file join $::root designs sky130A.tcl]] cx units]
    list [llength [lsearch -all -regexp $lines {^XC\d+A n p sky130_fd_pr__cap_mim_m3_1 }]] \
        [llength [lsearch -all -regexp $lines {^XC\d+B p n sky130_fd_pr__cap_mim_m3_2 }]] $units
} -match regexp -result {^(\d+) \1 \1$}

# HEADROOM RULES
# A point whose every margin is 100 mV or more; each case moves one value
# to put its rule 1 mV past its bound, or 1 mV inside it.
set point {
    vdd 2.0 g 0.45 s5 0.02 vdsat_mn5 0.08 at 0.70 vsg_pair 0.95 vdsat_tail 0.10 x 0.90 y 0.85
    vds_mp1 0.60 vdsat_mp1 0.40 vds_mp2 0.60 vdsat_mp2 0.40 vds_mp3 0.60 vdsat_mp3 0.40
    vds_mpd 0.60 vdsat_mpd 0.40 vds_mpl 0.60 vdsat_mpl 0.40 vds_mnb 0.60 vdsat_mnb 0.20
    vds_mnb2 0.60 vdsat_mnb2 0.20 vds_mtb 0.60 vdsat_mtb 0.20 vds_mn3 0.60 vdsat_mn3 0.30
    vdsat_pair 0.10 trip 1.0 vdsat_msc 0.50 vdsat_msh 0.50 temp 27
}

proc rule_margin {rule changes} {
    set values [dict merge $::point $changes]
    format %.1f [expr {[dict get [mirlaw::headroom_margins $values] $rule] * 1e3}]
}

test headroom-base {every rule holds at the base point} -body {
    mirlaw::broken_rules [mirlaw::headroom_margins $point]
} -result {}

# VSG 1.55 + VDSAT 0.08 + drop 0.02 + 0.15 = 1.80; G at 0.249 is 1 mV past
test headroom-mirror-stack {the mirror stack just past and just inside its bound} -body {
    list [rule_margin mirror_stack {g 0.249}] [rule_margin mirror_stack {g 0.251}]
} -result {-1.0 1.0}

# With 100 mV on RS5 and 200 mV of VDSAT on MN5, G at 0.45 V puts the stack
# exactly at 2.0 V. A sum that left out either drop, or counted one twice,
# would be 100 or 200 mV off, so each term is moved in turn to 1 mV past
# and 1 mV inside the bound, and last at a 3.3 V supply.
set drops {g 0.45 s5 0.10 vdsat_mn5 0.20}

test headroom-mirror-stack-drops {each term of the mirror stack just past and just inside its bound} -body {
    lmap change {{g 0.449} {g 0.451} {s5 0.101} {s5 0.099} {vdsat_mn5 0.201} {vdsat_mn5 0.199} {vdd 3.3 g 0.449}} {
        rule_margin mirror_stack [dict merge $drops $change]
    }
} -result {-1.0 1.0 -1.0 1.0 -1.0 1.0 -1.0}

test headroom-mirror-stack-points {a stack 1 mV past its bound at one of two points fails, in either order} -body {
    set past [dict create margins [mirlaw::headroom_margins [dict merge $point $drops {g 0.449}]]]
    set inside [dict create margins [mirlaw::headroom_margins [dict merge $point $drops {g 0.451}]]]
    list [join [mirlaw::headroom_broken [dict create low $past high $inside]] ", "] \
        [join [mirlaw::headroom_broken [dict create high $inside low $past]] ", "] \
        [join [mirlaw::headroom_broken [dict create low $inside high $inside]] ", "]
} -result {{mirror_stack at low (-1 mV)} {mirror_stack at low (-1 mV)} {}}

test headroom-mirror-stack-garbled {a point without RS5's drop, or with an unreadable one, fails} -body {
    list [catch {mirlaw::headroom_margins [dict remove [dict merge $point $drops] s5]}] \
        [catch {mirlaw::headroom_margins [dict merge $point $drops {s5 0.1o}]}]
} -result {1 1}

# k VBE 0.70 + VSG 0.95 + VSD(sat) + 0.05 against 2.0 V
test headroom-input-stack {the input stack just past and just inside its bound} -body {
    list [rule_margin input_stack {vdsat_tail 0.301}] [rule_margin input_stack {vdsat_tail 0.299}]
} -result {-1.0 1.0}

test headroom-saturation-stack {a stack's drain-side segment just past and inside 50 mV} -body {
    list [rule_margin saturation {vds_mp2 0.449}] [rule_margin saturation {vds_mp2 0.451}]
} -result {-1.0 1.0}

# M2's VSD is the tail node (0.70 + 0.95) less X
test headroom-saturation-pair {the pair's drain just past and inside its bound} -body {
    list [rule_margin saturation {x 1.499}] [rule_margin saturation {x 1.501}]
} -result {1.0 -1.0}

test headroom-saturation-mn4 {MN4's drain-side segment follows X above Y} -body {
    list [rule_margin saturation_mn4 {x 0.599}] [rule_margin saturation_mn4 {x 0.601}]
} -result {-1.0 1.0}

# The pair's drains at the higher of X and Y. With VDSAT at 0.20 V the
# tail node 1.65 V less VDSAT and 50 mV leaves 1.40 V; with VDSAT at 0.05 V
# five thermal voltages bind instead (129.3 mV at 27 C, 171.5 mV at 125 C).
test headroom-pair-drain {the pair's drain headroom follows the higher of X and Y} -body {
    list [rule_margin pair_drain {vdsat_pair 0.20 y 1.401}] [rule_margin pair_drain {vdsat_pair 0.20 y 1.399}] \
        [rule_margin pair_drain {vdsat_pair 0.20 x 1.401}] [rule_margin pair_drain {vdsat_pair 0.20 x 1.399}]
} -result {-1.0 1.0 -1.0 1.0}

test headroom-pair-drain-thermal {five thermal voltages bind in weak inversion and follow the temperature} -body {
    list [rule_margin pair_drain {vdsat_pair 0.05 y 1.5217}] [rule_margin pair_drain {vdsat_pair 0.05 y 1.5197}] \
        [rule_margin pair_drain {vdsat_pair 0.05 temp 125 y 1.4795}] [rule_margin pair_drain {vdsat_pair 0.05 temp 125 y 1.4775}]
} -result {-1.0 1.0 -1.0 1.0}

test headroom-pair-drain-no-temp {a point without its temperature fails} -body {
    mirlaw::headroom_margins [dict remove $point temp]
} -returnCodes error -match glob -result {*no temp*}

test headroom-startup {a start-up copy at the trip point just past and inside} -body {
    list [rule_margin startup_copies {vdsat_msh 0.951}] [rule_margin startup_copies {vdsat_msh 0.949}]
} -result {-1.0 1.0}

test headroom-mn5-vds {MN5's VDS just past and inside 150 mV} -body {
    list [rule_margin mn5_vds {g 0.169 vdsat_mn5 0.0}] [rule_margin mn5_vds {g 0.171 vdsat_mn5 0.0}]
} -result {-1.0 1.0}

test headroom-tail-vsd {the tail's VSD just past and inside 150 mV} -body {
    list [rule_margin tail_vsd {at 0.901 vdsat_tail 0.0}] [rule_margin tail_vsd {at 0.899 vdsat_tail 0.0}]
} -result {-1.0 1.0}

test headroom-worst-both-orders {the least margin is found in either order} -body {
    list [mirlaw::worst {a 0.2 b 0.1}] [mirlaw::worst {b 0.1 a 0.2}]
} -result {{b 0.1} {b 0.1}}

test headroom-missing-value {a point without MN5's VDSAT fails} -body {
    list [catch {mirlaw::headroom_margins [dict remove $point vdsat_mn5]} message] $message
} -result {1 {the point deck gave no vdsat_mn5}}

test headroom-garbled-value {a point with an unreadable value fails} -body {
    catch {mirlaw::headroom_margins [dict merge $point {g nan}]}
} -result 1

test headroom-garbled-deck {point deck output with an unreadable number fails} -body {
    catch {mirlaw::point_values {{mirlaw value g 0.4x}} tt}
} -result 1

test headroom-empty-deck {point deck output without values fails} -body {
    catch {mirlaw::point_values {{Error: no such vector}} tt}
} -result 1

# CORNERS OF THE LOCK

test lock-corners {the lock's nine corners are read in order} -body {
    set corners [mirlaw::lock_corners [file join $::root signoff banba_sky130.limits.toml]]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners 6] name] \
        [dict get [lindex $corners 6] res]
} -result {9 tt sf_hot_2v0_rlow low}

test lock-points {every corner at its own temperature and both ends, at 2.0 V, without repeats} -body {
    set corners [mirlaw::lock_corners [file join $::root signoff banba_sky130.limits.toml]]
    set points [mirlaw::headroom_points $corners {-40 125} 2.0]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point vdd}]] \
        [lsearch -inline [lmap point $points {dict get $point name}] sf_hot*atm40]
} -result {15 2.0 sf_hot_2v0_rlow_atm40}

test lock-garbled {a corner line that is not key = value fails} -body {
    set path [file join $scratch garbled.limits.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\]\nname = \"tt\"\nprocess tt\nvdd = 3.3\ntemp = 27"
    close $handle
    catch {mirlaw::lock_corners $path}
} -result 1

test lock-missing {a missing limits file fails} -body {
    catch {mirlaw::lock_corners [file join $scratch none.toml]}
} -result 1

test lock-passives {a corner's passives must be low or high} -body {
    catch {mirlaw::corner_models [mirlaw::kit sky130A] {name x process tt temp 27 vdd 2 res mid}}
} -result 1

# HAND EQUATIONS
# The secant -1.907 mV/K against (k/q) ln 8 = 0.17918 mV/K gives 10.64; a
# pole of 2 uS on 19 pF is 16.75 kHz; a loop of 1 uS, 1 and 0.5 with a G
# pole of 20 kHz needs 1e-6 x 0.5 / (2 pi x 10 kHz) = 7.96 pF; and the root
# sum of 0.3, 0.4 and 1.2 % is 1.3 %.

test hand-zero-tc {the zero-TC ratio of the secant against a hand value} -body {
    format %.2f [mirlaw::zero_tc_ratio -1.907e-3 8]
} -result 10.64

test hand-zero-tc-rising {a rising VBE has no zero-TC ratio} -body {
    catch {mirlaw::zero_tc_ratio 1e-3 8}
} -result 1

test hand-pole {the G pole against a hand value} -body {
    format %.2f [expr {[mirlaw::pole 2e-6 19e-12] / 1e3}]
} -result 16.75

test hand-shunt-capacitor {C_X against a hand value} -body {
    format %.2f [expr {[mirlaw::shunt_capacitor 1e-6 1.0 0.5 20e3] * 1e12}]
} -result 7.96

test hand-rss {the predicted sigma is the root sum of squares} -body {
    format %.3f [mirlaw::rss {0.3 0.4 1.2}]
} -result 1.300

# WRITING
# size runs in full and writes into a folder of its own; the committed
# files must equal what it writes. Its simulations are replayed from the
# committed record of a full run (make size-record), and a simulation whose
# deck or files changed since runs again.

test size-regenerates {the committed sizes, schematic and cell netlists equal what size writes} -body {
    set out [file join $scratch out]
    file delete -force $out
    set ::sized [mirlaw::size -kit sky130A -spec [file join $::root spec banba.tcl] -out $out \
        -replay [file join $::root tests cases size_replay_sky130A.txt]]
    set differ {}
    foreach file {layout/sky130A_sizes.tcl xschem/banba.sch designs/sky130A.tcl netlist/sky130A/bjt_array.spice netlist/sky130A/mirror.spice
            netlist/sky130A/pstack.spice netlist/sky130A/nstack.spice netlist/sky130A/cap_array.spice} {
        if {![file exists [file join $out $file]]
                || [mirlaw::read_file [file join $out $file]] ne [mirlaw::read_file [file join $::root $file]]} {
            lappend differ $file
        }
    }
    set differ
} -result {}

# The dc bench on the committed schematic at every corner, as a second
# simulation of the headroom that size computes from its point decks.
proc dc_figures {} {
    set status [catch {exec signoff sim [file join $::root signoff banba_sky130.toml] dc --schematic --samples 0 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^dc (\S+): (.*)$} $line -> corner values]} {
            foreach item [split $values ,] {
                if {[regexp {(\w+)=(\S+)} [string trim $item] -> key value]} {
                    dict set figures $corner $key $value
                }
            }
        }
    }
    return $figures
}

test headroom-rows-schematic {MN5's VDS and the tail's VSD are 150 mV or more at every corner} -body {
    set figures [dc_figures]
    set short {}
    foreach corner [lmap corner [mirlaw::lock_corners [file join $::root signoff banba_sky130.limits.toml]] {dict get $corner name}] {
        foreach key {mn5_vds_mv tail_vsd_mv} {
            if {![dict exists $figures $corner $key] || [dict get $figures $corner $key] < 150} {
                lappend short $corner.$key
            }
        }
    }
    set short
} -result {}

# At ss_cold the point deck's G less RS5's drop (ideal amplifier) against
# the block's dc bench, within 10 %; MN5's VDS is about 0.31 V there.
test headroom-against-block {size's MN5 VDS at ss_cold against the block's dc bench} -body {
    set kit [mirlaw::kit sky130A]
    set corner [lsearch -inline -index 1 [mirlaw::lock_corners [file join $::root signoff banba_sky130.limits.toml]] ss_cold]
    set check [mirlaw::headroom_check $kit $::sized [list $corner] [file join $scratch point]]
    set values [dict get $check ss_cold values]
    set predicted [expr {([dict get $values g] - [dict get $values s5]) * 1e3}]
    set measured [dict get [dc_figures] ss_cold mn5_vds_mv]
    expr {abs($predicted / $measured - 1) < 0.1 ? "agree" : "[format %.1f $predicted] against $measured mV"}
} -result agree

# SECOND STAGE
# k from two points, each the worst in one order: (2.0 - 1.0 - 0.15) / A
# at A = 0.9444 V is just above 0.90 and at 0.9445 V just below.
proc tap_points {first second} {
    set check [dict create]
    foreach name {p1 p2} a [list $first $second] {
        dict set check $name values [dict create vdd 2.0 vsg_pair 1.0 a $a]
    }
    return $check
}

test tap-ratio-step {k falls to the next step just past a bound, at either point} -body {
    set kit [mirlaw::kit sky130A]
    list [mirlaw::tap_ratio $kit [tap_points 0.9444 0.80]] [mirlaw::tap_ratio $kit [tap_points 0.80 0.9445]] \
        [mirlaw::tap_ratio $kit [tap_points 0.9445 0.80]]
} -result {0.9 0.89 0.89}

test tap-ratio-worst-point {the tighter point sets k in either order} -body {
    set kit [mirlaw::kit sky130A]
    set check [dict create a {values {vdd 2.0 vsg_pair 1.10 a 0.80}} b {values {vdd 2.0 vsg_pair 1.00 a 0.80}}]
    set reversed [dict create b {values {vdd 2.0 vsg_pair 1.00 a 0.80}} a {values {vdd 2.0 vsg_pair 1.10 a 0.80}}]
    list [mirlaw::tap_ratio $kit $check] [mirlaw::tap_ratio $kit $reversed]
} -result {0.93 0.93}

test tap-ratio-too-low {a VSG that leaves k under 0.5 fails} -body {
    mirlaw::tap_ratio [mirlaw::kit sky130A] [dict create a {values {vdd 2.0 vsg_pair 1.5 a 0.80}}]
} -returnCodes error -match glob -result {*tap ratio of 0.43*}

test tap-ratio-missing {a point without the pair's VSG fails} -body {
    mirlaw::tap_ratio [mirlaw::kit sky130A] [dict create a {values {vdd 2.0 a 0.80}}]
} -returnCodes error -match glob -result {*vsg_pair*}

test tap-ratio-values {the taps take k of RA below and 1 - k above} -body {
    set hand [mirlaw::with_tap_ratio {ra 1000.0 k 0.9 values {r0 100.0 rat 100.0 rab 900.0 rbt 100.0 rbb 900.0}} 0.85]
    list [dict get $hand k] [format %.1f [dict get $hand values rat]] [format %.1f [dict get $hand values rab]] \
        [format %.1f [dict get $hand values rbt]] [format %.1f [dict get $hand values rbb]] [dict get $hand values r0]
} -result {0.85 150.0 850.0 150.0 850.0 100.0}

# X - Y falls as MN5 widens; between 8 and 16 um it crosses halfway, at
# sqrt(8 x 16) on a log scale
test mn5-crossing {MN5's width where X crosses Y, on a log scale} -body {
    list [format %.2f [mirlaw::crossing_width {{4 0.1} {8 0.05} {16 -0.05}}]] \
        [mirlaw::crossing_width {{4 -0.01} {8 -0.05}}] [mirlaw::crossing_width {{4 0.1} {8 0.05}}]
} -result {11.31 4 8}

test mn5-crossing-short {one width cannot be matched} -body {
    mirlaw::crossing_width {{4 0.1}}
} -returnCodes error -match glob -result {*two widths*}

# 8 kHz is a time constant of 19.89 us, and 30 % to 1 % is ln 30 of them
# after the release at 30 us
test startup-budget-hand {the start-up budget against a hand value} -body {
    set budget [mirlaw::startup_budget [mirlaw::kit sky130A] {tt {ugf_hz 8000}}]
    list [format %.2f [dict get $budget tt tau_us]] [format %.2f [dict get $budget tt settle_us]]
} -result {19.89 97.66}

test worst-figure-orders {the least and the greatest figure in either order} -body {
    list [mirlaw::worst_figure {a {tc 20} b {tc 25}} tc] [mirlaw::worst_figure {b {tc 25} a {tc 20}} tc] \
        [mirlaw::worst_figure {a {tc 20} b {tc 25}} tc -1] [mirlaw::worst_figure {b {tc 25} a {tc 20}} tc -1]
} -result {{a 20} {a 20} {b -25} {b -25}}

test worst-figure-missing {a corner without the figure fails} -body {
    mirlaw::worst_figure {a {tc 20} b {pm 50}} tc
} -returnCodes error -match glob -result {no tc at b}

# The loop's unity-gain frequency that the start-up budget asks for, as
# size recorded it from the loop bench at every corner of the lock.
test loop-ugf-every-corner {the committed loop reaches 8 kHz at every corner} -body {
    set slow {}
    dict for {corner figures} [dict get $::committed_design loop] {
        if {[dict get $figures ugf_hz] < [dict get [mirlaw::kit sky130A] block ugf_min]} {
            lappend slow [format "%s %.2f kHz" $corner [expr {[dict get $figures ugf_hz] / 1e3}]]
        }
    }
    list [dict size [dict get $::committed_design loop]] $slow
} -result {9 {}}

# BENCH RESULTS FROM SIGNOFF
# A stand-in for signoff that writes each asked corner's log, leaving out
# the corners named in the file skip beside it and failing on the call
# counted in fail_at.
set stub [file join $scratch stub]
file mkdir [file join $stub bin]
mirlaw::write_file [file join $stub bin signoff] {#!/usr/bin/env tclsh
set here [file dirname [file dirname [file normalize [info script]]]]
set count 0
catch {set count [string trim [read [open [file join $here count]]]]}
incr count
set handle [open [file join $here count] w]
puts $handle $count
close $handle
set skip {}
catch {set skip [string trim [read [open [file join $here skip]]]]}
set fail 0
catch {set fail [string trim [read [open [file join $here fail_at]]]]}
set bench [lindex $argv 2]
set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
set corners [split [lindex $argv [expr {[lsearch $argv --corner] + 1}]] ,]
foreach corner $corners {
    if {$corner in $skip || $count == $fail} {
        continue
    }
    file mkdir [file join $out spec $bench $corner]
    set handle [open [file join $out spec $bench $corner run.log] w]
    puts $handle "pm_deg = 55.0\ngain_db = 45.0\nugf_hz = 9000\ntc_ppm = [expr {15 + $count}]\nvref = 0.6"
    close $handle
}
exit 1
}
file attribute [file join $stub bin signoff] -permissions 0755

proc with_stub {skip fail script} {
    global stub env
    mirlaw::write_file [file join $stub skip] $skip
    mirlaw::write_file [file join $stub fail_at] $fail
    file delete -force [file join $stub count]
    set path $env(PATH)
    set env(PATH) [file join $stub bin]:$path
    set status [catch {uplevel 1 $script} result]
    set env(PATH) $path
    return -code $status $result
}

set nine [lmap corner [mirlaw::lock_corners [file join $::root signoff banba_sky130.limits.toml]] {dict get $corner name}]

test signoff-sim-every-corner {the loop bench at all nine corners gives nine sets of figures} -body {
    set tree [file join $scratch tree_all]
    file mkdir $tree
    with_stub {} 0 {llength [dict keys [mirlaw::signoff_sim [mirlaw::kit sky130A] $tree loop $nine {pm_deg gain_db ugf_hz}]]}
} -result 9

test signoff-sim-missing-corner {a run with eight of nine corners fails and names the missing one} -body {
    set tree [file join $scratch tree_eight]
    file mkdir $tree
    with_stub ff_hot_2v0_rhigh 0 {mirlaw::signoff_sim [mirlaw::kit sky130A] $tree loop $nine {pm_deg gain_db ugf_hz}}
} -returnCodes error -match glob -result {signoff sim loop gave no ff_hot_2v0_rhigh.pm_deg, ff_hot_2v0_rhigh.gain_db, ff_hot_2v0_rhigh.ugf_hz*}

test signoff-sim-missing-figure {a corner that gives some figures but not the one asked fails} -body {
    mirlaw::complete_figures {tt {pm_deg 55} ss_cold {pm_deg 60 ugf_hz 9000}} loop {tt ss_cold} {pm_deg ugf_hz}
} -returnCodes error -result {signoff sim loop gave no tt.ugf_hz}

test loop-check-missing-corner {the loop check refuses a second stage when one corner gives no figure} -body {
    with_stub ss_hot 0 {mirlaw::loop_check [mirlaw::kit sky130A] $::committed_design [file join $scratch loop_eight] $nine}
} -returnCodes error -match glob -result {*gave no ss_hot.pm_deg*}

# The stub's tc figure rises with each call, so a sweep that kept going past
# the failed third factor would pick the first factor and pass
test centre-tc-missing-factor {an R0 factor whose tc run gives no figure fails the centring} -body {
    set kit [mirlaw::kit sky130A]
    with_stub {} 3 {mirlaw::centre_tc $kit {} [dict get $::committed_design hand] $::committed_design [file join $scratch tc_missing]}
} -returnCodes error -match glob -result {*gave no tt.tc_ppm*}

test centre-tc-all-factors {with every factor run, R0 takes the least TC and the sweep keeps every factor} -body {
    set kit [mirlaw::kit sky130A]
    set design [with_stub {} 0 {mirlaw::centre_tc $kit {} [dict get $::committed_design hand] $::committed_design [file join $scratch tc_all]}]
    list [llength [dict get $design tc_sweep]] [lindex [dict get $design tc_sweep] 0]
} -result {11 {0.975 25}}

# AREA ESTIMATE
# One device of each part and a hand sum: gate areas at 3.25, bipolar
# (5 x 7.10)^2, resistors at 1.5, C_X at 2.8 fF/um2 over the resistors,
# 15 % routing. MPD is one 1/2 um device, the other copies stacks of one
# 20 um segment.
proc area_design {capacitance} {
    dict create mirror {segments 1 width 10.0} mpd {width 1.0 length 2.0} mpl_width 1.0 msc_width 1.0 msh_width 1.0 \
        pair {width 10.0 length 20.0} load {width 5.0 length 20.0 segments 2} \
        mn5 {width 10.0 length 4.0} tail {width 10.0 length 4.0} tail_bias {width 10.0 length 4.0} bias_sink {width 4.0 length 4.0} \
        units 1 resistors {r0 {area 1000.0}} rs5 {area 0.0} rsu {area 0.0} cx [dict create units 1 side 28.0 capacitance $capacitance]
}

proc area_hand {beyond} {
    set startup [expr {3 * 0.42 * 20 + 2 * 1 + 1 * 1 + 2 * 1 + 2 * 1}]
    set gate [expr {600 + 2 + 60 + 400 + 400 + (40 + 40 + 40 + 16 + 16) + $startup}]
    expr {(3.25 * $gate + 1.263 * (5 * 7.10) ** 2 + 1500.0 + $beyond) * 1.15}
}

# 2.8 pF takes 1,000 um2, under the resistors' 1,500; 5.6 pF takes 2,000,
# so 500 um2 lies beside them
test area-hand {the area estimate against a hand sum, C_X over and beyond the resistors} -body {
    set kit [mirlaw::kit sky130A]
    set over [mirlaw::area_estimate $kit [area_design 2.8e-12]]
    set beyond [mirlaw::area_estimate $kit [area_design 5.6e-12]]
    list [format %.1f [dict get $over total]] [format %.1f [area_hand 0]] [dict get $over capacitor_over] \
        [format %.1f [dict get $beyond total]] [format %.1f [area_hand 500]] [dict get $beyond capacitor_over]
} -result {9708.1 9708.1 1 10283.1 10283.1 0}

# The estimate of the committed design plus 500 um2 as the limit: C_X is
# cut in 5 % steps until the block fits, and one step more would not
test shunt-in-area {C_X is cut to the largest that fits the area limit} -body {
    set kit [mirlaw::kit sky130A]
    set base [dict get [mirlaw::area_estimate $kit $::committed_design] total]
    set spec [dict create area_limit [expr {$base + 500}]]
    set design [mirlaw::capacitor_units $kit $::committed_design 40e-12]
    set fitted [mirlaw::shunt_in_area $kit $spec $design]
    set larger [mirlaw::capacitor_units $kit $fitted [expr {[dict get $fitted cx capacitance] / 0.95}]]
    list [expr {[dict get [mirlaw::area_estimate $kit $fitted] total] <= $base + 500}] \
        [expr {[dict get [mirlaw::area_estimate $kit $larger] total] > $base + 500}]
} -result {1 1}

test shunt-in-area-none {a block over the limit without C_X fails} -body {
    set kit [mirlaw::kit sky130A]
    mirlaw::shunt_in_area $kit [dict create area_limit 10000] $::committed_design
} -returnCodes error -match glob -result {the block takes * over the area limit*}

# MPD'S CURRENT
# The committed design's MPD carries the kit's current at tt by its point
# deck, and RS5 takes its drop at the highest current of any point.
test mpd-current-points {MPD's current from the point decks, RS5 from the highest} -body {
    set kit [mirlaw::kit sky130A]
    set points [mirlaw::headroom_points [mirlaw::kit_corners $kit] {-40 125} 2.0]
    set check [mirlaw::headroom_check $kit $::committed_design $points [file join $scratch mpd_points]]
    set highest 0.0
    dict for {point entry} $check {
        set highest [expr {max($highest, [dict get $entry values mpd_current])}]
    }
    set tt [dict create name tt process tt temp 27 vdd 3.3]
    set values [mirlaw::point_values [dict get [mirlaw::run_decks $kit [file join $scratch mpd_tt] \
        [dict create tt [mirlaw::point_deck $kit $::committed_design $tt]]] tt] tt]
    set drop [expr {[dict get $::committed_design rs5 resistance] * $highest}]
    list [expr {abs([dict get $values mpd_current] / [dict get $kit block mpd_current] - 1) < 0.05}] \
        [expr {abs($highest / [dict get $::committed_design mpd_current] - 1) < 0.01}] \
        [expr {abs($drop / [dict get $::committed_design rs5_drop] - 1) < 0.01}]
} -result {1 1 1}

test size-fails-unwritten {a budget that cannot be met fails and writes nothing} -body {
    set path [file join $scratch tight.tcl]
    set handle [open [file join $::root spec banba.tcl]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [regsub {sigma_pct 0\.7} $text {sigma_pct 0.05}]
    close $handle
    set out [file join $scratch unwritten]
    file delete -force $out
    set status [catch {exec tclsh [file join $::root bin mirlaw] size -kit sky130A -spec $path -out $out 2>@1} output]
    list $status [file exists $out]
} -result {1 0}

# The mirror forms that size priced, as the design record keeps them: the
# series stacks and the source-degenerated form of the design (a mirror of
# one segment with res_xhigh_po in its sources), which is not built yet.
test size-mirror-degeneration {size prices the source-degenerated mirror form beside the stacks} -body {
    set kinds [lmap form [dict get $committed_design forms] {
        expr {[string is integer -strict [lindex $form 0]] ? "stack" : [lindex $form 0]}
    }]
    expr {"degenerated" in $kinds ? "priced" : "stacks only: $kinds"}
} -result priced

test size-folder-own {each run of size gets a folder of its own and leaves the others} -body {
    set base [file join $::root build size sky130A]
    file mkdir [file join $base earlier]
    close [open [file join $base earlier marker] w]
    set first [mirlaw::size_folder sky130A]
    set second [mirlaw::size_folder sky130A]
    set result [list [expr {$first ne $second}] [file isdirectory $first] [file isdirectory $second] \
        [file exists [file join $base earlier marker]]]
    file delete -force $first $second [file join $base earlier]
    set result
} -result {1 1 1 1}

test size-kit-not-built {size on SG13G2 says that its sizing is not built yet and names the pending row} -body {
    list [catch {mirlaw::size -kit ihp-sg13g2 -spec [file join $::root spec banba.tcl] -write 0} message] $message
} -result {1 {sizing the block on ihp-sg13g2 is not built yet (the row mirlaw:size:ihp-sg13g2 of signoff/pending); kits sized so far: sky130A}}
