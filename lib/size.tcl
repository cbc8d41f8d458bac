# SIZE

proc mirlaw::size {args} {
    set options [options $args [defaults size]]
    replay_start [dict get $options replay] [dict get $options record]
    try {
        set design [size_run $options]
    } finally {
        lassign [replay_stop] hits runs
        if {[dict get $options replay] ne "" || [dict get $options record] ne ""} {
            puts "mirlaw size: $hits simulations replayed, $runs run"
        }
    }
    return $design
}

proc mirlaw::size_run {options} {
    variable root
    set kit [kit [dict get $options kit]]
    set kit_name [dict get $kit name]
    if {![dict exists $kit block]} {
        error "sizing the block on $kit_name is not built yet (the row mirlaw:size:$kit_name of signoff/pending); kits sized so far: [join [sized_kits] {, }]"
    }
    if {[dict get $options spec] eq ""} {
        error "-spec is required"
    }
    set spec [read_spec [dict get $options spec] $kit_name]
    size_inputs $kit $options
    set folder [size_folder $kit_name]
    puts stderr "mirlaw size: runs in $folder"

    puts stderr "mirlaw size: hand design"
    set hand [hand_design $kit $spec $folder]
    set design [first_design $kit $spec $hand]
    set spec_file [file normalize [dict get $options spec]]
    if {[string first $root/ $spec_file] == 0} {
        set spec_file [string range $spec_file [string length $root/] end]
    }
    dict set design spec_file $spec_file
    set corners [kit_corners $kit]
    set points [headroom_points $corners [dict get $spec temperatures] [lindex [dict get $spec supply] 0]]

    puts stderr "mirlaw size: mirror forms"
    set design [choose_mirror $kit $spec $hand $design $points $folder]
    puts stderr "mirlaw size: second stage"
    set design [choose_amplifier $kit $spec $hand $design $points $corners $folder]
    puts stderr "mirlaw size: final loop, load and headroom checks"
    set hand [dict get $design hand]
    set names [lmap corner $corners {dict get $corner name}]
    dict set design loop [loop_check $kit $design [file join $folder final] $names]
    dict unset design headroom
    dict set design load_sensitivities [load_sensitivities $kit $design \
        [dict get $design sensitivities voff] [file join $folder final]]
    if {[lindex [worst_margin [dict get $design loop]] 1] < [dict get $kit block phase_margin]} {
        error "the phase margin fell below [dict get $kit block phase_margin] degrees after R0 and R3 were set"
    }
    dict set design budget [startup_budget $kit [dict get $design loop]]
    set check [headroom_check $kit $design $points [file join $folder final]]
    set broken [headroom_broken $check]
    set area [area_estimate $kit $design]
    report $kit $spec $hand $design $check $area
    if {[llength $broken] > 0} {
        error "the headroom rules fail: [join $broken {, }]"
    }
    check_area [dict get $area total] [dict get $spec area_limit]
    if {[dict get $design predicted] > 1.02 * [dict get $spec sigma_pct]} {
        error "the budget cannot be met: predicted sigma [format %.3f [dict get $design predicted]] % against [dict get $spec sigma_pct] %"
    }
    if {[dict get $options write]} {
        set target [dict get $options out]
        if {$target eq ""} {
            set target $root
        }
        publish $kit $design $folder $target
    }
    return $design
}

# The kits whose facts hold the block, which size can size
proc mirlaw::sized_kits {} {
    variable root
    set names {}
    foreach path [lsort [glob -directory [file join $root kits] *.tcl]] {
        set name [file rootname [file tail $path]]
        if {![catch {kit $name} facts] && [dict exists $facts block]} {
            lappend names $name
        }
    }
    return $names
}

# A new folder for one run of size under build/size/<kit>, so that a run
# never deletes the folder of another, begun beside it or before it
proc mirlaw::size_folder {kit_name} {
    variable root
    set base [file join $root build size $kit_name]
    file mkdir $base
    set count 1
    while {[file exists [file join $base run-[pid]-$count]]} {
        incr count
    }
    set folder [file join $base run-[pid]-$count]
    file mkdir $folder
    return $folder
}

# HAND DESIGN
# Zero-TC ratio, resistor values and the tap ratio from the device bench of
# test devices at tt and ss_cold.

