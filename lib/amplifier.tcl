# SECOND STAGE AND LOOP
# The tail sets the first stage's gm and so, with C_X, the loop's speed,
# while the pair's offset in weak inversion does not depend on it. A larger
# tail with C_X grown to match keeps more margin at the same unity-gain
# frequency, because the pole at Y rises with the tail, so tails are tried
# from the largest down. Each choice is judged by the loop, tc and dc
# benches at every corner of the lock.

proc mirlaw::choose_amplifier {kit spec hand design points corners folder} {
    set block [dict get $kit block]
    set names [lmap corner $corners {dict get $corner name}]
    set attempts {}
    set fallback ""
    set count 0
    foreach ratio [dict get $block tail_ratios] {
        incr count
        set run [file join $folder amplifier$count]
        set label [format "tail %.3f of the branch" $ratio]
        set candidate $design
        dict set candidate tail_ratio $ratio
        dict set candidate hand $hand
        if {[catch {second_stage $kit $spec $candidate $points $run} candidate]} {
            lappend attempts "$label: $candidate"
            puts "mirlaw size: $label: $candidate"
            continue
        }
        set label [format "%s, k %.2f, MN5 %s/%s um, load %d x %.2f um" $label [dict get $candidate k] \
            [dict get $candidate mn5 width] [dict get $candidate mn5 length] [dict get $candidate load segments] [dict get $candidate load width]]
        set floor [expr {$fallback eq "" ? 0.0 : [lindex $fallback 0]}]
        if {[catch {choose_shunt $kit $spec $candidate $names $run $floor} result]} {
            lappend attempts "$label: $result"
            puts "mirlaw size: $label: $result"
            continue
        }
        foreach line [dict get $result attempts] {
            lappend attempts "$label, $line"
            puts "mirlaw size: $label, $line"
        }
        if {[dict get $result status] eq "met"} {
            set chosen [dict get $result design]
            dict set chosen attempts $attempts
            return $chosen
        }
        if {[dict get $result status] eq "slow"} {
            set ugf [lindex [worst_figure [dict get $result design loop] ugf_hz] 1]
            if {$fallback eq "" || $ugf > [lindex $fallback 0]} {
                set fallback [list $ugf [dict get $result design]]
            }
        }
    }
    if {$fallback ne ""} {
        set chosen [lindex $fallback 1]
        dict set chosen attempts $attempts
        return $chosen
    }
    error "no second stage reaches [dict get $block phase_margin] degrees and [dict get $block tc_max] ppm/C at every corner:\n  [join $attempts "\n  "]"
}

# The second stage for one tail: k from the pair's VSG at this tail, MPD's
# width for its current at tt, MN5 at the load's current density so that X
# sits at Y, and the load or MN5 widened where the pair's drains or MN5
# lack headroom.
proc mirlaw::second_stage {kit spec design points folder} {
    set block [dict get $kit block]
    set hand [dict get $design hand]
    set design [amplifier_sizes $kit $design $hand]
    set check [headroom_check $kit $design $points [file join $folder h0]]

    set k [tap_ratio $kit $check]
    if {$k != [dict get $design k]} {
        set hand [with_tap_ratio $hand $k]
        dict set design k $k
        dict set design fixed_mirror 1
        set design [split_design $kit $spec $hand $design [file join $folder split]]
        dict unset design fixed_mirror
        dict set design hand $hand
        set check [headroom_check $kit $design $points [file join $folder h1]]
    }
    set design [fit_mpd $kit $design $hand $points [file join $folder mpd]]
    set design [match_mn5 $kit $design $hand [file join $folder mn5]]
    set split_load [dict get $design load]

    for {set tries 0} {$tries <= [dict get $block load_widening]} {incr tries} {
        set check [headroom_check $kit $design $points [file join $folder r$tries]]
        set broken [headroom_broken $check]
        if {[llength $broken] == 0} {
            dict set design headroom $check
            if {[dict get $design load] eq $split_load} {
                return $design
            }
            set design [reprice_load $kit $design [file join $folder load]]
            if {[dict get $design predicted] > 1.02 * [dict get $spec sigma_pct]} {
                set design [resplit_load $kit $spec $hand $design $points [file join $folder resplit]]
                set design [reprice_load $kit $design [file join $folder load_resplit]]
            }
            return $design
        }
        # A load of fewer segments at the same area lowers Y at no area cost
        set load [dict get $design load]
        set segments [dict get $load segments]
        set shorter [lsearch -all -inline -integer -exact -not [lsort -integer [dict get $block load_segments]] $segments]
        set shorter [lmap count $shorter {expr {$count < $segments ? $count : [continue]}}]
        if {[llength [headroom_broken $check {pair_drain}]] > 0} {
            if {[llength $shorter] > 0} {
                set count [lindex $shorter end]
                dict set design load width [format %.2f [expr {[dict get $load width] * $segments / double($count)}]]
                dict set design load segments $count
            } elseif {[dict get $load width] < [dict get $block load_width_max]} {
                dict set design load width [format %.2f [expr {min([dict get $block load_width_max], 1.5 * [dict get $load width])}]]
            } else {
                break
            }
            set design [match_mn5 $kit $design $hand [file join $folder mn5_$tries]]
            continue
        }
        if {[llength [headroom_broken $check {mn5_vds mirror_stack}]] > 0
                || [llength [headroom_devices $check saturation_mn5]] > 0} {
            set widest [lindex [dict get $block mn5_widths] end]
            if {[dict get $design mn5 width] < $widest} {
                dict set design mn5 width [format %.1f [expr {min($widest, 1.5 * [dict get $design mn5 width])}]]
                continue
            }
        }
        break
    }
    error [lindex $broken 0]
}

