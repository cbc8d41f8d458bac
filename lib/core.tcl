# CORE DECK
# The Banba core with kit devices and an ideal amplifier. Every mismatch
# source is a parameter: a relative step of a width, length or IS, the
# amplifier's offset in mV, and 1 mV in series with the gate of each mirror
# segment (its gate 1 mV below G, a fall of |VT|). One instance per perturbed source lets a single
# operating point give every sensitivity.

proc mirlaw::core_sources {design} {
    set segments [dict get $design mirror segments]
    if {![string is integer -strict $segments] || $segments < 1} {
        error "a mirror needs a whole number of segments, not '$segments'"
    }
    set names {voff dq1 dmp1 dmp2 dmp3 dr0 drat drab drbt drbb dr3}
    foreach device {mp1 mp2 mp3} {
        for {set index 1} {$index <= $segments} {incr index} {
            lappend names dvt_${device}_$index
        }
    }
    return $names
}

proc mirlaw::core_parameters {design} {
    return ".param [join [lmap name [core_sources $design] {string cat $name =0}]]\n"
}

proc mirlaw::core_lines {kit design vdd} {
    set block [dict get $kit block]
    set scale [dict get $kit scale]
    set subckt [dict get $kit devices [dict get $block pfet] subckt]
    set bipolar [dict get $kit devices [dict get $block bipolar] subckt]
    set resistor [dict get $kit devices [dict get $block resistor] subckt]
    set segments [dict get $design mirror segments]
    set width [dict get $design mirror width]
    set length [dict get $block segment]

    # Mirror stacks as drawn, fingers in parallel, drain-side segment first.
    # MP3's current is read in vs3.
    set fingers [expr {[dict exists $design mirror fingers] ? [dict get $design mirror fingers] : 1}]
    set text "vs3 vdd s3 0\n"
    foreach {device drain source} {mp1 a vdd mp2 b vdd mp3 vref s3} {
        for {set index 1} {$index <= $segments} {incr index} {
            set name [string toupper $device]_$index
            append text "vg$name g g$name {dvt_${device}_$index*1e-3}\n"
        }
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set suffix [expr {$finger == 1 ? "" : "_f$finger"}]
            set node $drain
            for {set index 1} {$index <= $segments} {incr index} {
                set next [expr {$index == $segments ? $source : "${device}${suffix}_n$index"}]
                set name [string toupper $device]_$index
                append text "X$name$suffix $node g$name $next vdd $subckt w={$width/$fingers*(1+d$device)}$scale l=$length$scale\n"
                set node $next
            }
        }
    }

    # Bipolar units, Q1 at A through the IS step
    append text "vq1 a e1 {dq1}\n"
    for {set index 1} {$index <= [dict get $design units]} {incr index} {
        append text "xq1_$index 0 0 e1 $bipolar\n"
    }
    for {set index 1} {$index <= 8 * [dict get $design units]} {incr index} {
        append text "xq2_$index 0 0 e2 $bipolar\n"
    }

    foreach {name plus minus} {r0 b e2 rat a at rab at 0 rbt b bt rbb bt 0 r3 vref 0} {
        set w [dict get $design resistors $name width]
        set l [dict get $design resistors $name length]
        append text "x$name $plus $minus 0 $resistor w=$w$scale l={$l*(1+d$name)}$scale\n"
    }

    append text [core_amplifier $vdd]
    return $text
}

# Bounded high-gain amplifier. At zero input it puts 2.5 V on the mirror,
# which carries far more than the design current there, so the core's
# balanced states near zero current are no solutions of the deck.
# The core's own feedback factor is small, so a gain of 1e3 left a loop
# gain near 15 and every sensitivity several percent low. At 1e5 they lie
# within 1.5 % of the hand solution of the ideal core.
proc mirlaw::core_amplifier {vdd} {
    set centre [expr {$vdd - 2.5}]
    return "voffs at ato {voff*1e-3}\nbamp g 0 v = $centre - 2.5 * tanh(1e5 * (v(ato) - v(bt)) / 2.5)\n"
}