proc mirlaw::hand_design {kit spec folder} {
    set block [dict get $kit block]
    set branch [dict get $spec branch_current]
    set ptat [expr {$branch / 2.0}]
    set ratio [dict get $spec ratio]
    set vdd_min [lindex [dict get $spec supply] 0]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set bench [device_bench $kit $spec $folder]
    set tt [dict get $bench tt]
    set cold [dict get $bench ss_cold]

    set slope [expr {([dict get $tt vbe_hot] - [dict get $tt vbe_cold]) / 165.0}]
    set zero_tc [zero_tc_ratio $slope $ratio]
    set r0 [expr {$thermal * log($ratio) / $ptat}]
    set ra [expr {$zero_tc * $r0}]
    set total_current [expr {$ptat + [dict get $tt vbe] / $ra}]
    set r3 [expr {[dict get $spec vref] / $total_current}]
    set dw [dict get $block resistor_dw]
    set sheet [expr {[dict get $tt resistor] / $branch / 100.0 * (1.0 - $dw)}]
    set linear_sheet [expr {[dict get $tt linear] / $branch / 100.0 * (1.0 - [dict get $block linear_resistor dw])}]

    # Tap ratio from the input range at ss_cold
    set pair_width [nearest [dict get $cold pair] 100]
    set vsg_pair [dict get $cold pair $pair_width voltage]
    set k [expr {($vdd_min - $vsg_pair - [dict get $block tail_headroom]) / [dict get $cold vbe]}]
    set k [expr {min(1.0, floor($k * 100.0) / 100.0)}]
    if {$k < 0.5} {
        error "the input range at ss_cold leaves a tap ratio of $k"
    }
    return [dict create slope $slope zero_tc $zero_tc r0 $r0 ra $ra r3 $r3 sheet $sheet dw $dw \
        linear_sheet $linear_sheet k $k sense_voltage [dict get $tt sense 0 voltage] \
        values [dict create r0 $r0 rat [expr {(1 - $k) * $ra}] rab [expr {$k * $ra}] \
            rbt [expr {(1 - $k) * $ra}] rbb [expr {$k * $ra}] r3 $r3]]
}

# Fitted coefficients per device: VT in mV um, resistor and bipolar in %.
proc mirlaw::block_coefficients {kit spec} {
    set block [dict get $kit block]
    set branch [dict get $spec branch_current]
    set pair_current [expr {$branch * [dict get $block tail_ratio] / 2.0}]
    foreach role {pfet nfet bipolar resistor} {
        set tables($role) [load_table [dict get $kit name] [dict get $block $role]]
    }
    set bipolar [dict get $kit devices [dict get $block bipolar]]
    return [dict create \
        vt_mirror [expr {[coefficient $tables(pfet) dv $branch] / sqrt(2)}] \
        vt_p [expr {[coefficient $tables(pfet) dv $pair_current] / sqrt(2)}] \
        vt_n [expr {[coefficient $tables(nfet) dv $pair_current] / sqrt(2)}] \
        resistor [expr {[coefficient $tables(resistor) didi $branch] / sqrt(2)}] \
        bipolar [expr {[coefficient $tables(bipolar) didi [expr {$branch / 2.0}]] / sqrt(2) / sqrt([dict get $bipolar emitter_area])}]]
}

# MIRROR FOLDING
# Fingers come in drain-sharing pairs, and a row of pairs has one centroid
# for all three devices only when each device holds an even count of pairs,
# so the finger count is a multiple of four. The rows take equal shares of
# the pairs, as few rows as keep a row (dummies included) within the kit's
# row length.
proc mirlaw::mirror_folding {block width segments} {
    set fingers [expr {4 * int(ceil($width / (4.0 * [dict get $block finger_width_max])))}]
    set units [expr {3 * $fingers / 2}]
    set segment [dict get $block segment]
    set rows $units
    for {set count 1} {$count <= $units} {incr count} {
        if {$units % $count != 0} {
            continue
        }
        set length [expr {(2 * $segments * $units / $count + 2) * $segment}]
        if {$length <= [dict get $block mirror_row_max]} {
            set rows $count
            break
        }
    }
    return [dict create fingers $fingers rows $rows finger_width [expr {$width / $fingers}]]
}