# The split again with the load's form and least width as the second stage
# left them, so that the other parts take the budget that the load's new
# gm/ID leaves. MN5 is matched again and the headroom checked once more.
proc mirlaw::resplit_load {kit spec hand design points folder} {
    dict set design load_floor [dict get $design load]
    dict set design fixed_mirror 1
    set design [split_design $kit $spec $hand $design [file join $folder split]]
    dict unset design fixed_mirror
    dict unset design load_floor
    set design [fit_mpd $kit $design $hand $points [file join $folder mpd]]
    set design [match_mn5 $kit $design $hand [file join $folder mn5]]
    set check [headroom_check $kit $design $points [file join $folder points]]
    set broken [headroom_broken $check]
    if {[llength $broken] > 0} {
        error "after the split with the second stage's load: [lindex $broken 0]"
    }
    dict set design headroom $check
    return $design
}

# The largest k, in steps of 0.01, that leaves the tail its headroom at
# every point with the pair's VSG at this tail's current.
proc mirlaw::tap_ratio {kit check} {
    set block [dict get $kit block]
    set limit 1.0
    dict for {point entry} $check {
        set values [dict get $entry values]
        set room [expr {([dict get $values vdd] - [dict get $values vsg_pair] - [dict get $block tail_headroom]) / [dict get $values a]}]
        set limit [expr {min($limit, $room)}]
    }
    set k [expr {floor($limit * 100.0 + 1e-9) / 100.0}]
    if {$k < 0.5} {
        error "the pair's VSG leaves a tap ratio of $k"
    }
    return $k
}

proc mirlaw::with_tap_ratio {hand k} {
    set ra [dict get $hand ra]
    dict set hand k $k
    foreach side {a b} {
        dict set hand values r${side}t [expr {(1 - $k) * $ra}]
        dict set hand values r${side}b [expr {$k * $ra}]
    }
    return $hand
}

# MPD's width for the kit's current at tt, and RS5 for its drop at the
# highest current over the points. A short device's current follows its
# width closely at one VSG, so two passes settle it.
proc mirlaw::fit_mpd {kit design hand points folder} {
    set block [dict get $kit block]
    set target [dict get $block mpd_current]
    set tt [dict create name tt process tt temp 27 vdd [dict get $kit supply]]
    for {set pass 0} {$pass < 2} {incr pass} {
        set outputs [run_decks $kit [file join $folder p$pass] [dict create tt [point_deck $kit $design $tt]]]
        set current [dict get [point_values [dict get $outputs tt] tt] mpd_current]
        set width [expr {max([dict get $block pfet_width_min], [dict get $design mpd width] * $target / $current)}]
        dict set design mpd width [format %.2f $width]
    }
    set check [headroom_check $kit $design $points [file join $folder points]]
    set highest 0.0
    dict for {point entry} $check {
        set highest [expr {max($highest, [dict get $entry values mpd_current])}]
    }
    dict set design mpd_current $highest
    return [amplifier_sizes $kit $design $hand]
}

