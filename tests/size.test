# SIZE

lappend auto_path [file join $::root lib]
package require mirlaw

set scratch [file join $::root build tests size]
file delete -force $scratch
file mkdir $scratch

# HAND-SOLVED IDEAL CORE
# Ideal diodes (Q2 as one diode of area 8), ideal resistors and a mirror of
# three transconductors on G, held by the same bounded amplifier as the
# tool's core deck. Its sensitivities are solved by hand below.
set ideal {
    is 1e-16 r0 107.6e3 ra 1.1445e6 k 0.89 r3 552.9e3 gm 0.8e-6 vdd 3.3
}
proc ideal_core {values} {
    dict with values {}
    set text ".model dq d is=$is\n"
    append text ".subckt core vdd vref g voff=0 dq1=0 dmp1=0 dmp2=0 dmp3=0 dr0=0 drat=0 drab=0 drbt=0 drbb=0 dr3=0\n"
    foreach {name node} {1 a 2 b 3 vref} {
        append text "gm$name vdd $node vdd g {$gm*(1+dmp$name)}\n"
    }
    append text "vq1 a e1 {dq1}\nd1 e1 0 dq\nd2 e2 0 dq 8\n"
    append text "r0 b e2 {$r0*(1+dr0)}\n"
    append text "rat a at {[expr {(1 - $k) * $ra}]*(1+drat)}\nrab at 0 {[expr {$k * $ra}]*(1+drab)}\n"
    append text "rbt b bt {[expr {(1 - $k) * $ra}]*(1+drbt)}\nrbb bt 0 {[expr {$k * $ra}]*(1+drbb)}\n"
    append text "r3 vref 0 {$r3*(1+dr3)}\n"
    set centre [expr {$vdd - 1.4}]
    append text "voffs at ato {voff*1e-3}\nbamp g 0 v = $centre - 1.4 * tanh(1e3 * (v(ato) - v(bt)) / 1.4)\n.ends\n"
    return $text
}

# Linearised core, per unit of each source (fractions, or volts for the
# offset and the diode shift); returns VREF's relative change.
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
set perturbations {
    {voff 1 1} {dq1 -0.25681e-3 1} {dmp1 0.01 1} {dmp2 0.01 1} {dmp3 0.01 1}
    {dr0 0.01 1} {drat 0.01 1} {drab 0.01 1} {drbt 0.01 1} {drbb 0.01 1} {dr3 0.01 1}
}
set tool [mirlaw::sensitivities $sky130 "* ideal core\n.temp 27\n" [ideal_core $ideal] $perturbations $scratch ideal]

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

test spec-garbled {a garbled spec is an error} -body {
    list [catch {mirlaw::read_spec [spec_file garbled.tcl "dict create sky130A \{vref"] sky130A} message] \
        [string match "*garbled*" $message]
} -result {1 1}

test spec-missing-key {a spec without the target sigma is an error} -body {
    list [catch {mirlaw::read_spec [spec_file nosigma.tcl {dict create sky130A {vref 0.6 branch_current 1u ratio 8 area_limit 50000 supply {2.0 3.6}}}] sky130A} message] $message
} -result [list 1 "spec [file join $scratch nosigma.tcl] lacks sigma_pct for sky130A"]

test spec-vref-over-1v {a reference of 1 V or more is refused} -body {
    catch {mirlaw::read_spec [spec_file high.tcl {dict create sky130A {vref 1.0 branch_current 1u ratio 8 sigma_pct 0.7 area_limit 50000 supply {2.0 3.6}}}] sky130A}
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

test resistor-size-value {a sized resistor has the asked value by the width rule} -body {
    set resistor [mirlaw::resistor_size 552.9e3 2000.0 820 0.35 0.056]
    set value [expr {2000.0 * [dict get $resistor length] / ([dict get $resistor width] - 0.056)}]
    expr {abs($value / 552.9e3 - 1) < 1e-3}
} -result 1

# HEADROOM AT SS_COLD
# Mirror VSG + both degeneration drops (with 20 % more current) + 0.15 V
# must stay at or below 2.0 V.

test headroom-limit {a form just inside 2.0 V passes and one just past fails} -body {
    set inside [mirlaw::headroom 1.60 0.10 0.10 0.15]
    set past [mirlaw::headroom 1.60 0.10 0.11 0.15]
    list [format %.3f $inside] [expr {$inside <= 2.0}] [format %.3f $past] [expr {$past <= 2.0}]
} -result {1.990 1 2.002 0}

test headroom-both-drops {the mirror's own drop counts as MN5's does, in either order} -body {
    expr {[mirlaw::headroom 1.5 0.2 0.1 0.15] == [mirlaw::headroom 1.5 0.1 0.2 0.15]}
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