proc mirlaw::first_design {kit spec hand} {
    set block [dict get $kit block]
    set fixed [dict get $block fixed]
    set branch [dict get $spec branch_current]
    set design [dict create branch $branch vref [dict get $spec vref] k [dict get $hand k] units 1 \
        mirror [dict create segments 2 width 20.0 fingers 4] \
        pair [dict create width 100.0 length [dict get $block pair_length]] \
        load [dict create width 20.0 length [dict get $block load_length] segments 1] \
        mn5 [dict get $fixed mn5] bias_sink [dict get $fixed bias_sink] tail_bias [dict get $fixed tail_bias] \
        tail [dict get $fixed tail] tail_ratio [dict get $block tail_ratio] rs5_drop [dict get $block rs5_drop]]
    set design [capacitor_units $kit $design 1e-12]
    dict set design resistors [resistor_set $kit $hand [dict create]]
    return [amplifier_sizes $kit $design $hand]
}

# The resistors at their values, each of the area asked for it (100 um2
# where none is asked).
proc mirlaw::resistor_set {kit hand areas} {
    set block [dict get $kit block]
    set set [dict create]
    dict for {name value} [dict get $hand values] {
        set area [expr {[dict exists $areas $name] ? [dict get $areas $name] : 100.0}]
        dict set set $name [resistor_size $value [dict get $hand sheet] $area \
            [dict get $block resistor_widths] [dict get $hand dw]]
    }
    return $set
}

# A resistor of a value and a target area, at the kit width nearest to the
# one that gives that area (on a log scale). A short xhigh_po body is
# strongly nonlinear and led the solver to nodes at kilovolts, so the body
# is kept at 10 um or more by taking a wider width.
proc mirlaw::resistor_size {resistance sheet area widths {dw 0.0}} {
    if {$resistance <= 0 || $sheet <= 0} {
        error "a resistor needs a positive value and sheet resistance"
    }
    set ideal [expr {sqrt(max($area, 1e-6) * $sheet / $resistance) + $dw}]
    set best ""
    foreach width [lsort -real $widths] {
        if {$width <= $dw} {
            continue
        }
        set length [expr {$resistance / $sheet * ($width - $dw)}]
        if {$length < 10.0} {
            continue
        }
        if {$best eq "" || abs(log($width / $ideal)) < abs(log([lindex $best 0] / $ideal))} {
            set best [list $width $length]
        }
    }
    if {$best eq ""} {
        error "no kit width gives a body of 10 um or more for [format %.0f $resistance] Ohm"
    }
    lassign $best width length
    return [dict create width [format %.2f $width] length [format %.3f $length] \
        resistance $resistance area [expr {$width * $length}]]
}

# DEVICES AROUND THE MIRROR
# MPD is one short device, so its current follows no width ratio to the
# mirror and is read from the point decks (mpd_current, the highest over
# the points, sizes RS5). The bias leg sets the tail through MTB, and the
# start-up copies are a quarter and a 32nd of the mirror in its own form.

proc mirlaw::amplifier_sizes {kit design hand} {
    set block [dict get $kit block]
    set branch [dict get $design branch]
    set width [dict get $design mirror width]
    set minimum [dict get $block pfet_width_min]

    if {![dict exists $design mpd]} {
        dict set design mpd [dict get $block fixed mpd]
    }
    if {![dict exists $design mpd_current]} {
        dict set design mpd_current [dict get $block mpd_current]
    }
    dict set design msc_width [format %.2f [expr {max($minimum, $width / 4.0)}]]
    dict set design msh_width [format %.2f [expr {max($minimum, $width / 32.0)}]]

    # Bias leg at the smallest drawn width, the tail from MTB by width
    set mpl_width [expr {max($minimum, $width * 0.05)}]
    dict set design mpl_width [format %.2f $mpl_width]
    set leg [expr {$branch * $mpl_width / $width}]
    set tail_width [expr {[dict get $design tail_bias width] * [dict get $design tail_ratio] * $branch / $leg}]
    dict set design tail width [format %.2f $tail_width]

    # Start-up sense resistor: the copy at a quarter of the mirror lifts the
    # sense switch to its threshold at the release fraction of the branch
    set rsu [expr {[dict get $hand sense_voltage] / ([dict get $block release] * $branch / 4.0)}]
    dict set design rsu [resistor_size $rsu [dict get $hand sheet] 0 [dict get $block resistor_widths] [dict get $hand dw]]

    # MN5's degeneration for its drop at MPD's highest current
    set drop [dict get $design rs5_drop]
    dict set design rs5 [resistor_size [expr {$drop / [dict get $design mpd_current]}] [dict get $hand linear_sheet] 0 \
        [dict get $block resistor_widths] [dict get $block linear_resistor dw]]
    return $design
}