# MN5's width from the kit's list, interpolated on a log scale where X
# crosses Y at tt. X above Y at every width keeps the widest, below at
# every width the narrowest.
proc mirlaw::match_mn5 {kit design hand folder} {
    set tt [dict create name tt process tt temp 27 vdd [dict get $kit supply]]
    set widths [lsort -real [dict get $kit block mn5_widths]]
    set decks [dict create]
    foreach width $widths {
        set trial $design
        dict set trial mn5 width $width
        dict set decks w$width [point_deck $kit $trial $tt]
    }
    set outputs [run_decks $kit $folder $decks]
    set gaps {}
    foreach width $widths {
        set values [point_values [dict get $outputs w$width] w$width]
        lappend gaps [list $width [expr {[dict get $values x] - [dict get $values y]}]]
    }
    dict set design mn5 width [format %.1f [crossing_width $gaps]]
    return $design
}

# The width at which a gap falling with width crosses zero, from
# {width gap} pairs in rising width.
proc mirlaw::crossing_width {gaps} {
    if {[llength $gaps] < 2} {
        error "MN5 needs two widths or more to match X to Y"
    }
    lassign [lindex $gaps 0] first first_gap
    if {$first_gap <= 0} {
        return $first
    }
    for {set index 1} {$index < [llength $gaps]} {incr index} {
        lassign [lindex $gaps [expr {$index - 1}]] low low_gap
        lassign [lindex $gaps $index] high high_gap
        if {$high_gap <= 0} {
            set fraction [expr {$low_gap / ($low_gap - $high_gap)}]
            return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
        }
    }
    return [lindex $gaps end 0]
}

# C_X for the unity-gain frequency at the slowest corner, rescaled once from
# the loop bench (the dominant pole at X sets it), then raised where the
# margin falls short. Each value passes the area row first. A candidate
# with margin and TC but below the frequency is returned as slow, and a
# tail whose loop is already slower than floor is given up.
proc mirlaw::choose_shunt {kit spec design names folder {floor 0.0}} {
    set block [dict get $kit block]
    set target [dict get $block ugf_min]
    set attempts {}
    set capacitance [shunt_estimate $kit $design [dict get $design headroom]]
    set step 0
    set status failed
    while {$step < 6} {
        incr step
        set candidate [capacitor_units $kit $design $capacitance]
        set fitted [shunt_in_area $kit $spec $candidate]
        set limited [expr {[dict get $fitted cx capacitance] < 0.999 * [dict get $candidate cx capacitance]}]
        set candidate $fitted
        set picofarad [format "C_X %.1f pF" [expr {[dict get $candidate cx capacitance] * 1e12}]]
        set run [file join $folder c$step]
        set candidate [centre_vref $kit $spec [dict get $candidate hand] $candidate $run]
        set loop [loop_check $kit $candidate $run $names]
        lassign [worst_margin $loop] pm_corner margin
        lassign [worst_figure $loop ugf_hz] ugf_corner ugf
        set line [format "%s: %.1f deg at %s, %.1f kHz at %s" $picofarad $margin $pm_corner [expr {$ugf / 1e3}] $ugf_corner]
        if {$step == 1} {
            set wanted [expr {[dict get $candidate cx capacitance] * $ugf / (1.05 * $target)}]
            if {$wanted < [dict get $candidate cx capacitance] || !$limited} {
                lappend attempts "$line, rescaled for [format %.0f [expr {$target / 1e3}]] kHz"
                set capacitance $wanted
                continue
            }
        }
        if {$margin < [dict get $block phase_margin]} {
            if {$limited} {
                lappend attempts "$line, C_X at the area limit"
                break
            }
            # More C_X only slows the loop further
            if {$ugf <= $floor} {
                lappend attempts "$line, already slower than a stage kept"
                break
            }
            lappend attempts $line
            set capacitance [expr {1.25 * [dict get $candidate cx capacitance]}]
            continue
        }
        dict set candidate loop $loop
        set candidate [centre_tc $kit $spec [dict get $candidate hand] $candidate [file join $run tc]]
        set candidate [centre_vref $kit $spec [dict get $candidate hand] $candidate [file join $run final]]
        set tree [file join $run judged]
        write_tree $kit $candidate $tree
        set tc [signoff_sim $kit $tree tc $names {tc_ppm}]
        set dc [signoff_sim $kit $tree dc $names {vref idd_ua mn5_vds_mv tail_vsd_mv}]
        dict set candidate corners [merge_figures $tc $dc]
        lassign [worst_figure $tc tc_ppm -1] tc_corner tc_value
        append line [format ", %.1f ppm/C at %s" [expr {-$tc_value}] $tc_corner]
        set short {}
        foreach key {mn5_vds_mv tail_vsd_mv} {
            lassign [worst_figure $dc $key] corner value
            if {$value < 150} {
                lappend short [format "%s %.0f at %s" $key $value $corner]
            }
        }
        if {-$tc_value > [dict get $block tc_max] || [llength $short] > 0} {
            lappend attempts [join [concat [list $line] $short] ", "]
            break
        }
        lappend attempts $line
        set status [expr {$ugf >= $target ? "met" : "slow"}]
        return [dict create status $status design $candidate attempts $attempts]
    }
    return [dict create status $status design $design attempts $attempts]
}

