# SIZE

proc mirlaw::read_spec {path kit_name} {
    if {![file exists $path]} {
        error "spec $path not found"
    }
    if {[catch {source $path} spec] || [catch {dict size $spec}]} {
        error "spec $path is garbled"
    }
    if {![dict exists $spec $kit_name]} {
        error "spec $path has no entry for $kit_name"
    }
    set entry [dict get $spec $kit_name]
    foreach key {vref branch_current ratio sigma_pct area_limit supply} {
        if {![dict exists $entry $key]} {
            error "spec $path lacks $key for $kit_name"
        }
    }
    foreach key {vref sigma_pct area_limit ratio} {
        if {![string is double -strict [dict get $entry $key]]} {
            error "spec $path: $key of $kit_name is not a number"
        }
    }
    if {[dict get $entry vref] >= 1.0} {
        error "spec $path: the reference must stay below 1 V"
    }
    dict set entry branch_current [spice_number [dict get $entry branch_current]]
    return $entry
}

proc mirlaw::load_table {kit_name device} {
    variable root
    return [read_table [file join $root tables $kit_name $device.tcl]]
}

# A fitted coefficient (figure didi or dv) at a current, interpolated on a
# log scale of current between the table's currents.
proc mirlaw::coefficient {table figure current} {
    set points {}
    dict for {key entry} [dict get $table currents] {
        lappend points [list $key [dict get $entry $figure A]]
    }
    set points [lsort -real -index 0 $points]
    if {$current <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$current >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$current >= $x0 && $current <= $x1} {
            set t [expr {log($current / $x0) / log($x1 / $x0)}]
            return [expr {$y0 + $t * ($y1 - $y0)}]
        }
    }
}

# DEVICE BENCH

proc mirlaw::stack_lines {kit name drain gate source width segments} {
    set block [dict get $kit block]
    set subckt [dict get $kit devices [dict get $block pfet] subckt]
    set scale [dict get $kit scale]
    set text ""
    set node $drain
    for {set index 1} {$index <= $segments} {incr index} {
        set next [expr {$index == $segments ? $source : "${name}_$index"}]
        append text "X${name}_$index $node $gate $next vdd $subckt w=$width$scale l=[dict get $block segment]$scale\n"
        set node $next
    }
    return $text
}

proc mirlaw::mos_line {kit role name drain gate source bulk width length} {
    set device [dict get $kit devices [dict get $kit block $role]]
    set scale [dict get $kit scale]
    return "X$name $drain $gate $source $bulk [dict get $device subckt] w=$width$scale l=$length$scale\n"
}

# Appends to the caller's deck lines a device in diode connection at a
# current and a second one at 1 % more, and the probe that reads its gate
# voltage (against the rail) and gm/ID. The maker is a command prefix that
# takes the device's node name and returns its instance lines.
proc mirlaw::diode_probe {kind size tag current rail maker} {
    upvar lines lines probes probes
    foreach suffix {a b} factor {1.0 1.01} {
        append lines [{*}$maker $tag$suffix]
        if {$rail eq "vdd"} {
            append lines "i_$tag$suffix $tag$suffix 0 [expr {$current * $factor}]\n"
        } else {
            append lines "i_$tag$suffix vdd $tag$suffix [expr {$current * $factor}]\n"
        }
    }
    lappend probes [list $kind $size ${tag}a ${tag}b $rail]
}

proc mirlaw::diode_mos {kit role width length node} {
    set rail [expr {$role eq "pfet" ? "vdd" : "0"}]
    return [mos_line $kit $role $node $node $node $rail $rail $width $length]
}

proc mirlaw::diode_stack {kit segments node} {
    return [stack_lines $kit $node $node $node vdd 20 $segments]
}

# Candidate devices at the planned currents: the mirror stacks, the pair and
# the load at several widths, and the start-up's sense switch.
proc mirlaw::bench_devices {kit currents} {
    set block [dict get $kit block]
    set lines ""
    set probes {}
    set pair_current [dict get $currents pair]
    set branch [dict get $currents branch]
    foreach segments [dict get $block segments] {
        diode_probe stack $segments s$segments $branch vdd [list mirlaw::diode_stack $kit $segments]
    }
    foreach width {20 50 100 200 400} {
        diode_probe pair $width p$width $pair_current vdd [list mirlaw::diode_mos $kit pfet $width [dict get $block pair_length]]
    }
    foreach width {2 4 8 16 20 32 64} {
        diode_probe load $width n$width $pair_current 0 [list mirlaw::diode_mos $kit nfet $width [dict get $block load_length]]
    }
    set sense [dict get $block fixed sense_switch]
    diode_probe sense 0 sw [expr {$branch / 10.0}] 0 \
        [list mirlaw::diode_mos $kit nfet [dict get $sense width] [dict get $sense length]]
    return [list $lines $probes]
}