# MIRROR FORM
# Each stack form is sized by the law of area with its own sensitivities,
# then widened until the headroom rules hold at every point. The cheapest
# form that holds wins.

proc mirlaw::choose_mirror {kit spec hand design points folder} {
    set block [dict get $kit block]
    set best ""
    foreach segments [dict get $block segments] {
        set candidate $design
        dict set candidate mirror segments $segments
        set candidate [split_design $kit $spec $hand $candidate [file join $folder form$segments]]
        set tries 0
        set broken {}
        while {![dict exists $candidate over_area]} {
            set check [headroom_check $kit $candidate $points [file join $folder form$segments h$tries]]
            set broken [headroom_devices $check {mirror_stack saturation_mp1 saturation_mp2 saturation_mp3 saturation_mpd saturation_mn5}]
            if {[llength $broken] == 0} {
                break
            }
            incr tries
            if {$tries > 6} {
                break
            }
            dict set candidate mirror width [expr {1.25 * [dict get $candidate mirror width]}]
            dict set candidate fixed_mirror 1
            set candidate [split_design $kit $spec $hand $candidate [file join $folder form$segments s$tries]]
        }
        set matched [dict get $candidate split total]
        if {[dict exists $candidate over_area]} {
            set broken [list "matched devices alone exceed the area limit"]
        }
        puts [format "mirlaw size: mirror of %d segments, %.2f um wide: %.0f um2 of matched devices%s" \
            $segments [dict get $candidate mirror width] $matched \
            [expr {[llength $broken] ? ", rejected: [lindex $broken 0]" : ""}]]
        lappend forms [list $segments [dict get $candidate mirror width] $matched [llength $broken]]
        if {[llength $broken] == 0 && ($best eq "" || $matched < [dict get $best split total])} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no mirror form meets the headroom rules at every point"
    }
    dict set best forms $forms
    dict unset best fixed_mirror
    return $best
}

# Rules broken at any point, as "rule at point (margin mV)".
proc mirlaw::headroom_broken {check {rules ""}} {
    set broken {}
    dict for {point entry} $check {
        foreach {rule margin} [broken_rules [dict get $entry margins]] {
            if {$rules eq "" || $rule in $rules} {
                set device ""
                if {$rule eq "saturation"} {
                    set device " [dict get $entry margins saturation_device]"
                } elseif {$rule eq "startup_copies"} {
                    set device " [dict get $entry margins startup_device]"
                }
                lappend broken [format "%s%s at %s (%.0f mV)" $rule $device $point [expr {$margin * 1e3}]]
            }
        }
    }
    return $broken
}

# Margins below zero of the named entries at any point.
proc mirlaw::headroom_devices {check names} {
    set broken {}
    dict for {point entry} $check {
        foreach name $names {
            set margin [dict get $entry margins $name]
            if {$margin < 0} {
                lappend broken [format "%s at %s (%.0f mV)" $name $point [expr {$margin * 1e3}]]
            }
        }
    }
    return $broken
}

# LAW-OF-AREA SPLIT
# Sensitivities come from the core deck with the form as it stands, each
# mirror segment with its own weight per mV of VT; the split is redone
# with the widths it gives until the mirror width settles.

