# HEADROOM AT EVERY POINT OF THE LOCK

namespace eval mirlaw {
    # Rules of the architecture: name, required margin in V
    variable headroom_rules {
        mirror_stack 0.15
        input_stack 0.05
        saturation 0.05
        startup_copies 0.05
        mn5_vds 0.15
        tail_vsd 0.15
        pair_drain 0.05
    }
}

# The four stacks of the architecture's headroom table and the two project
# rows of the dc bench, as margins in V (negative where a rule fails). The
# values come from one point deck.
proc mirlaw::headroom_margins {values} {
    foreach key {vdd g s5 vdsat_mn5 at vsg_pair vdsat_tail x y} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "the point deck gave no $key"
        }
        set $key [dict get $values $key]
    }
    set tail [expr {$at + $vsg_pair}]
    set margins [dict create]
    dict set margins mirror_stack [expr {$vdd - (($vdd - $g) + $vdsat_mn5 + $s5 + 0.15)}]
    dict set margins input_stack [expr {$vdd - ($at + $vsg_pair + $vdsat_tail + 0.05)}]
    dict set margins mn5_vds [expr {$g - $s5 - 0.15}]
    dict set margins tail_vsd [expr {$vdd - $tail - 0.15}]

    # The pair's drains sit at the load's VGS (Y) and at MN5's gate (X). In
    # weak inversion the model's VDSAT reads low: at fs, 2.0 V and 125 C
    # VREF rose by 0.4 % with T - Y at 4.2 thermal voltages, and by 0.08 %
    # at 5.6, so the pair also keeps five thermal voltages.
    if {![dict exists $values temp] || ![string is double -strict [dict get $values temp]]} {
        error "the point deck gave no temp"
    }
    set thermal [expr {8.617333e-5 * ([dict get $values temp] + 273.15)}]
    set drain [expr {max($x, $y)}]
    dict set margins pair_drain [expr {$tail - $drain - max([dict get $values vdsat_pair] + 0.05, 5 * $thermal)}]

    # Saturation of every held device, a stack at its drain-side segment
    set devices [dict create]
    foreach name {mp1 mp2 mp3 mpd mpl mnb mnb2 mtb mn3} {
        dict set devices $name [expr {[dict get $values vds_$name] - [dict get $values vdsat_$name]}]
    }
    dict set devices m1 [expr {$tail - $y - [dict get $values vdsat_pair]}]
    dict set devices m2 [expr {$tail - $x - [dict get $values vdsat_pair]}]
    dict set devices mn4 [expr {[dict get $values vds_mn3] + $x - $y - [dict get $values vdsat_mn3]}]
    dict set devices mn5 [expr {$g - $s5 - $vdsat_mn5}]
    dict set devices mt [expr {$vdd - $tail - $vdsat_tail}]
    lassign [worst $devices] name value
    dict set margins saturation [expr {$value - 0.05}]
    dict set margins saturation_device $name
    dict for {name value} $devices {
        dict set margins saturation_$name [expr {$value - 0.05}]
    }

    # Start-up copies at the trip point
    set copies [dict create]
    foreach name {msc msh} {
        dict set copies $name [expr {$vdd - [dict get $values trip] - [dict get $values vdsat_$name]}]
    }
    lassign [worst $copies] name value
    dict set margins startup_copies [expr {$value - 0.05}]
    dict set margins startup_device $name
    dict for {name value} $copies {
        dict set margins startup_$name [expr {$value - 0.05}]
    }
    return $margins
}

# The least value of a dict, with its key.
proc mirlaw::worst {values} {
    set best ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "no number for $key: '$value'"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    if {$best eq ""} {
        error "no values to compare"
    }
    return $best
}

# The rules that a set of margins breaks, each with its margin.
proc mirlaw::broken_rules {margins} {
    variable headroom_rules
    set broken {}
    dict for {rule required} $headroom_rules {
        if {![dict exists $margins $rule]} {
            error "no margin for the rule $rule"
        }
        if {[dict get $margins $rule] < 0} {
            lappend broken $rule [dict get $margins $rule]
        }
    }
    return $broken
}

# POINT DECK
# The core with an ideal amplifier at the point's process, passives and
# temperature, at the lowest supply. The chosen devices are probed at the
# currents that the core gives them there: MPD and the bias leg sit on the
# core's G, MN5 carries MPD's current, the pair and the load half the
# tail's, and the start-up copies their share at the trip point.

proc mirlaw::instance_probe {kit role instance} {
    set subckt [dict get $kit devices [dict get $kit block $role] subckt]
    return "@m.[string tolower $instance].m[string tolower $subckt]"
}