# The largest C_X, in steps of 5 %, that keeps the area estimate within the
# specification's limit.
proc mirlaw::shunt_in_area {kit spec design} {
    for {set step 0} {$step < 40} {incr step} {
        if {[dict get [area_estimate $kit $design] total] <= [dict get $spec area_limit]} {
            return $design
        }
        set design [capacitor_units $kit $design [expr {0.95 * [dict get $design cx capacitance]}]]
    }
    set area [area_estimate $kit $design]
    lassign [lsort -real -decreasing -stride 2 -index 1 [dict get $area parts]] name largest
    error [format "the block takes %.0f um2 with C_X of %.1f pF, over the area limit (largest part %s, %.0f um2)" \
        [dict get $area total] [expr {[dict get $design cx capacitance] * 1e12}] $name $largest]
}

proc mirlaw::merge_figures {args} {
    set merged [dict create]
    foreach figures $args {
        dict for {corner values} $figures {
            dict for {key value} $values {
                dict set merged $corner $key $value
            }
        }
    }
    return $merged
}

proc mirlaw::worst_margin {loop} {
    return [worst_figure $loop pm_deg]
}

# The corner and value of the least figure over the corners, or of the
# greatest with sign -1 (its value then negated).
proc mirlaw::worst_figure {figures key {sign 1}} {
    set values [dict create]
    dict for {corner entry} $figures {
        if {![dict exists $entry $key]} {
            error "no $key at $corner"
        }
        dict set values $corner [expr {$sign * [dict get $entry $key]}]
    }
    return [worst $values]
}

# Start-up time per corner from the loop's unity-gain frequency: a release
# at the kit's time and error, then linear settling to 1 %.
proc mirlaw::startup_budget {kit loop} {
    set release [dict get $kit block startup_release]
    set budget [dict create]
    dict for {corner figures} $loop {
        set tau [expr {1.0 / (2 * acos(-1) * [dict get $figures ugf_hz])}]
        set time [expr {[dict get $release time] + $tau * log([dict get $release error] / 0.01)}]
        dict set budget $corner [dict create tau_us [expr {$tau * 1e6}] settle_us [expr {$time * 1e6}]]
    }
    return $budget
}

# C_X by hand at tt: the loop's unity gain at half the G pole, with the
# first stage's gm from the pair's gm/ID at half the tail current, the
# second stage's gain to G and the core's gain back to the taps.
proc mirlaw::shunt_estimate {kit design check} {
    set values [dict get $check tt values]
    set gm1 [expr {[dict get $values gm_id_pair] * [dict get $values tail_current] / 2.0}]
    set gm_d [expr {[dict get $values gm_id_mpd] * [dict get $values mpd_current]}]
    set gm5 [expr {[dict get $values gm_id_mn5] * [dict get $values mpd_current]}]
    set rs5 [expr {[dict get $values s5] / [dict get $values mpd_current]}]
    set gm5_eff [expr {1.0 / (1.0 / $gm5 + $rs5)}]
    set gate_area [expr {(3 * [dict get $design mirror width] + [dict get $design mpl_width] + [dict get $design msc_width] \
        + [dict get $design msh_width]) * [dict get $design mirror segments] * [dict get $kit block segment] \
        + [dict get $design mpd width] * [dict get $design mpd length]}]
    set c_g [expr {$gate_area * [dict get $kit block cox] * 1e-15}]
    set pole_g [pole $gm_d $c_g]
    return [shunt_capacitor $gm1 [expr {$gm5_eff / $gm_d}] [dict get $design core_gain] $pole_g]
}