proc mirlaw::split_design {kit spec hand design folder} {
    set block [dict get $kit block]
    set coefficients [block_coefficients $kit $spec]
    set segment [dict get $block segment]
    set sigma_target [dict get $spec sigma_pct]
    for {set pass 0} {$pass < 3} {incr pass} {
        file mkdir $folder
        set core [sensitivities $kit [core_header $kit] [core_subckt $kit $design] \
            [core_perturbations $design] $folder core$pass]
        set s [dict get $core sensitivity]
        if {abs([dict get $core base vref] / [dict get $design vref] - 1.0) > 0.2} {
            error "the core deck core$pass did not find the core's operating point"
        }
        set segments [dict get $design mirror segments]
        dict set design core_gain [expr {abs(1e-3 / ([dict get $core steps voff g] - [dict get $core base g]))}]

        # Bipolar units for half the target
        set units 1
        while {abs([dict get $s dq1]) * [dict get $coefficients bipolar] * sqrt(1.0 / $units + 1.0 / (8 * $units)) \
                > 0.5 * $sigma_target} {
            incr units
        }
        dict set design units $units
        set sigma_bipolar [expr {abs([dict get $s dq1]) * [dict get $coefficients bipolar] * sqrt(1.0 / $units + 1.0 / (8 * $units))}]

        # Mirror: sum over the three devices and their segments
        set weights 0.0
        foreach device {mp1 mp2 mp3} {
            for {set index 1} {$index <= $segments} {incr index} {
                set weights [expr {$weights + [dict get $s dvt_${device}_$index] ** 2}]
            }
        }
        set mirror_k [expr {[dict get $coefficients vt_mirror] * sqrt($segments * $weights)}]

        # Amplifier: pair by VT, load referred through its own gm/ID
        set s_amp [expr {abs([dict get $s voff])}]
        set load_k [load_coefficient $kit $design $s_amp [dict get $coefficients vt_n] $folder]
        set parts [list [dict create name pair coefficient [expr {$s_amp * [dict get $coefficients vt_p] * sqrt(2)}] devices 2] \
            [dict create name load coefficient $load_k devices 2]]
        foreach key {r0 rat rab rbt rbb r3} {
            lappend parts [dict create name $key coefficient [expr {abs([dict get $s d$key]) * [dict get $coefficients resistor]}] devices 1]
        }
        set fixed $sigma_bipolar
        set mirror_area [expr {[dict get $design mirror width] * $segments * $segment}]
        if {[dict exists $design fixed_mirror]} {
            set mirror_sigma [expr {$mirror_k / sqrt($mirror_area)}]
            set split [split_area $parts $sigma_target [expr {hypot($sigma_bipolar, $mirror_sigma)}]]
            dict set split parts mirror [dict create device_area $mirror_area part_area [expr {3 * $mirror_area}] sigma $mirror_sigma]
            dict set split total [expr {[dict get $split total] + 3 * $mirror_area}]
        } else {
            lappend parts [dict create name mirror coefficient $mirror_k devices 3]
            set split [split_area $parts $sigma_target $sigma_bipolar]
            set mirror_area [dict get $split parts mirror device_area]
        }
        if {[dict get $split total] > [dict get $spec area_limit]} {
            dict set design over_area [dict get $split total]
            break
        }
        set width [expr {min([dict get $block mirror_width_max], max([dict get $block mirror_width_min], $mirror_area / ($segments * $segment)))}]
        if {$width == [dict get $block mirror_width_max]} {
            dict set design fixed_mirror 1
        }
        set settled [expr {abs($width / [dict get $design mirror width] - 1.0) < 0.02}]
        dict set design mirror width $width
        dict set design mirror fingers [dict get [mirror_folding $block $width $segments] fingers]

        # Devices from their areas
        dict set design pair width [expr {max(1.0, [dict get $split parts pair device_area] / [dict get $design pair length])}]
        set load [dict get $design load]
        dict set design load width [expr {max(1.0, [dict get $split parts load device_area] / ([dict get $load segments] * [dict get $load length]))}]
        if {[dict exists $design load_floor]} {
            dict set design load width [expr {max([dict get $design load width], [dict get $design load_floor width])}]
        }
        set areas [dict create]
        foreach key {r0 rat rab rbt rbb r3} {
            dict set areas $key [dict get $split parts $key device_area]
        }
        dict set design resistors [resistor_set $kit $hand $areas]
        set design [amplifier_sizes $kit $design $hand]
        if {$settled} {
            break
        }
    }
    dict set design sensitivities $s
    dict set design split $split
    dict set design sigma_bipolar $sigma_bipolar
    dict set design coefficients $coefficients
    dict set design mirror_k $mirror_k
    dict set design predicted [predicted_sigma $design]
    return $design
}