proc mirlaw::core_subckt {kit design} {
    set parameters [lmap name [core_sources $design] {string cat $name =0}]
    set text ".subckt core vdd vref g [join $parameters]\n"
    append text [core_lines $kit $design [dict get $kit supply]]
    append text ".ends\n"
    return $text
}

proc mirlaw::core_header {kit} {
    set corner [dict get $kit block corners tt]
    set text "* mirlaw size [dict get $kit name], core with an ideal amplifier\n"
    append text [library_lines $kit [dict get $corner models]]
    append text ".temp [dict get $corner temp]\n"

    # The smallest terms move VREF by about 0.15 mV per mV, which the
    # default tolerance blurs by several percent.
    append text ".option reltol=1e-7\n"
    return $text
}

# Relative change of VREF in % per unit of each source: per % for a
# relative step of 0.01, per mV for the offset and the gate steps. The
# perturbed instances are spread over parallel decks, each with its own
# unperturbed instance.
proc mirlaw::sensitivities {kit header core perturbations folder name} {
    set guess [expr {[dict get $kit supply] - 1.4}]
    set chunks 4
    set decks [dict create]
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        set deck "$header$core"
        append deck "vdd vdd 0 [dict get $kit supply]\nxbase vdd vref_base g_base core\n.nodeset v(g_base)=$guess\n"
        set params {}
        foreach perturbation [lrange $perturbations 0 end] {
            if {[lsearch -exact $perturbations $perturbation] % $chunks != $chunk} {
                continue
            }
            lassign $perturbation param step
            lappend params $param
            append deck "x$param vdd vref_$param g_$param core $param=$step\n.nodeset v(g_$param)=$guess\n"
        }
        append deck ".control\nset num_threads=1\nop\necho mirlaw base \$&v(vref_base) \$&v(g_base)\n"
        foreach param $params {
            append deck "echo mirlaw step $param \$&v(vref_$param) \$&v(g_$param)\n"
        }
        append deck "quit\n.endc\n.end\n"
        dict set decks ${name}_$chunk $deck
    }
    set outputs [run_decks $kit $folder $decks]
    set base ""
    set result [dict create]
    foreach key [lsort [dict keys $outputs]] {
        foreach line [dict get $outputs $key] {
            if {[regexp {^mirlaw base (\S+) (\S+)$} $line -> value gate] && $base eq ""} {
                set base $value
                dict set result base [dict create vref $base g $gate]
            } elseif {[regexp {^mirlaw step (\S+) (\S+) (\S+)$} $line -> param vref gate]} {
                dict set result steps $param [dict create vref $vref g $gate]
            }
        }
    }
    if {$base eq "" || ![string is double -strict $base] || $base <= 0} {
        error "the core deck $name gave no reference voltage"
    }
    foreach perturbation $perturbations {
        lassign $perturbation param step unit
        if {![dict exists $result steps $param] || ![string is double -strict [dict get $result steps $param vref]]} {
            error "the core deck $name gave no result for $param"
        }
        set vref [dict get $result steps $param vref]
        dict set result sensitivity $param [expr {100.0 * ($vref / $base - 1.0) / $unit}]
    }
    return $result
}

# Steps of every source: relative steps of 1 %, IS of Q1 up by 1 % (as a
# shift of its emitter by VT ln 1.01 at 27 C), 1 mV otherwise.
proc mirlaw::core_perturbations {design} {
    set list {{voff 1 1} {dq1 -0.25681e-3 1}}
    foreach name {dmp1 dmp2 dmp3 dr0 drat drab drbt drbb dr3} {
        lappend list [list $name 0.01 1]
    }
    foreach name [core_sources $design] {
        if {[string match dvt_* $name]} {
            lappend list [list $name 1 1]
        }
    }
    return $list
}
