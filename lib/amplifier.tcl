# SECOND STAGE AND LOOP
# The least degeneration of MN5 that the loop allows keeps its headroom,
# and the tail current and C_X buy the phase margin instead: the tail sets
# the first stage's gm and so the unity-gain frequency for a given C_X,
# while the pair's offset in weak inversion does not depend on it. Each
# choice is judged by the loop bench at every corner of the lock.

proc mirlaw::choose_amplifier {kit spec hand design points corners folder} {
    set block [dict get $kit block]
    set target [dict get $block phase_margin]
    set attempts {}
    set count 0
    foreach drop [dict get $block rs5_drops] {
        foreach ratio [dict get $block tail_ratios] {
            set candidate $design
            dict set candidate rs5_drop $drop
            dict set candidate tail_ratio $ratio
            set candidate [amplifier_sizes $kit $candidate $hand]
            incr count
            set run [file join $folder amplifier$count]
            set check [headroom_check $kit $candidate $points $run]
            set broken [headroom_broken $check]
            if {[llength $broken] > 0} {
                lappend attempts [format "RS5 drop %.0f mV, tail %.3f of the branch: %s" [expr {$drop * 1e3}] $ratio [lindex $broken 0]]
                continue
            }
            set capacitance [shunt_estimate $kit $candidate $check]
            foreach factor {1.0 1.5 2.25} {
                set candidate [capacitor_units $kit $candidate [expr {$capacitance * $factor}]]
                set area [dict get [area_estimate $kit $candidate] total]
                if {$area > [dict get $spec area_limit]} {
                    lappend attempts [format "RS5 drop %.0f mV, tail %.3f of the branch, C_X %.1f pF: %.0f um2, over the area limit" \
                        [expr {$drop * 1e3}] $ratio [expr {[dict get $candidate cx capacitance] * 1e12}] $area]
                    break
                }
                set candidate [centre_vref $kit $spec $hand $candidate [file join $run c$factor]]
                set loop [loop_check $kit $candidate [file join $run c$factor]]
                set worst [worst_margin $loop]
                lappend attempts [format "RS5 drop %.0f mV, tail %.3f of the branch, C_X %.1f pF: %.1f deg at %s" \
                    [expr {$drop * 1e3}] $ratio [expr {[dict get $candidate cx capacitance] * 1e12}] {*}[lreverse $worst]]
                if {[lindex $worst 1] >= $target} {
                    dict set candidate loop $loop
                    dict set candidate attempts $attempts
                    return $candidate
                }
            }
        }
    }
    error "no second stage reaches $target degrees at every corner:\n  [join $attempts "\n  "]"
}

proc mirlaw::worst_margin {loop} {
    set margins [dict create]
    dict for {corner figures} $loop {
        dict set margins $corner [dict get $figures pm_deg]
    }
    return [worst $margins]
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
    set gate_area [expr {(3 * [dict get $design mirror width] + [dict get $design mpd_width] + [dict get $design mpl_width] \
        + [dict get $design msc_width] + [dict get $design msh_width]) * [dict get $design mirror segments] * [dict get $kit block segment]}]
    set c_g [expr {$gate_area * [dict get $kit block cox] * 1e-15}]
    set pole_g [pole $gm_d $c_g]
    return [shunt_capacitor $gm1 [expr {$gm5_eff / $gm_d}] [dict get $design core_gain] $pole_g]
}

# C_X as equal square units no larger than the kit's largest.
proc mirlaw::capacitor_units {kit design capacitance} {
    set capacitor [dict get $kit block capacitor]
    set density [dict get $capacitor density]
    set largest [expr {[dict get $capacitor side_max] ** 2 * $density * 1e-15}]
    set units [expr {max(1, int(ceil($capacitance / $largest - 1e-9)))}]
    set side [expr {sqrt($capacitance / $units / ($density * 1e-15))}]
    dict set design cx [dict create units $units side [format %.2f $side] \
        capacitance [expr {$units * [format %.2f $side] ** 2 * $density * 1e-15}]]
    return $design
}

# The loop bench and the dc bench through signoff at every corner of the
# lock, on a netlist of the design written into the run folder.
proc mirlaw::loop_check {kit design folder} {
    set tree [file join $folder tree]
    write_tree $kit $design $tree
    set figures [signoff_sim $kit $tree loop]
    foreach corner [dict keys $figures] {
        foreach key {pm_deg gain_db} {
            if {![dict exists $figures $corner $key]} {
                error "the loop bench gave no $key at $corner"
            }
        }
    }
    return $figures
}

# VREF of the whole block at tt sets R3, because the amplifier's tap and
# systematic offset move it off the core deck's value.
proc mirlaw::centre_vref {kit spec hand design folder} {
    set tree [file join $folder centre]
    write_tree $kit $design $tree
    set figures [signoff_sim $kit $tree dc tt]
    set vref [dict get $figures tt vref]
    set r3 [dict get $design resistors r3]
    set value [expr {[dict get $r3 resistance] * [dict get $spec vref] / $vref}]
    dict set design resistors r3 [resistor_size $value [dict get $hand sheet] [dict get $r3 area] \
        [dict get $kit block resistor_widths] [dict get $hand dw]]
    dict set design vref_before $vref
    return $design
}

# R0 against RA for the least box TC of the block at tt, in 1 % steps
# around the hand value, because the amplifier's tap and systematic offset
# move the minimum off the VBE secant.
proc mirlaw::centre_tc {kit spec hand design folder} {
    set r0 [dict get $design resistors r0]
    set results {}
    foreach factor {0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06} {
        set trial $design
        dict set trial resistors r0 [resistor_size [expr {[dict get $r0 resistance] * $factor}] [dict get $hand sheet] \
            [dict get $r0 area] [dict get $kit block resistor_widths] [dict get $hand dw]]
        set tree [file join $folder tc$factor]
        write_tree $kit $trial $tree
        set figures [signoff_sim $kit $tree tc tt]
        if {[dict exists $figures tt tc_ppm]} {
            lappend results [list $factor [dict get $figures tt tc_ppm] [dict get $trial resistors r0]]
        }
    }
    if {[llength $results] == 0} {
        error "the tc bench gave no figure at tt for any R0"
    }
    set best [lindex [lsort -real -index 1 $results] 0]
    dict set design resistors r0 [lindex $best 2]
    dict set design tc_sweep [lmap result $results {lrange $result 0 1}]
    return $design
}

proc mirlaw::signoff_sim {kit tree bench {corner ""}} {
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
    set command [list signoff sim $config $bench --schematic --samples 0]
    if {$corner ne ""} {
        lappend command --corner $corner
    }
    set here [pwd]
    cd $root
    # A missed row ends signoff sim with status 1, and the figures are
    # judged here, so only missing figures fail.
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set runs [file join $root build signoff size_[dict get $kit name].sim.$bench spec $bench]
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
    if {[dict size $figures] == 0} {
        error "signoff sim $bench gave no figures:\n$output"
    }
    return $figures
}