# The load's coefficient (input-referred, % um) from its segments' shares
# of gm at tt, against the pair's gm/ID. Every load form of the kit is
# tried and the cheapest kept in the design's load entry.
proc mirlaw::load_coefficient {kit design s_amp vt_n folder} {
    upvar design caller
    set tt [dict create name tt process tt temp 27 vdd [dict get $kit supply]]
    set best ""
    set forms [dict get $kit block load_segments]
    if {[dict exists $design load_floor]} {
        set forms [list [dict get $design load_floor segments]]
    }
    set decks [dict create]
    foreach segments $forms {
        set trial $design
        dict set trial load segments $segments
        dict set decks load$segments [point_deck $kit $trial $tt]
    }
    set outputs [run_decks $kit [file join $folder loads] $decks]
    foreach segments $forms {
        set values [point_values [dict get $outputs load$segments] load$segments]
        if {abs([dict get $values vref] / [dict get $design vref] - 1.0) > 0.2} {
            error "the load deck load$segments did not find the core's operating point"
        }
        set coefficient [load_form_coefficient $values $segments $s_amp $vt_n]
        if {$best eq "" || $coefficient < [lindex $best 1]} {
            set best [list $segments $coefficient]
        }
    }
    dict set caller load segments [lindex $best 0]
    return [lindex $best 1]
}

# One load form's coefficient (input-referred, % um) from its segments'
# shares of gm at tt against the pair's gm/ID.
proc mirlaw::load_form_coefficient {values segments s_amp vt_n} {
    set sum 0.0
    for {set index 1} {$index <= $segments} {incr index} {
        set sum [expr {$sum + ([dict get $values load_share$index] / [dict get $values gm_id_pair]) ** 2}]
    }
    return [expr {$s_amp * $vt_n * sqrt(2.0 * $segments * $sum)}]
}

# The load's part of the split for the form it holds now, after the second
# stage changed its segments or width, and the predicted sigma with it.
proc mirlaw::reprice_load {kit design folder} {
    set tt [dict create name tt process tt temp 27 vdd [dict get $kit supply]]
    set outputs [run_decks $kit $folder [dict create load [point_deck $kit $design $tt]]]
    set values [point_values [dict get $outputs load] load]
    set load [dict get $design load]
    set segments [dict get $load segments]
    set coefficient [load_form_coefficient $values $segments [expr {abs([dict get $design sensitivities voff])}] \
        [dict get $design coefficients vt_n]]
    set area [expr {[dict get $load width] * [dict get $load length] * $segments}]
    dict set design split parts load [dict create device_area $area part_area [expr {2 * $area}] \
        sigma [expr {$coefficient / sqrt($area)}]]
    dict set design predicted [predicted_sigma $design]
    return $design
}

# Each load segment's sensitivity in % per mV at tt, a fall of its VT: the
# pair's offset sensitivity times the segment's gm share over the pair's
# gm/ID. MN4 enters like a fall of M1's |VT| and MN3 against it.
proc mirlaw::load_sensitivities {kit design s_voff folder} {
    set tt [dict create name tt process tt temp 27 vdd [dict get $kit supply]]
    set outputs [run_decks $kit [file join $folder load_terms] [dict create load [point_deck $kit $design $tt]]]
    set values [point_values [dict get $outputs load] load]
    if {abs([dict get $values vref] / [dict get $design vref] - 1.0) > 0.2} {
        error "the load deck did not find the core's operating point"
    }
    set result [dict create]
    for {set index 1} {$index <= [dict get $design load segments]} {incr index} {
        set term [expr {$s_voff * abs([dict get $values load_share$index]) / [dict get $values gm_id_pair]}]
        dict set result dvt_mn3_$index [expr {-$term}]
        dict set result dvt_mn4_$index $term
    }
    return $result
}

proc mirlaw::predicted_sigma {design} {
    set parts [list [dict get $design sigma_bipolar]]
    dict for {name part} [dict get $design split parts] {
        if {$name ni {r0 rat rab rbt rbb r3}} {
            lappend parts [dict get $part sigma]
        }
    }
    set s [dict get $design sensitivities]
    set coefficient [dict get $design coefficients resistor]
    dict for {name resistor} [dict get $design resistors] {
        lappend parts [expr {abs([dict get $s d$name]) * $coefficient / sqrt([dict get $resistor area])}]
    }
    return [rss $parts]
}