# C_X as equal square units no larger than the kit's largest, each unit a
# device in both MIM layers where the kit stacks them.
proc mirlaw::capacitor_units {kit design capacitance} {
    set capacitor [dict get $kit block capacitor]
    set layers [expr {[dict exists $capacitor stacked] ? 2 : 1}]
    set density [expr {$layers * [dict get $capacitor density] * 1e-15}]
    set largest [expr {[dict get $capacitor side_max] ** 2 * $density}]
    set units [expr {max(1, int(ceil($capacitance / $largest - 1e-9)))}]
    set side [format %.2f [expr {sqrt($capacitance / $units / $density)}]]
    dict set design cx [dict create units $units side $side layers $layers \
        capacitance [expr {$units * $side ** 2 * $density}]]
    return $design
}

# The loop bench through signoff at every corner of the lock, on a netlist
# of the design written into the run folder.
proc mirlaw::loop_check {kit design folder names} {
    set tree [file join $folder tree]
    write_tree $kit $design $tree
    return [signoff_sim $kit $tree loop $names {pm_deg gain_db ugf_hz}]
}

# VREF of the whole block at tt sets R3, because the amplifier's tap and
# systematic offset move it off the core deck's value.
proc mirlaw::centre_vref {kit spec hand design folder} {
    set tree [file join $folder centre]
    write_tree $kit $design $tree
    set figures [signoff_sim $kit $tree dc tt vref]
    set vref [dict get $figures tt vref]
    set r3 [dict get $design resistors r3]
    set value [expr {[dict get $r3 resistance] * [dict get $spec vref] / $vref}]
    dict set design resistors r3 [resistor_size $value [dict get $hand sheet] [dict get $r3 area] \
        [dict get $kit block resistor_widths] [dict get $hand dw]]
    dict set design vref_before $vref
    return $design
}

# R0 against RA for the least box TC of the block at tt, in 1 % steps
# around the hand value and then half steps beside the best, because the
# amplifier's tap and systematic offset move the minimum off the VBE
# secant.
proc mirlaw::centre_tc {kit spec hand design folder} {
    set r0 [dict get $design resistors r0]
    set results {}
    set factors {0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06}
    for {set pass 0} {$pass < 2} {incr pass} {
        foreach factor $factors {
            set trial $design
            dict set trial resistors r0 [resistor_size [expr {[dict get $r0 resistance] * $factor}] [dict get $hand sheet] \
                [dict get $r0 area] [dict get $kit block resistor_widths] [dict get $hand dw]]
            set tree [file join $folder tc$factor]
            write_tree $kit $trial $tree
            set figures [signoff_sim $kit $tree tc tt tc_ppm]
            lappend results [list $factor [dict get $figures tt tc_ppm] [dict get $trial resistors r0]]
        }
        set best [lindex [lsort -real -index 1 $results] 0]
        set factors [list [format %.3f [expr {[lindex $best 0] - 0.005}]] [format %.3f [expr {[lindex $best 0] + 0.005}]]]
    }
    set best [lindex [lsort -real -index 1 $results] 0]
    dict set design resistors r0 [lindex $best 2]
    dict set design tc_sweep [lmap result [lsort -real -index 0 $results] {lrange $result 0 1}]
    return $design
}