proc mirlaw::chain_lines {kit role name drain gate source bulk width length segments} {
    set device [dict get $kit devices [dict get $kit block $role]]
    set scale [dict get $kit scale]
    set text ""
    set node $drain
    for {set index 1} {$index <= $segments} {incr index} {
        set next [expr {$index == $segments ? $source : "${name}_n$index"}]
        append text "X${name}_$index $node $gate $next $bulk [dict get $device subckt] w=$width$scale l=$length$scale\n"
        set node $next
    }
    return $text
}

proc mirlaw::point_deck {kit design point} {
    set block [dict get $kit block]
    set mirror [dict get $design mirror]
    set segments [dict get $mirror segments]
    set segment [dict get $block segment]
    set pfet [dict get $kit devices [dict get $block pfet]]
    set nfet [dict get $kit devices [dict get $block nfet]]
    set scale [dict get $kit scale]
    set vdd [dict get $point vdd]

    set deck "* mirlaw size [dict get $kit name], chosen devices at [dict get $point name]\n"
    append deck [corner_models $kit $point]
    append deck ".temp [dict get $point temp]\nvdd vdd 0 $vdd\n"
    append deck [core_parameters $design]
    append deck [core_lines $kit $design $vdd]

    # MPD, and MN5 with its degeneration at MPD's current
    set mpd [dict get $design mpd]
    append deck "vspd vdd spd 0\n"
    append deck [chain_lines $kit pfet mpd g g spd vdd [dict get $mpd width] [dict get $mpd length] 1]
    append deck "fmpdb mpdb 0 vspd 1.01\n"
    append deck [chain_lines $kit pfet mpdb mpdb mpdb vdd vdd [dict get $mpd width] [dict get $mpd length] 1]
    set rs5 [dict get $design rs5]
    set linear [dict get $block linear_resistor subckt]
    foreach suffix {a b} gain {1.0 1.01} {
        append deck "f5$suffix 0 n5$suffix vspd $gain\n"
        append deck [mos_line $kit nfet mn5$suffix n5$suffix n5$suffix s5$suffix 0 [dict get $design mn5 width] [dict get $design mn5 length]]
        append deck "xrs5$suffix s5$suffix 0 0 $linear w=[dict get $rs5 width]$scale l=[dict get $rs5 length]$scale\n"
    }

    # Bias leg and tail, the tail's drain at the pair's common source
    append deck "vspl vdd spl 0\n"
    append deck [chain_lines $kit pfet mpl nb g spl vdd [dict get $design mpl_width] $segment $segments]
    foreach {name drain gate source bulk role} {mnb nb nb 0 0 bias_sink mnb2 tb nb 0 0 bias_sink mtb tb tb vdd vdd tail_bias} {
        set size [dict get $design $role]
        set type [expr {$role eq "tail_bias" ? "pfet" : "nfet"}]
        append deck [mos_line $kit $type $name $drain $gate $source $bulk [dict get $size width] [dict get $size length]]
    }
    append deck [mos_line $kit pfet mt tm tb vdd vdd [dict get $design tail width] [dict get $design tail length]]
    append deck "vmt tm t 0\nbt t 0 v = v(at) + v(vdd) - v(pda)\n"

    # Pair and load at half the tail current
    set load [dict get $design load]
    foreach suffix {a b} gain {0.5 0.505} {
        append deck [mos_line $kit pfet pair$suffix pd$suffix pd$suffix vdd vdd [dict get $design pair width] [dict get $design pair length]]
        append deck "fp$suffix pd$suffix 0 vmt $gain\n"
        append deck [chain_lines $kit nfet load$suffix ld$suffix ld$suffix 0 0 [dict get $load width] [dict get $load length] [dict get $load segments]]
        append deck "fl$suffix 0 ld$suffix vmt $gain\n"
    }
    # Each load segment's share of the load's gm, from a copy at the load's
    # voltages with 1 mV on that segment's gate
    for {set index 0} {$index <= [dict get $load segments]} {incr index} {
        append deck "eld$index dl$index 0 lda 0 1\nelg$index gl$index 0 lda 0 1\n"
        set node dl$index
        for {set part 1} {$part <= [dict get $load segments]} {incr part} {
            set next [expr {$part == [dict get $load segments] ? 0 : "l${index}_n$part"}]
            set gate gl$index
            if {$part == $index} {
                append deck "vgl$index gl$index gp$index 1e-3\n"
                set gate gp$index
            }
            append deck "XL${index}_$part $node $gate $next 0 [dict get $nfet subckt] w=[dict get $load width]$scale l=[dict get $load length]$scale\n"
            set node $next
        }
    }

    # Start-up: the sense switch at the pull-up's current gives the trip
    # voltage at SN; the copies run at their share of the trip current.
    set fixed [dict get $block fixed]
    set pull_up [dict get $fixed pull_up]
    append deck [chain_lines $kit pfet msu sn_trip 0 vdd vdd [dict get $pull_up width] [dict get $pull_up length] 3]
    set sense [dict get $fixed sense_switch]
    append deck [mos_line $kit nfet msn sn_trip sn_trip 0 0 [dict get $sense width] [dict get $sense length]]
    set release [dict get $block release]
    set total [dict get $mirror width]
    foreach name {msc msh} {
        set gain [expr {$release * [dict get $design ${name}_width] / $total}]
        append deck "f$name ${name}d 0 vs3 $gain\n"
        append deck [chain_lines $kit pfet $name ${name}d ${name}d vdd vdd [dict get $design ${name}_width] $segment $segments]
    }

    # Printed values
    # The core has a second balanced state near zero current, so every
    # core node starts from its guess at the operating point.
    set guesses [list "v(g)=[expr {$vdd - 1.6}]"]
    dict for {node value} [dict get $block nodeset] {
        if {$node in {a b at bt e2}} {
            lappend guesses "v($node)=$value"
        }
    }
    append deck ".nodeset [join $guesses]\n"
    set voltages [lmap node {a b e2 at bt g vref} {string cat "v($node)"}]
    append deck ".control\n[rails_setup][required_op $voltages v(vdd) 0 [vref_band [dict get $design vref]]]"
    set lines {}
    lappend lines vdd "v(vdd)" g "v(g)" s5 "v(s5a)" x "v(n5a)" at "v(at)" a "v(a)" b "v(b)" vref "v(vref)" \
        vsg_pair "v(vdd) - v(pda)" y "v(lda)" trip "v(sn_trip)" branch "i(vs3)" mpd_current "i(vspd)" \
        tail_current "i(vmt)" gm_id_mn5 "ln(1.01) / ((v(n5b) - v(s5b)) - (v(n5a) - v(s5a)))" \
        gm_id_pair "ln(1.01) / (v(pda) - v(pdb))" gm_id_load "ln(1.01) / (v(ldb) - v(lda))" \
        gm_id_mpd "ln(1.01) / (v(g) - v(mpdb))"
    foreach {name instance role} [list mp1 XMP1_1 pfet mp2 XMP2_1 pfet mp3 XMP3_1 pfet mpd Xmpd_1 pfet mpl Xmpl_1 pfet \
            mnb Xmnb nfet mnb2 Xmnb2 nfet mtb Xmtb pfet mn3 Xloada_1 nfet] {
        set probe [instance_probe $kit $role $instance]
        lappend lines vds_$name "abs($probe\[vds\])" vdsat_$name "abs($probe\[vdsat\])"
    }
    lappend lines vdsat_mn5 "abs([instance_probe $kit nfet Xmn5a]\[vdsat\])" \
        vdsat_tail "abs([instance_probe $kit pfet Xmt]\[vdsat\])" \
        vdsat_pair "abs([instance_probe $kit pfet Xpaira]\[vdsat\])" \
        vdsat_msc "abs([instance_probe $kit pfet Xmsc_1]\[vdsat\])" \
        vdsat_msh "abs([instance_probe $kit pfet Xmsh_1]\[vdsat\])"
    for {set index 1} {$index <= [dict get $load segments]} {incr index} {
        lappend lines load_share$index "(i(eld$index) / i(eld0) - 1) / 1e-3"
    }
    foreach {name expression} $lines {
        append deck "let p_$name = $expression\necho mirlaw value $name \$&p_$name\n"
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

proc mirlaw::point_values {lines name} {
    set values [dict create]
    foreach line $lines {
        if {[regexp {^mirlaw value (\S+) (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "the point deck $name gave an unreadable $key: '$value'"
            }
            dict set values $key $value
        }
    }
    if {[dict size $values] == 0} {
        error "the point deck $name printed no values"
    }
    return $values
}

# Every point of the lock: values and margins, by point name.
proc mirlaw::headroom_check {kit design points folder} {
    set decks [dict create]
    set temperatures [dict create]
    foreach point $points {
        dict set decks [dict get $point name] [point_deck $kit $design $point]
        dict set temperatures [dict get $point name] [dict get $point temp]
    }
    set outputs [run_decks $kit $folder $decks]
    set result [dict create]
    dict for {name lines} $outputs {
        set values [point_values $lines $name]
        if {abs([dict get $values vref] / [dict get $design vref] - 1.0) > 0.2} {
            error "the point deck $name did not find the core's operating point (VREF [dict get $values vref] V)"
        }
        dict set values temp [dict get $temperatures $name]
        dict set result $name [dict create values $values margins [headroom_margins $values]]
    }
    return $result
}

# The worst margin of each rule over the points, with the point.
proc mirlaw::headroom_summary {check} {
    variable headroom_rules
    set summary [dict create]
    foreach rule [dict keys $headroom_rules] {
        set margins [dict create]
        dict for {point entry} $check {
            dict set margins $point [dict get $entry margins $rule]
        }
        dict set summary $rule [worst $margins]
    }
    return $summary
}