proc mirlaw::device_bench {kit spec folder} {
    set block [dict get $kit block]
    set branch [dict get $spec branch_current]
    set currents [dict create branch $branch pair [expr {$branch * [dict get $block tail_ratio] / 2.0}]]
    set ptat [expr {$branch / 2.0}]
    set bipolar [dict get $kit devices [dict get $block bipolar]]
    set resistor [dict get $kit devices [dict get $block resistor]]
    set scale [dict get $kit scale]

    set results [dict create]
    dict for {corner setting} [dict get $block corners] {
        # Cold, the core asks for about 10 % more than its design current.
        set scale_current [expr {$corner eq "tt" ? 1.0 : 1.1}]
        lassign [bench_devices $kit [dict create branch [expr {$branch * $scale_current}] pair [dict get $currents pair]]] lines probes
        set deck "* mirlaw size [dict get $kit name], device bench at $corner\n"
        append deck [library_lines $kit [dict get $setting models]]
        append deck ".temp [dict get $setting temp]\nvdd vdd 0 [dict get $setting vdd]\n$lines"
        append deck "bq 0 e i = $ptat * (temper + 273.15) / 300.15\n"
        append deck "xq 0 0 e [dict get $bipolar subckt]\n"
        append deck "ir 0 r $branch\nxr r 0 0 [dict get $resistor subckt] w=1$scale l=100$scale\n"
        append deck "id 0 rd $branch\nxrd rd 0 0 [dict get $block linear_resistor subckt] w=1$scale l=100$scale\n"
        append deck ".control\nset num_threads=1\nop\n"
        set index 0
        foreach probe $probes {
            lassign $probe kind size first second rail
            incr index
            if {$rail eq "0"} {
                append deck "let v$index = abs(v($first))\n"
            } else {
                append deck "let v$index = abs(v($first) - v($rail))\n"
            }
            append deck "let g$index = ln(1.01) / abs(v($second) - v($first))\n"
            append deck "echo mirlaw device $kind $size \$&v$index \$&g$index\n"
        }
        append deck "echo mirlaw vbe \$&v(e)\necho mirlaw resistor \$&v(r)\necho mirlaw linear \$&v(rd)\n"
        append deck "dc temp -40 125 165\nlet cold = v(e)\[0\]\nlet hot = v(e)\[1\]\n"
        append deck "echo mirlaw vbe_cold \$&cold\necho mirlaw vbe_hot \$&hot\nquit\n.endc\n.end\n"
        set output [run_ngspice $kit $folder device_$corner $deck 0]
        set entry [dict create]
        foreach line $output {
            if {[regexp {^mirlaw device (\S+) (\S+) (\S+) (\S+)$} $line -> kind size voltage gm_id]} {
                dict set entry $kind $size [dict create voltage $voltage gm_id $gm_id]
            } elseif {[regexp {^mirlaw (vbe|resistor|linear|vbe_cold|vbe_hot) (\S+)$} $line -> key value]} {
                dict set entry $key $value
            }
        }
        foreach key {vbe resistor linear vbe_cold vbe_hot stack pair load sense} {
            if {![dict exists $entry $key]} {
                error "the device bench at $corner printed no $key"
            }
        }
        dict for {kind sizes} $entry {
            if {[llength $sizes] > 1} {
                dict for {size values} $sizes {
                    foreach value [dict values $values] {
                        if {![string is double -strict $value]} {
                            error "the device bench at $corner gave an unreadable $kind $size"
                        }
                    }
                }
            }
        }
        dict set results $corner $entry
    }
    return $results
}

# CORE DECK
# The Banba core as subcircuit core (ports vdd vref g), with one parameter
# per source. One instance is left alone and one more is made for each
# perturbation, so a single operating point gives every sensitivity: the
# relative change of VREF in % per % (or per mV for the offset).