# One bench through signoff on the given corners. Every corner must give
# every figure named in keys, because a corner that gives none would
# otherwise pass as its worst.
proc mirlaw::signoff_sim {kit tree bench corners keys} {
    variable root
    if {[auto_execok signoff] eq ""} {
        error "signoff is not installed"
    }
    set config [file join $tree size_[dict get $kit name].toml]
    set relative [string range $tree [string length $root]+1 end]
    set handle [open $config w]
    puts $handle "include = \"[dict get $kit block lock]\"\n"
    puts $handle "\[library\]\ncells = \[\"bjt_array\", \"mirror\", \"banba\"\]"
    puts $handle "layout = \"build/sky130/{cell}.gds\"\nschematic = \"$relative/netlist/[dict get $kit name]/{cell}.spice\"\n"
    puts $handle "\[\[cell\]\]\nname = \"bjt_array\"\nports = \"E1 E2 VSS\"\n"
    puts $handle "\[\[cell\]\]\nname = \"mirror\"\nports = \"G A B VREF VDD\"\n"
    puts $handle "\[\[cell\]\]\nname = \"banba\"\nlayout = \"\"\nschematic = \"$relative/banba.spice\"\nports = \"VDD VSS VREF\"\n"
    puts $handle "\[\[bench\]\]\nname = \"dc\"\ndeck = \"$relative/benches/dc.spice\"\n"
    puts $handle "\[\[bench\]\]\nname = \"tc\"\ndeck = \"$relative/benches/tc.spice\"\n"
    puts $handle "\[\[bench\]\]\nname = \"loop\"\ncommand = \"tclsh xschem/benches/loop.tcl [dict get $kit name] banba\"\ncell = \"banba\""
    close $handle
    # The key: the bench, its corners and the text of every file it reads,
    # with the paths of the tree and of the project, which netlists name in
    # their headers, left out, so that a run in another folder or clone
    # finds its results
    set anywhere [list [file normalize $tree] TREE $relative TREE [file normalize $root] ROOT]
    set parts [list signoff_sim $bench $corners [string map $anywhere [replay_file_text $config]] \
        [replay_file_text [file join $root [dict get $kit block lock]]]]
    foreach path [concat [list [file join $tree banba.spice]] \
            [lsort [glob -nocomplain -directory [file join $tree netlist [dict get $kit name]] *.spice]] \
            [lsort [glob -nocomplain -directory [file join $tree benches] *.spice]]] {
        lappend parts [string range $path [string length $tree] end] [string map $anywhere [replay_file_text $path]]
    }
    if {$bench eq "loop"} {
        # The loop bench is the project's own command: its script, the code
        # that builds and reads its decks, and the kit's facts
        foreach path [list xschem/benches/loop.tcl lib/loop.tcl lib/benches.tcl lib/kits.tcl kits/[dict get $kit name].tcl] {
            lappend parts $path [replay_file_text [file join $root $path]]
        }
    }
    set record_key [replay_key $parts]
    if {[replay_get $record_key figures]} {
        replay_put $record_key $figures
        return [complete_figures $figures $bench $corners $keys]
    }

    set out [file join $tree sim_$bench]
    file delete -force $out
    set command [list signoff sim $config $bench --schematic --samples 0 --corner [join $corners ,] --out $out]
    set here [pwd]
    cd $root
    # A missed row ends signoff sim with status 1, and the figures are
    # judged here, so only missing figures fail.
    puts stderr "mirlaw: signoff sim $bench at [join $corners {, }] ([file tail $tree])"
    set status [catch {exec {*}$command 2>@1} output]
    puts stderr "mirlaw: signoff sim $bench done"
    cd $here
    set runs [file join $out spec $bench]
    set figures [dict create]
    foreach run [lsort [glob -nocomplain -directory $runs -type d *]] {
        set name [file tail $run]
        if {[string match *_sample_* $name]} {
            continue
        }
        set log [file join $run [expr {[file exists [file join $run command.log]] ? "command.log" : "run.log"}]]
        if {![file exists $log]} {
            error "signoff sim $bench left no log at $name"
        }
        set handle [open $log]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
                dict set figures $name $key $value
            }
        }
        close $handle
    }
    set figures [complete_figures $figures $bench $corners $keys $output]
    replay_put $record_key $figures
    return $figures
}

proc mirlaw::complete_figures {figures bench corners keys {output ""}} {
    set missing {}
    foreach corner $corners {
        foreach key $keys {
            if {![dict exists $figures $corner $key]} {
                lappend missing $corner.$key
            }
        }
    }
    if {[llength $missing] > 0} {
        error "signoff sim $bench gave no [join $missing {, }][expr {$output eq "" ? "" : ":\n$output"}]"
    }
    return [dict filter $figures script {corner entry} {expr {$corner in $corners}}]
}
