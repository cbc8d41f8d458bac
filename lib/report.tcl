# REPORT

proc mirlaw::report {kit spec hand design check area} {
    set mirror [dict get $design mirror]
    puts "mirlaw size: [dict get $kit name]"
    puts [format "  zero-TC ratio RA/R0 %.3f (VBE secant %.3f mV/K at its PTAT current), tap ratio k %.2f" \
        [dict get $hand zero_tc] [expr {[dict get $hand slope] * 1e3}] [dict get $hand k]]
    puts "  mirror forms (segments, width in um, matched area in um2, headroom):"
    foreach form [dict get $design forms] {
        lassign $form segments width matched broken
        puts [format "    %d  %7.2f  %7.0f  %s" $segments $width $matched [expr {$broken ? "fails" : "holds"}]]
    }
    set folding [mirror_folding [dict get $kit block] [dict get $mirror width] [dict get $mirror segments]]
    puts [format "  mirror: %d segments of %.2f/%.0f um (%d fingers in %d rows)" [dict get $mirror segments] \
        [dict get $mirror width] [dict get $kit block segment] [dict get $folding fingers] [dict get $folding rows]]
    set load [dict get $design load]
    puts [format "  pair W/L %.2f/%.1f um, load %d segments of %.2f/%.0f um, bipolar units %d" \
        [dict get $design pair width] [dict get $design pair length] [dict get $load segments] \
        [dict get $load width] [dict get $load length] [dict get $design units]]
    puts "  resistors (kOhm, W/L in um):"
    dict for {name resistor} [dict get $design resistors] {
        puts [format "    %-4s %8.1f  %s/%s" $name [expr {[dict get $resistor resistance] / 1e3}] \
            [dict get $resistor width] [dict get $resistor length]]
    }
    puts "  sensitivities (% per %, offset and gate steps % per mV):"
    dict for {key value} [dict get $design sensitivities] {
        puts [format "    %-10s %8.3f" $key $value]
    }
    dict for {key value} [dict get $design load_sensitivities] {
        puts [format "    %-10s %8.3f  (load, from the pair's offset)" $key $value]
    }
    puts "  split (sigma in %, area of one device in um2):"
    puts [format "    %-8s %.3f" bipolar [dict get $design sigma_bipolar]]
    dict for {name part} [dict get $design split parts] {
        puts [format "    %-8s %.3f %.0f" $name [dict get $part sigma] [dict get $part device_area]]
    }
    puts [format "  predicted sigma(VREF) %.3f %% (target %s %%)" [dict get $design predicted] [dict get $spec sigma_pct]]
    puts [format "  MPD %s/%s um (%.2f uA at most), tail %.3f of the branch, MN5 %s/%s um with %.1f kOhm (%.0f mV at MPD's highest current)" \
        [dict get $design mpd width] [dict get $design mpd length] [expr {[dict get $design mpd_current] * 1e6}] \
        [dict get $design tail_ratio] [dict get $design mn5 width] [dict get $design mn5 length] \
        [expr {[dict get $design rs5 resistance] / 1e3}] [expr {[dict get $design rs5_drop] * 1e3}]]
    puts [format "  C_X %.1f pF as %d units of %.2f um in %d MIM layers" [expr {[dict get $design cx capacitance] * 1e12}] \
        [dict get $design cx units] [dict get $design cx side] [dict get $design cx layers]]
    set values [dict get $check tt values]
    set gm5 [expr {[dict get $values gm_id_mn5] * [dict get $values mpd_current]}]
    set gm_d [expr {[dict get $values gm_id_mpd] * [dict get $values mpd_current]}]
    set rs5 [expr {[dict get $values s5] / [dict get $values mpd_current]}]
    puts [format "  degeneration ratio r = gm_eff(MN5) / gm(MPD) %.2f at tt (MN5 %.1f /V, MPD %.2f /V)" \
        [expr {1.0 / (1.0 / $gm5 + $rs5) / $gm_d}] [dict get $values gm_id_mn5] [dict get $values gm_id_mpd]]
    if {[dict exists $design vref_before]} {
        puts [format "  block at tt: VREF %.4f V before R3 was scaled" [dict get $design vref_before]]
    }
    puts "  box TC at tt against R0 (factor on the hand value, ppm/C):"
    foreach entry [dict get $design tc_sweep] {
        puts [format "    %.2f %7.1f" {*}$entry]
    }
    puts "  second-stage attempts:"
    foreach attempt [dict get $design attempts] {
        puts "    $attempt"
    }
    puts "  loop bench and start-up budget (margin in deg, gain in dB, unity gain in kHz, tau and settling in us):"
    dict for {corner figures} [dict get $design loop] {
        set budget [dict get $design budget $corner]
        puts [format "    %-18s %6.1f %6.1f %7.2f %6.1f %6.1f" $corner [dict get $figures pm_deg] [dict get $figures gain_db] \
            [expr {[dict get $figures ugf_hz] / 1e3}] [dict get $budget tau_us] [dict get $budget settle_us]]
    }
    if {[dict exists $design corners]} {
        puts "  tc and dc benches (TC in ppm/C, VREF in V, supply in uA, MN5 VDS and tail VSD in mV):"
        dict for {corner figures} [dict get $design corners] {
            puts [format "    %-18s %6.1f %7.4f %6.2f %6.0f %6.0f" $corner [dict get $figures tc_ppm] [dict get $figures vref] \
                [dict get $figures idd_ua] [dict get $figures mn5_vds_mv] [dict get $figures tail_vsd_mv]]
        }
    }
    puts "  headroom at 2.0 V, worst margin of each rule (mV) and its point:"
    dict for {rule worst} [headroom_summary $check] {
        lassign $worst point margin
        set device ""
        if {$rule eq "saturation"} {
            set device " ([dict get $check $point margins saturation_device])"
        } elseif {$rule eq "startup_copies"} {
            set device " ([dict get $check $point margins startup_device])"
        }
        puts [format "    %-15s %7.1f  %s%s" $rule [expr {$margin * 1e3}] $point $device]
    }
    set densities [dict get $kit block densities]
    puts [format "  area estimate (um2; MOS at %.2f x gate area as on the landed mirror cell, bipolar at %.3f x the square of the units' pitch as on the landed bjt_array, resistors at %.1f x body area with no landed cell yet, %.0f %% routing):" \
        [dict get $densities mos] [dict get $densities bipolar] [dict get $densities resistor] [expr {100 * [dict get $densities routing]}]]
    dict for {name value} [dict get $area parts] {
        puts [format "    %-30s %8.0f" $name $value]
    }
    puts [format "    C_X %.0f um2 %s" [dict get $area capacitor_area] \
        [expr {[dict get $area capacitor_over] ? "over the resistor array" : "beside the resistors, counted beyond their area"}]]
    puts [format "    %-30s %8.0f" total [dict get $area total]]
}