proc mirlaw::sensitivities {kit header core perturbations folder name} {
    set deck "$header$core"
    set guess [expr {[dict get $kit supply] - 1.4}]
    append deck "vdd vdd 0 [dict get $kit supply]\nxbase vdd vref_base g_base core\n.nodeset v(g_base)=$guess\n"
    foreach perturbation $perturbations {
        lassign $perturbation param step
        append deck "x$param vdd vref_$param g_$param core $param=$step\n.nodeset v(g_$param)=$guess\n"
    }
    append deck ".control\nset num_threads=1\nop\necho mirlaw base \$&v(vref_base) \$&v(g_base)\n"
    foreach perturbation $perturbations {
        set param [lindex $perturbation 0]
        append deck "echo mirlaw step $param \$&v(vref_$param) \$&v(g_$param)\n"
    }
    append deck "quit\n.endc\n.end\n"
    set output [run_ngspice $kit $folder $name $deck 0]
    set base ""
    set result [dict create]
    foreach line $output {
        if {[regexp {^mirlaw base (\S+) (\S+)$} $line -> base gate]} {
            dict set result base [dict create vref $base g $gate]
        } elseif {[regexp {^mirlaw step (\S+) (\S+) (\S+)$} $line -> param vref gate]} {
            dict set result steps $param [dict create vref $vref g $gate]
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

proc mirlaw::core_subckt {kit design} {
    set block [dict get $kit block]
    set scale [dict get $kit scale]
    set bipolar [dict get $kit devices [dict get $block bipolar] subckt]
    set resistor [dict get $kit devices [dict get $block resistor] subckt]
    set vdd [dict get $kit supply]
    set text ".subckt core vdd vref g voff=0 dq1=0 dmp1=0 dmp2=0 dmp3=0 dr0=0 drat=0 drab=0 drbt=0 drbb=0 dr3=0\n"
    set width [dict get $design mirror width]
    foreach {device drain} {mp1 a mp2 b mp3 vref} {
        append text [stack_lines $kit [string toupper $device] $drain g vdd "{$width*(1+d$device)}" [dict get $design mirror segments]]
    }
    append text "vq1 a e1 {dq1}\nxq1 0 0 e1 $bipolar\n"
    for {set index 1} {$index <= 8 * [dict get $design units]} {incr index} {
        append text "xq2_$index 0 0 e2 $bipolar\n"
    }
    foreach {name plus minus} {r0 b e2 rat a at rab at 0 rbt b bt rbb bt 0 r3 vref 0} {
        set w [dict get $design resistors $name width]
        set l [dict get $design resistors $name length]
        append text "x$name $plus $minus 0 $resistor w=$w$scale l={$l*(1+d$name)}$scale\n"
    }
    # The amplifier holds AT at BT; its input offset is voff in mV.
    # A bounded high-gain stage keeps the solver away from G far outside the rails.
    set centre [expr {$vdd - 1.4}]
    append text "voffs at ato {voff*1e-3}\nbamp g 0 v = $centre - 1.4 * tanh(1e3 * (v(ato) - v(bt)) / 1.4)\n"
    append text ".ends\n"
    return $text
}

proc mirlaw::core_header {kit} {
    set corner [dict get $kit block corners tt]
    set text "* mirlaw size [dict get $kit name], core with an ideal amplifier\n"
    append text [library_lines $kit [dict get $corner models]]
    append text ".temp [dict get $corner temp]\n"
    return $text
}

# DESIGN

# Width and length of a resistor of a value and an area. The sheet value
# is per square of effective width, which is the drawn width less dw.
proc mirlaw::resistor_size {resistance sheet area width_min {dw 0.0}} {
    set width [expr {sqrt($area * $sheet / $resistance)}]
    if {$width < $width_min} {
        set width $width_min
    }
    set length [expr {$resistance / $sheet * ($width - $dw)}]
    # A short xhigh_po body is strongly nonlinear, and the solver then finds
    # solutions with nodes at kilovolts; the length is kept at 10 um or more.
    if {$length < 10.0} {
        set length 10.0
        set width [expr {$dw + $length * $sheet / $resistance}]
    }
    return [dict create width [format %.3f $width] length [format %.3f $length] \
        resistance $resistance area [expr {$width * $length}]]
}

# HAND EQUATIONS

# RA/R0 for a zero temperature coefficient: the CTAT slope of VBE (V/K, the
# secant over the range) against the PTAT slope (k/q) ln(ratio).
proc mirlaw::zero_tc_ratio {slope ratio} {
    if {$slope >= 0 || $ratio <= 1} {
        error "a zero-TC ratio needs a falling VBE and an emitter ratio above 1"
    }
    return [expr {-$slope / (1.380649e-23 / 1.602176634e-19 * log($ratio))}]
}

# A pole in Hz of a transconductance against a capacitance.
proc mirlaw::pole {gm capacitance} {
    return [expr {$gm / (2 * 3.141592653589793 * $capacitance)}]
}

# The shunt capacitor at the first-stage output that puts the loop's unity
# gain at half the G pole: the loop gain there is gm1 / (2 pi f C_X) times
# the second stage's gain to G and the core's gain from G back to the taps.
proc mirlaw::shunt_capacitor {gm1 stage_gain core_gain pole_g} {
    return [expr {$gm1 * $stage_gain * $core_gain / (2 * 3.141592653589793 * 0.5 * $pole_g)}]
}

# Supply needed at ss_cold below G's mirror: the mirror's VSG, MN5's and
# the mirror's own degeneration drops (each with 20 % more current than
# planned) and a margin for MN5 to stay in saturation. It must not pass the
# lowest supply.
proc mirlaw::headroom {vsg mn5_drop mirror_drop margin} {
    return [expr {$vsg + 1.2 * ($mn5_drop + $mirror_drop) + $margin}]
}

proc mirlaw::nearest {table value} {
    set best ""
    foreach key [dict keys $table] {
        if {$best eq "" || abs(log($key / $value)) < abs(log($best / $value))} {
            set best $key
        }
    }
    return $best
}

proc mirlaw::size {args} {
    variable root
    set options [options $args {kit "" spec "" schematic "" write 1}]
    set kit [kit [dict get $options kit]]
    set kit_name [dict get $kit name]
    if {![dict exists $kit block]} {
        error "kit $kit_name has no block facts yet"
    }
    set block [dict get $kit block]
    if {[dict get $options spec] eq ""} {
        error "-spec is required"
    }
    set spec [read_spec [dict get $options spec] $kit_name]
    set schematic [dict get $options schematic]
    if {$schematic eq ""} {
        set schematic [file join $root xschem banba.sch]
    }
    foreach role {pfet nfet bipolar resistor} {
        set tables($role) [load_table $kit_name [dict get $block $role]]
    }
    set folder [file join $root build size $kit_name]
    file delete -force $folder
    file mkdir $folder

    set branch [dict get $spec branch_current]
    set ptat [expr {$branch / 2.0}]
    set pair_current [expr {$branch * [dict get $block tail_ratio] / 2.0}]
    set ratio [dict get $spec ratio]
    set vdd_min [lindex [dict get $spec supply] 0]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

    # Device bench
    set bench [device_bench $kit $spec $folder]
    set tt [dict get $bench tt]
    set cold [dict get $bench ss_cold]

    # Hand equations
    set slope [expr {([dict get $tt vbe_hot] - [dict get $tt vbe_cold]) / 165.0}]
    set zero_tc [zero_tc_ratio $slope $ratio]
    set r0 [expr {$thermal * log($ratio) / $ptat}]
    set ra [expr {$zero_tc * $r0}]
    set total_current [expr {$ptat + [dict get $tt vbe] / $ra}]
    set r3 [expr {[dict get $spec vref] / $total_current}]
    set dw [dict get $block resistor_dw]
    set sheet [expr {[dict get $tt resistor] / $branch / 100.0 * (1.0 - $dw)}]

    # Tap ratio from the input range at ss_cold
    set pair_width [nearest [dict get $cold pair] 100]
    set vsg_pair [dict get $cold pair $pair_width voltage]
    set k [expr {($vdd_min - $vsg_pair - [dict get $block tail_headroom]) / [dict get $cold vbe]}]
    set k [expr {min(1.0, floor($k * 100.0) / 100.0)}]
    if {$k < 0.5} {
        error "the input range at ss_cold leaves a tap ratio of $k"
    }

    # Coefficients per device (% um, or mV um for offsets)
    set vt_p [expr {[coefficient $tables(pfet) dv $pair_current] / sqrt(2)}]
    set vt_n [expr {[coefficient $tables(nfet) dv $pair_current] / sqrt(2)}]
    set resistor_coefficient [expr {[coefficient $tables(resistor) didi $branch] / sqrt(2)}]
    set bipolar_device [dict get $kit devices [dict get $block bipolar]]
    set bipolar_sigma [expr {[coefficient $tables(bipolar) didi $ptat] / sqrt(2) / sqrt([dict get $bipolar_device emitter_area])}]

    # Sensitivities from the core deck, at a first mirror and resistor size
    set first [dict create units 1 mirror [dict create width 20 segments 2] resistors {}]
    set taps [dict create r0 $r0 rat [expr {(1 - $k) * $ra}] rab [expr {$k * $ra}] \
        rbt [expr {(1 - $k) * $ra}] rbb [expr {$k * $ra}] r3 $r3]
    dict for {key value} $taps {
        if {$value < 1.0} {
            set value [expr {1e-3 * $ra}]
            dict set taps $key $value
        }
        dict set first resistors $key [resistor_size $value $sheet 100 1.0 $dw]
    }
    set perturbations {
        {voff 1 1} {dq1 -0.25681e-3 1} {dmp1 0.01 1} {dmp2 0.01 1} {dmp3 0.01 1}
        {dr0 0.01 1} {drat 0.01 1} {drab 0.01 1} {drbt 0.01 1} {drbb 0.01 1} {dr3 0.01 1}
    }
    set core [sensitivities $kit [core_header $kit] [core_subckt $kit $first] $perturbations $folder core]
    set s [dict get $core sensitivity]

    # The hand equations leave VREF off its target by the amplifier's tap
    # and the model's curvature; R3 takes up the difference found by the
    # core deck.
    set core_vref [dict get $core base vref]
    set r3_hand $r3
    set r3 [expr {$r3 * [dict get $spec vref] / $core_vref}]
    dict set taps r3 $r3
    set gate_step [expr {[dict get $core steps voff g] - [dict get $core base g]}]
    set core_gain [expr {abs(1e-3 / $gate_step)}]

    # Fixed sources: the bipolar units
    set units 1
    set s_q [dict get $s dq1]
    while {abs($s_q) * $bipolar_sigma * sqrt(1.0 / $units + 1.0 / (8 * $units)) > 0.5 * [dict get $spec sigma_pct]} {
        incr units
    }
    set sigma_bipolar [expr {abs($s_q) * $bipolar_sigma * sqrt(1.0 / $units + 1.0 / (8 * $units))}]

    # Law-of-area split, one mirror form after another
    set s_amp [dict get $s voff]
    set load_width [nearest [dict get $tt load] 8]
    set best ""
    foreach segments [dict get $block segments] {
        set gm_id [dict get $tt stack $segments gm_id]
        set vsg [dict get $cold stack $segments voltage]
        set mirror_k [expr {$gm_id * $vt_p / 10.0 * [rss [list [dict get $s dmp1] [dict get $s dmp2] [dict get $s dmp3]]]}]
        set load_ratio [expr {[dict get $tt load $load_width gm_id] / [dict get $tt pair $pair_width gm_id]}]
        set parts [list \
            [dict create name mirror coefficient $mirror_k devices 3] \
            [dict create name pair coefficient [expr {abs($s_amp) * $vt_p * sqrt(2)}] devices 2] \
            [dict create name load coefficient [expr {abs($s_amp) * $vt_n * $load_ratio * sqrt(2)}] devices 2 \
                ]]
        foreach key {r0 rat rab rbt rbb r3} {
            lappend parts [dict create name $key coefficient [expr {abs([dict get $s d$key]) * $resistor_coefficient}] devices 1]
        }
        set split [split_area $parts [dict get $spec sigma_pct] $sigma_bipolar]
        # The load's own width sets its VGS, so the split is redone once
        # with the width that the first pass gave.
        set drawn [nearest [dict get $tt load] [expr {[dict get $split parts load device_area] / [dict get $block load_length]}]]
        if {$drawn != $load_width} {
            set load_width $drawn
            set load_ratio [expr {[dict get $tt load $load_width gm_id] / [dict get $tt pair $pair_width gm_id]}]
            lset parts 2 [dict create name load coefficient [expr {abs($s_amp) * $vt_n * $load_ratio * sqrt(2)}] devices 2]
            set split [split_area $parts [dict get $spec sigma_pct] $sigma_bipolar]
        }
        set mirror_area [dict get $split parts mirror device_area]
        set width [expr {$mirror_area / ($segments * [dict get $block segment])}]
        if {$width < [dict get $block mirror_width_min]} {
            set width [dict get $block mirror_width_min]
        }
        # Headroom at ss_cold: mirror VSG at the cold core current, MN5's
        # degeneration drop (at least the kit's minimum, with 20 % more
        # current than planned) and a margin for MN5 itself. The mirror has no
        # degeneration of its own.
        set headroom [headroom $vsg [dict get $block drop_min] 0.0 [dict get $block headroom_margin]]
        set entry [dict create segments $segments width $width split $split vsg $vsg load_key $load_width \
            headroom $headroom gm_id $gm_id parts $parts]
        if {$headroom > $vdd_min} {
            puts "mirlaw size: $segments segments leave no headroom at ss_cold ([format %.2f $headroom] V needed)"
            continue
        }
        if {$best eq "" || [dict get $split total] < [dict get $best split total]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "no mirror form meets the headroom at ss_cold"
    }
    set split [dict get $best split]
    set segments [dict get $best segments]
    set mirror_width [format %.2f [dict get $best width]]
    set segment [dict get $block segment]

    # Devices from their areas
    set pair_area [dict get $split parts pair device_area]
    set pair_w [format %.2f [expr {max(1.0, $pair_area / [dict get $block pair_length])}]]
    set load_area [dict get $split parts load device_area]
    set load_w [format %.2f [expr {max(1.0, $load_area / [dict get $block load_length])}]]
    set resistors [dict create]
    dict for {key value} $taps {
        dict set resistors $key [resistor_size $value $sheet [dict get $split parts $key device_area] [dict get $block resistor_width_min] $dw]
    }

    # MPD, the G pole and the second stage. MPD carries at least 0.25 uA per
    # 19 pF on G; more current raises the G pole and shrinks C_X, so the
    # smallest current that keeps C_X within the kit's bound is taken. MN5
    # runs at the load's current density, so its gate sits at the load's
    # VGS, and its degeneration is held to what the headroom allows.
    set cox [dict get $block cox]
    set gate_area [expr {3 * $mirror_width * $segments * $segment}]
    set gm1 [expr {[dict get $tt pair $pair_width gm_id] * $pair_current}]
    set load_width [dict get $best load_key]
    set load_gm_id [dict get $tt load $load_width gm_id]
    set drop_max [expr {min([dict get $block drop_max], ($vdd_min - [dict get $best vsg] - [dict get $block headroom_margin]) / 1.2)}]
    if {[headroom [dict get $best vsg] $drop_max 0.0 [dict get $block headroom_margin]] > $vdd_min + 1e-9} {
        error "MN5's degeneration leaves no headroom at ss_cold"
    }
    set minimum [expr {max(0.25e-6, 0.25e-6 * $gate_area * $cox * 1e-15 / 19e-12)}]
    set density [dict get $block capacitor density]
    foreach factor {1 2 3 4 5 6 7 8} {
        set mpd_current [expr {ceil($factor * $minimum / 0.05e-6) * 0.05e-6}]
        set mpd_width [format %.2f [expr {$mirror_width * $mpd_current / $branch}]]
        set c_g [expr {($gate_area + $mpd_width * $segments * $segment) * $cox * 1e-15}]
        set gm_d [expr {[dict get $best gm_id] * $mpd_current}]
        set pole_g [pole $gm_d $c_g]
        set mn5_length [dict get $block fixed mn5 length]
        set mn5_width [format %.1f [expr {$load_w / [dict get $block load_length] * $mn5_length * $mpd_current / $pair_current}]]
        set gm5 [expr {$load_gm_id * $mpd_current}]
        set rs5 [expr {max(0.0, ($gm5 / (0.25 * $gm_d) - 1.0) / $gm5)}]
        set rs5 [expr {min($rs5, $drop_max / $mpd_current)}]
        set gm5_eff [expr {1.0 / (1.0 / $gm5 + $rs5)}]
        set c_x [shunt_capacitor $gm1 [expr {$gm5_eff / $gm_d}] $core_gain $pole_g]
        if {$c_x <= [dict get $block cx_max] * 1e-12} {
            break
        }
    }
    set cap_side [format %.2f [expr {sqrt($c_x * 1e15 / $density)}]]

    # Start-up: a copy of a quarter of the branch current into RSU releases
    # where it lifts the sense switch to its VGS at the pull-up's current.
    # The core has a second balanced state near 0.4 of its current, so the
    # release sits at 0.75 of it; the hysteresis copy adds 1/32.
    set sense_voltage [dict get $tt sense 0 voltage]
    set rsu [expr {$sense_voltage / ([dict get $block release] * $branch / 4.0)}]

    # Area estimate with a routing allowance
    set mos_area [expr {3 * $mirror_width * $segments * $segment + $mpd_width * $segments * $segment \
        + 2 * $pair_w * [dict get $block pair_length] + 2 * $load_w * [dict get $block load_length]}]
    set resistor_area 0.0
    dict for {key value} $resistors {
        set resistor_area [expr {$resistor_area + [dict get $value area]}]
    }
    set side [expr {3 * round(sqrt($units)) + 2}]
    set bipolar_area [expr {($side * [dict get $block bipolar_pitch] + 4.0) ** 2}]
    set cap_area [expr {$cap_side ** 2}]
    foreach value [list $rsu $rs5] {
        if {$value > 0} {
            set resistor_area [expr {$resistor_area + [dict get [resistor_size $value $sheet 0 [dict get $block resistor_width_min] $dw] area]}]
        }
    }
    set estimate [expr {2.0 * $mos_area + 1.5 * $resistor_area + 1.2 * $cap_area + $bipolar_area + 5000.0}]

    # Predicted sigma with every source
    set contributions [dict create bipolar $sigma_bipolar]
    dict for {name part} [dict get $split parts] {
        dict set contributions $name [dict get $part sigma]
    }
    set mirror_sigma [expr {[dict get $best gm_id] * $vt_p / 10.0 / sqrt($mirror_width * $segments * $segment)}]
    dict set contributions mirror [expr {$mirror_sigma * [rss [list [dict get $s dmp1] [dict get $s dmp2] [dict get $s dmp3]]]}]
    dict for {key value} $resistors {
        dict set contributions $key [expr {abs([dict get $s d$key]) * $resistor_coefficient / sqrt([dict get $value area])}]
    }
    set predicted [rss [dict values $contributions]]

    # Report
    puts "mirlaw size: $kit_name"
    puts [format "  zero-TC ratio RA/R0 %.3f (VBE secant %.3f mV/K at its PTAT current)" $zero_tc [expr {$slope * 1e3}]]
    puts [format "  R0 %.1f kOhm, RA = RB %.1f kOhm, R3 %.1f kOhm (hand %.1f, core deck VREF %.4f V), tap ratio k %.2f" \
        [expr {$r0 / 1e3}] [expr {$ra / 1e3}] [expr {$r3 / 1e3}] [expr {$r3_hand / 1e3}] $core_vref $k]
    puts [format "  mirror: %d segments of %.2f/%.0f um, gm/ID %.2f /V" $segments $mirror_width $segment [dict get $best gm_id]]
    puts [format "  pair W/L %.2f/%.0f um, load W/L %.2f/%.0f um, bipolar units %d" $pair_w [dict get $block pair_length] $load_w [dict get $block load_length] $units]
    puts "  sensitivities (% per %, amplifier % per mV):"
    dict for {key value} $s {
        puts [format "    %-5s %8.3f" $key $value]
    }
    puts "  split (sigma in %, area of one device in um2):"
    dict for {name value} $contributions {
        set area ""
        if {[dict exists $split parts $name]} {
            set area [format %.0f [dict get $split parts $name device_area]]
        }
        puts [format "    %-8s %.3f %s" $name $value $area]
    }
    puts [format "  predicted sigma(VREF) %.3f %% (target %s %%)" $predicted [dict get $spec sigma_pct]]
    puts [format "  MPD %.2f uA, C_G %.1f pF, pole at G %.1f kHz (tt)" [expr {$mpd_current * 1e6}] [expr {$c_g * 1e12}] [expr {$pole_g / 1e3}]]
    puts [format "  MN5 %.1f/%.0f um, degeneration %.0f kOhm (gm ratio %.2f), C_X %.1f pF" $mn5_width $mn5_length [expr {$rs5 / 1e3}] [expr {$gm5_eff / $gm_d}] [expr {$c_x * 1e12}]]
    puts [format "  area estimate %.0f um2" $estimate]

    # Checks before writing
    check_area $estimate [dict get $spec area_limit]
    if {$predicted > 1.02 * [dict get $spec sigma_pct]} {
        error "the budget cannot be met: predicted sigma [format %.3f $predicted] % against [dict get $spec sigma_pct] %"
    }
    set design [dict create kit $kit_name k $k segments $segments mirror_width $mirror_width \
        mpd_width $mpd_width mpd_current $mpd_current mn5_width $mn5_width pair_width $pair_w load_width $load_w units $units \
        resistors $resistors rs5 $rs5 rsu $rsu sheet $sheet dw $dw cap_side $cap_side \
        linear_sheet [expr {[dict get $tt linear] / $branch / 100.0 * (1.0 - [dict get $block linear_resistor dw])}] \
        predicted $predicted estimate $estimate pole_g $pole_g c_x $c_x zero_tc $zero_tc]
    if {[dict get $options write]} {
        write_design $kit $design $schematic
        # The amplifier's systematic offset moves VREF off the core deck's
        # value; one run of the whole block at tt sets R3 against it.
        set vref [block_vref $kit $schematic $folder]
        set factor [expr {[dict get $spec vref] / $vref}]
        dict set design resistors r3 [resistor_size [expr {$r3 * $factor}] $sheet \
            [dict get $design resistors r3 area] [dict get $block resistor_width_min] $dw]
        write_design $kit $design $schematic
        puts [format "  block at tt: VREF %.4f V before R3 was scaled by %.4f" $vref $factor]
    }
    return $design
}

# VREF of the whole block at tt, netlisted from the schematic.
proc mirlaw::block_vref {kit schematic folder} {
    variable root
    set kit_name [dict get $kit name]
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set rc [file join $root xschem $kit_name xschemrc]
    exec env HOME=$home xschem -n -s -q -x --rcfile $rc --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $folder -N banba.spice $schematic 2>@1
    set corner [dict get $kit block corners tt]
    set deck "* mirlaw size [dict get $kit name], the block at tt\n"
    append deck [library_lines $kit [dict get $corner models]]
    append deck ".temp [dict get $corner temp]\n.include [file join $folder banba.spice]\n"
    foreach cell {pstack bjt_array mirror} {
        append deck ".include [file join $root netlist $kit_name $cell.spice]\n"
    }
    set vdd [dict get $corner vdd]
    append deck "vdd vdd 0 $vdd\nxdut vdd 0 vref banba\n"
    set guesses {}
    dict for {node value} [dict get $kit block nodeset] {
        if {[regexp {^vdd([-+][0-9.]+)$} $value -> offset]} {
            set value [expr {$vdd + $offset}]
        }
        lappend guesses "v(xdut.$node)=$value"
    }
    append deck ".nodeset [join $guesses]\n"
    append deck ".control\nset num_threads=1\nop\necho mirlaw block \$&v(vref)\nquit\n.endc\n.end\n"
    set output [run_ngspice $kit $folder block $deck 0]
    foreach line $output {
        if {[regexp {^mirlaw block (\S+)$} $line -> vref] && [string is double -strict $vref] && $vref > 0.1 && $vref < $vdd} {
            return $vref
        }
    }
    error "the block at tt gave no reference voltage"
}

# WRITING

# Sets attributes of named instances in an xschem schematic, leaving every
# other attribute (the other kits' sizes among them) as it is.
proc mirlaw::set_attributes {path updates} {
    if {![file exists $path]} {
        error "schematic $path not found"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    set result {}
    foreach line $lines {
        if {[regexp {^(C \{[^\}]+\} \S+ \S+ \S+ \S+ )\{(.*)\}$} $line -> head body]
                && [regexp {(?:^|\s)name=(\S+)} $body -> name] && [dict exists $updates $name]} {
            dict for {key value} [dict get $updates $name] {
                if {[regexp "(^|\\s)$key=\\S+" $body]} {
                    regsub "(^|\\s)$key=\\S+" $body "\\1$key=$value" body
                } else {
                    append body " $key=$value"
                }
            }
            set line "$head\{$body\}"
            lappend found $name
        }
        lappend result $line
    }
    foreach name [dict keys $updates] {
        if {$name ni $found} {
            error "schematic $path has no instance $name"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle [join $result \n]
    close $handle
}

# Size attributes of one kit for a device (W and L) and for a stack on G (W).
proc mirlaw::size_attributes {block scale width length} {
    set suffix [dict get $block attribute_suffix]
    return [list W_$suffix $width$scale L_$suffix $length$scale]
}

proc mirlaw::stack_attributes {block scale width} {
    set width [expr {max($width, [dict get $block pfet_width_min])}]
    return [list W_[dict get $block attribute_suffix] [format %.2f $width]$scale]
}

proc mirlaw::write_design {kit design schematic} {
    variable root
    set kit_name [dict get $kit name]
    set block [dict get $kit block]
    set scale [dict get $kit scale]
    set fixed [dict get $block fixed]
    set segments [dict get $design segments]
    set width [dict get $design mirror_width]
    set fingers [expr {max(2, 2 * int(ceil($width / 20.0)))}]
    set finger [format %.2f [expr {$width / $fingers}]]
    set sheet [dict get $design sheet]
    set minimum [dict get $block resistor_width_min]

    # Layout sizes, read by the layout and by the cell schematics
    set path [file join $root layout ${kit_name}_sizes.tcl]
    set handle [open $path w]
    puts $handle "# Generated by mirlaw size -kit $kit_name"
    puts $handle "set mirlaw::sizes \[dict create \\"
    foreach {key value} [list mirror_width $finger mirror_length [dict get $block segment] \
            mirror_fingers $fingers mirror_segments $segments bjt_units [dict get $design units]] {
        puts $handle "    $key $value \\"
    }
    puts $handle "\]"
    close $handle
    exec tclsh [file join $root netlist cells.tcl] $kit_name

    # Schematic attributes of this kit
    set updates [dict create]
    dict set updates XMPD [stack_attributes $block $scale [dict get $design mpd_width]]
    dict for {key value} [dict get $design resistors] {
        dict set updates X[string toupper $key] [size_attributes $block $scale [dict get $value width] [dict get $value length]]
    }
    # The tail mirrors its bias diode five to one.
    dict set updates XMPL [stack_attributes $block $scale [expr {$width * [dict get $block tail_ratio] / 5.0}]]
    dict set updates XMSC [stack_attributes $block $scale [expr {$width / 4.0}]]
    dict set updates XMSH [stack_attributes $block $scale [expr {$width / 32.0}]]
    foreach {name role} {XMNB bias_sink XMNB2 bias_sink XMTB tail_bias XMT tail XMSU1 pull_up XMSU2 pull_up
            XMSU3 pull_up XMSN sense_switch XMSD pull_down XMSW hysteresis_switch XMSX x_charge} {
        dict set updates $name [size_attributes $block $scale [dict get $fixed $role width] [dict get $fixed $role length]]
    }
    foreach name {XM1 XM2} {
        dict set updates $name [size_attributes $block $scale [dict get $design pair_width] [dict get $block pair_length]]
    }
    foreach name {XMN3 XMN4} {
        dict set updates $name [size_attributes $block $scale [dict get $design load_width] [dict get $block load_length]]
    }
    dict set updates XMN5 [size_attributes $block $scale [dict get $design mn5_width] [dict get $fixed mn5 length]]
    set resistor [resistor_size [expr {max([dict get $design rsu], 1e3)}] $sheet 0 $minimum [dict get $design dw]]
    dict set updates XRSU [size_attributes $block $scale [dict get $resistor width] [dict get $resistor length]]
    # MN5's degeneration is in the linear poly resistor: the xhigh_po model
    # turns to negative resistance at large voltages, and the solver found
    # kilovolt solutions at MN5's source.
    set linear [dict get $block linear_resistor]
    set resistor [resistor_size [expr {max([dict get $design rs5], 1e3)}] [dict get $design linear_sheet] 0 \
        [dict get $linear width_min] [dict get $linear dw]]
    dict set updates XRS5 [size_attributes $block $scale [dict get $resistor width] [dict get $resistor length]]
    dict set updates XCX [size_attributes $block $scale [dict get $design cap_side] [dict get $design cap_side]]
    set_attributes $schematic $updates
    puts "mirlaw size: wrote $schematic and $path"
}
