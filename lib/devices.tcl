# DEVICE BENCH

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

# Test devices for the hand design: the pair at several widths for the
# input range, and the start-up's sense switch.
proc mirlaw::bench_devices {kit currents} {
    set block [dict get $kit block]
    set lines ""
    set probes {}
    set pair_current [dict get $currents pair]
    set branch [dict get $currents branch]
    foreach width {20 50 100 200 400} {
        diode_probe pair $width p$width $pair_current vdd [list mirlaw::diode_mos $kit pfet $width [dict get $block pair_length]]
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
        foreach key {vbe resistor linear vbe_cold vbe_hot pair sense} {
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

