# CHARACTERIZE, FIT AND SELF-TEST

lappend auto_path [file join $::root lib]
package require mirlaw

proc law {coefficient areas} {
    lmap area $areas {list $area [expr {$coefficient / sqrt($area)}]}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# FIT

test fit-synthetic-recovered {a set that follows the law of area gives back its A} -body {
    set fit [mirlaw::fit_area [law 16.97 {25 100 400}]]
    list [near [dict get $fit A] 16.97 1e-9] [near [dict get $fit exponent] -0.5 1e-9] \
        [mirlaw::follows_area_law $fit] [expr {abs([dict get $fit intercept]) < 1e-9}]
} -result {1 1 1 1}

test fit-both-orders {points given in either order give the same A} -body {
    set points {{25 3.1} {100 1.7} {400 0.8}}
    set forward [mirlaw::fit_area $points]
    set backward [mirlaw::fit_area [lreverse $points]]
    list [near [dict get $forward A] [dict get $backward A] 1e-12] \
        [near [dict get $forward intercept] [dict get $backward intercept] 1e-9]
} -result {1 1}

test fit-sqrt-area-told-apart {a set that grows with sqrt(area) does not pass as the law of area} -body {
    set points [lmap area {25 100 400} {list $area [expr {0.1 * sqrt($area)}]}]
    set fit [mirlaw::fit_area $points]
    list [mirlaw::follows_area_law $fit] [near [dict get $fit exponent] 0.5 1e-9]
} -result {0 1}

test fit-exponent-limit {an exponent just past 0.2 from -0.5 fails the law-of-area test} -body {
    set inside [mirlaw::fit_area [lmap area {25 100 400} {list $area [expr {$area ** -0.31}]}]]
    set outside [mirlaw::fit_area [lmap area {25 100 400} {list $area [expr {$area ** -0.29}]}]]
    list [mirlaw::follows_area_law $inside] [mirlaw::follows_area_law $outside]
} -result {1 0}

test fit-exponent-limit-steep {an exponent just past 0.2 on the steep side, -0.7, fails as well} -body {
    set inside [mirlaw::fit_area [lmap area {25 100 400} {list $area [expr {$area ** -0.69}]}]]
    set outside [mirlaw::fit_area [lmap area {25 100 400} {list $area [expr {$area ** -0.71}]}]]
    list [mirlaw::follows_area_law $inside] [mirlaw::follows_area_law $outside]
} -result {1 0}

test fit-one-point {a fit of one point fails} -body {
    list [catch {mirlaw::fit_area {{25 3.0}}} message] $message
} -result {1 {a fit needs at least two points, got 1}}

test fit-garbled-point {a garbled point fails} -body {
    list [catch {mirlaw::fit_area {{25 3.0} {100 abc}}} message] $message
} -result {1 {not an area and a sigma: '100 abc'}}

test fit-equal-areas {two points of one area cannot be fitted} -body {
    catch {mirlaw::fit_area {{25 3.0} {25 3.1}}}
} -result 1

# THESIS

test thesis-factor {the area factor of the thesis, sqrt(1440/166)} -body {
    format %.4f [expr {1.0 / [mirlaw::scale_sigma 1.0 166 1440]}]
} -result 2.9453

test thesis-scaled-table {the scaled pMOS table is rebuilt from the measured one} -body {
    set result [mirlaw::selftest]
    list [dict get $result cells] [dict get $result misprints]
} -result {20 {{chip3 1nA}}}

set fixtures [file join $::root build tests fixtures]

proc fixture_copy {edit} {
    global fixtures
    file delete -force $fixtures
    file mkdir $fixtures
    foreach name {thesis_pmos_measured.txt thesis_pmos_scaled.txt} {
        file copy [file join $::root tests fixtures $name] $fixtures
    }
    set path [file join $fixtures thesis_pmos_scaled.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map $edit $text]
    close $handle
}

test thesis-wrong-cell {a scaled cell changed past its rounding fails the self-test} -body {
    fixture_copy {3.04e+00 3.10e+00}
    list [catch {mirlaw::selftest $fixtures} message] [string match "*chip1 100nA*" $message]
} -result {1 1}

test thesis-garbled {a garbled fixture fails the self-test} -body {
    fixture_copy {3.04e+00 three}
    list [catch {mirlaw::selftest $fixtures} message] [string match "*unreadable*" $message]
} -result {1 1}

test thesis-missing {a missing fixture fails the self-test} -body {
    file delete -force $fixtures
    file mkdir $fixtures
    list [catch {mirlaw::selftest $fixtures} message] [string match "*not found*" $message]
} -result {1 1}

# COMMAND LINE

proc mirlaw_run {args} {
    set status [catch {exec tclsh [file join $::root bin mirlaw] {*}$args 2>@1} output]
    list $status $output
}

test characterize-nokit {an unknown kit is refused and the known ones named} -body {
    lassign [mirlaw_run characterize -kit nokit -dev pfet_g5v0d10v5 -out [file join $fixtures nokit.tcl]] status output
    list $status [string match "*unknown kit 'nokit'; known: ihp-sg13g2, sky130A*" $output] \
        [file exists [file join $fixtures nokit.tcl]]
} -result {1 1 0}

test characterize-unknown-device {an unknown device is refused and the known ones named} -body {
    lassign [mirlaw_run characterize -kit sky130A -dev nodevice] status output
    list $status [string match "*unknown device 'nodevice' of sky130A; known: pfet_g5v0d10v5,*" $output]
} -result {1 1}

test characterize-unknown-option {an unknown option is refused} -body {
    lindex [mirlaw_run characterize -kit sky130A -dev pfet_g5v0d10v5 -sample 3] 0
} -result 1

# The words that bash hands the command for a line typed at its prompt.
proc bash_words {line} {
    split [exec bash -c "printf '%s\\n' $line"] \n
}

set list_options {kit "" currents "" areas ""}

test options-bash-braces {a braced list typed in bash is one value} -body {
    set words [bash_words {-kit sky130A -currents {1n 10n 100n 1u 10u} -areas {1 4 16}}]
    list [llength $words] [mirlaw::options $words $list_options]
} -result {12 {kit sky130A currents {1n 10n 100n 1u 10u} areas {1 4 16}}}

test options-bash-quoted {a list in double quotes, or braces in single quotes, is one value} -body {
    list [mirlaw::options [bash_words {-currents "1n 10n" -areas '{1 4 16}'}] $list_options] \
        [mirlaw::options [bash_words {-currents {1n} -areas '1 4'}] $list_options]
} -result {{kit {} currents {1n 10n} areas {1 4 16}} {kit {} currents 1n areas {1 4}}}

test options-bare-list {a list typed without quotes or braces is refused at its second word} -body {
    list [catch {mirlaw::options [bash_words {-currents 1n 10n -areas 1}] $list_options} message] $message
} -result {1 {unknown option 10n (a list of values goes in quotes or braces); known: -kit -currents -areas}}

test options-open-brace {a brace that no word closes is refused} -body {
    list [catch {mirlaw::options [bash_words "-currents \{1n 10n -areas 1"] $list_options} message] $message
} -result [list 1 "the value of -currents opens a brace that no word closes: \{1n 10n -areas 1"]

test options-no-value {an option without a value is refused} -body {
    list [catch {mirlaw::options {-kit sky130A -areas} $list_options} message] $message
} -result {1 {option -areas has no value}}

test readme-command {the README's characterize command reads in bash as the default run} -body {
    set handle [open [file join $::root README.md]]
    set line [lsearch -inline [split [read $handle] \n] "    bin/mirlaw characterize *"]
    close $handle
    set run [mirlaw::characterize_run {*}[lrange [bash_words [string trim $line]] 2 end]]
    list [dict get $run kit_name] [dict get $run name] [lmap current [dict get $run currents] {format %g $current}] [dict get $run areas]
} -result {sky130A pfet_g5v0d10v5 {1e-09 1e-08 1e-07 1e-06 1e-05} {1 4 16}}

test recorded-quoted {a recorded command quotes its lists and any odd path for bash} -body {
    set run [mirlaw::characterize_run -kit sky130A -dev res_xhigh_po -out "build/it's here.tcl"]
    set command [dict get $run command]
    list $command [lrange [bash_words $command] 6 end]
} -result {{bin/mirlaw characterize -kit sky130A -dev res_xhigh_po -currents '100n 1u' -areas '1 4 16' -samples 200 -seed 1 -out 'build/it'\''s here.tcl'} {-currents {100n 1u} -areas {1 4 16} -samples 200 -seed 1 -out {build/it's here.tcl}}}

# Every committed table's header, pasted into bash, must give back the run
# that wrote the table, and must be the line that characterize writes today.
test recorded-tables {each committed table records a command that bash reads back as its own run} -body {
    set wrong {}
    foreach path [lsort [glob [file join $::root tables * *.tcl]]] {
        set handle [open $path]
        set header [gets $handle]
        close $handle
        set table [mirlaw::read_table $path]
        if {![regexp {^# Generated by mirlaw characterize: (bin/mirlaw characterize .*)$} $header -> command]} {
            lappend wrong [file tail $path]
            continue
        }
        set run [mirlaw::characterize_run {*}[lrange [bash_words $command] 2 end]]
        set areas [lmap unit [dict get $table units] {dict get $unit area}]
        set currents [lmap current [dict keys [dict get $table currents]] {format %g $current}]
        if {[dict get $run command] ne $command
                || [dict get $run kit_name] ne [dict get $table kit]
                || [dict get $run name] ne [dict get $table device]
                || [dict get $run samples] != [dict get $table samples]
                || [dict get $run seed] != [dict get $table seed]
                || [lmap current [dict get $run currents] {format %g $current}] ne $currents
                || [dict get $run areas] ne $areas} {
            lappend wrong [file tail $path]
        }
    }
    set wrong
} -result {}

# The self-test is stubbed to fail and the deck runner to record a call, so
# the order of the two shows without a simulation.
test selftest-before-decks {a failing self-test stops characterize before any deck} -setup {
    rename mirlaw::selftest saved_selftest
    rename mirlaw::run_ngspice saved_run_ngspice
    set ::decks 0
    proc mirlaw::selftest {args} {error "planted"}
    proc mirlaw::run_ngspice {args} {incr ::decks; error "a deck ran"}
} -body {
    set out [file join $fixtures order.tcl]
    list [catch {mirlaw::characterize -kit sky130A -dev pfet_g5v0d10v5 -samples 2 -out $out} message] \
        $message $::decks [file exists $out]
} -cleanup {
    rename mirlaw::selftest {}
    rename mirlaw::run_ngspice {}
    rename saved_selftest mirlaw::selftest
    rename saved_run_ngspice mirlaw::run_ngspice
} -result {1 {the fit failed its self-test, nothing was run: planted} 0 0}

test selftest-then-decks {with a good self-test the decks run} -setup {
    rename mirlaw::run_ngspice saved_run_ngspice
    set ::decks 0
    proc mirlaw::run_ngspice {args} {incr ::decks; error "a deck ran"}
} -body {
    list [catch {mirlaw::characterize -kit sky130A -dev pfet_g5v0d10v5 -samples 2 -out [file join $fixtures order.tcl]} message] \
        $message $::decks
} -cleanup {
    rename mirlaw::run_ngspice {}
    rename saved_run_ngspice mirlaw::run_ngspice
} -result {1 {a deck ran} 1}

# DECKS

set sky130 [mirlaw::kit sky130A]
set ihp [mirlaw::kit ihp-sg13g2]

test deck-bipolar-separate {a bipolar unit of area 4 is four separate devices, no m or Nx} -body {
    set device [mirlaw::device $sky130 pnp_05v5]
    set text [mirlaw::pair_netlist $sky130 $device [mirlaw::unit_pairs $sky130 $device {1 4}]]
    set lines [split $text \n]
    list [llength [lsearch -all -regexp $lines {^Xa2_\d }]] [llength [lsearch -all -regexp $lines {(?i)\s(m|nx)=}]]
} -result {4 0}

test deck-mos-scaling {a MOS unit keeps W/L: area 16 of a 5/5 unit is 20/20} -body {
    set device [mirlaw::device $sky130 pfet_g5v0d10v5]
    lmap unit [mirlaw::unit_pairs $sky130 $device {1 16}] {list [dict get $unit width] [dict get $unit length] [dict get $unit wl]}
} -result {{5.0000 5.0000 25.0000} {20.0000 20.0000 400.0000}}

test deck-lmax {an area whose length passes the model limit of 20.2 um is refused} -body {
    set device [mirlaw::device $sky130 pfet_g5v0d10v5]
    list [catch {mirlaw::unit_pairs $sky130 $device {1 16.4}} message] $message
} -result {1 {area 16.4 needs L = 20.25 um, over the model limit of 20.2 um}}

test deck-ihp-units {IHP lengths carry the u suffix} -body {
    set device [mirlaw::device $ihp sg13_hv_pmos]
    regexp {w=5.0000u l=5.0000u} [mirlaw::pair_netlist $ihp $device [mirlaw::unit_pairs $ihp $device {1 4}]]
} -result 1

test parse-missing-sample {a sample that printed nothing at one current leaves that point short} -body {
    set units {{wl 25} {wl 100}}
    set lines {
        {mirlaw sample} {mirlaw point 1e-9 0.1 1.0 0.2 2.0} {mirlaw point 1e-6 0.1 1.0 0.2 2.0}
        {mirlaw sample} {mirlaw point 1e-9 0.3 1.5 0.1 1.0}
        {mirlaw sample} {mirlaw point 1e-9 0.2 1.2 0.4 $&didi2} {mirlaw point 1e-6 0.1 1.0 0.2 2.0}
    }
    set data [mirlaw::parse_samples $lines {1e-9 1e-6} $units 3]
    list [llength [dict get $data 1e-9 25 didi]] [llength [dict get $data 1e-9 100 didi]] \
        [llength [dict get $data 1e-6 25 didi]]
} -result {3 2 2}

test parse-samples-short {output with fewer samples than asked fails} -body {
    catch {mirlaw::parse_samples {{mirlaw sample}} {1e-9} {{wl 25}} 2}
} -result 1

test table-garbled {a garbled coefficient table fails to read} -body {
    set path [file join $fixtures garbled.tcl]
    set handle [open $path w]
    puts $handle "# garbled\nkit sky130A currents \{"
    close $handle
    list [catch {mirlaw::read_table $path} message] [string match "*garbled*" $message] \
        [catch {mirlaw::read_table [file join $fixtures none.tcl]}]
} -result {1 1 1}

# SHORT-RUN COMPARISON

proc short_table {samples sigmas} {
    set points {}
    foreach area {25 100} sigma $sigmas {
        lappend points [dict create area $area didi_sigma $sigma dv_sigma $sigma]
    }
    dict create samples $samples currents [dict create 1e-06 [dict create points $points]]
}

test compare-limits {a ratio just inside the interval passes, just outside fails, high and low} -body {
    set committed [short_table 200 {1.0 1.0}]
    set bounds [mirlaw::compare_tables $committed [short_table 20 {1.0 1.0}]]
    set low [dict get $bounds low]
    set high [dict get $bounds high]
    list [dict get [mirlaw::compare_tables $committed [short_table 20 [list [expr {$low * 1.001}] [expr {$high * 0.999}]]]] pass] \
        [dict get [mirlaw::compare_tables $committed [short_table 20 [list [expr {$low * 0.999}] 1.0]]] pass] \
        [dict get [mirlaw::compare_tables $committed [short_table 20 [list 1.0 [expr {$high * 1.001}]]]] pass] \
        [dict get [mirlaw::compare_tables $committed [short_table 20 [list [expr {$high * 1.001}] 1.0]]] pass]
} -result {1 0 0 0}

test compare-interval {the 99 % interval of a 20-sample sigma is about 0.60 to 1.43} -body {
    lmap bound [mirlaw::sigma_interval 20 0.99] {format %.2f $bound}
} -result {0.60 1.43}

test compare-missing-area {a short run with an area the table lacks fails} -body {
    set short [short_table 20 {1.0 1.0}]
    dict set short currents 1e-06 points [list [dict create area 50 didi_sigma 1.0 dv_sigma 1.0]]
    catch {mirlaw::compare_tables [short_table 200 {1.0 1.0}] $short}
} -result 1

test chi-square-table {the chi-square quantiles agree with printed table values within 1 %} -body {
    list [near [mirlaw::chi_square_quantile 0.005 19] 6.844 0.01] [near [mirlaw::chi_square_quantile 0.995 19] 38.582 0.01] \
        [near [mirlaw::chi_square_quantile 0.005 100] 67.328 0.01] [near [mirlaw::chi_square_quantile 0.995 100] 140.169 0.01]
} -result {1 1 1 1}

# COMMITTED TABLES AGAINST THE MODEL CARDS
# The kit's own coefficients are read from its model files, so nothing here
# is retyped from them.

proc model_value {file pattern} {
    global env
    set handle [open [file join $env(PDK_ROOT) sky130A libs.tech combined continuous $file]]
    set text [read $handle]
    close $handle
    if {![regexp $pattern $text -> value]} {
        error "$pattern not found in $file"
    }
    return $value
}

# The device cards read copies of the committed tables (tests/fixtures/tables),
# which a user's own characterize run does not overwrite.
proc table_entry {kit device current} {
    set table [mirlaw::read_table [file join $::root tests fixtures tables $kit $device.tcl]]
    dict get $table currents $current
}

# Per device sigma(VT) = 12 mV um / sqrt(WL), so a pair gives sqrt(2) times
# that in dV, and gm/ID times that in dI/I.
test card-pfet {pfet_g5v0d10v5 at 1 uA: A(dV) and A(dI/I) against gm/ID x sigma(VT) of the card} -body {
    set vt [expr {1000 * [model_value models_global.spice {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = ([0-9.e+-]+)}]}]
    set entry [table_entry sky130A pfet_g5v0d10v5 1e-06]
    set pair_dv [expr {sqrt(2) * $vt}]
    set pair_didi [expr {[dict get $entry gm_id] * $pair_dv / 10.0}]
    list $vt [near [dict get $entry dv A] $pair_dv 0.12] [near [dict get $entry didi A] $pair_didi 0.12]
} -result {12.0 1 1}

# Per device sigma(IS) = 0.13 x sw_mm_..._is of the card, and the emitter is
# 3.4 x 3.4 um.
test card-pnp {pnp_05v5 at 1 uA: A(dI/I) against the card's IS mismatch} -body {
    set factor [model_value models_bjt.spice {mm_is = \{([0-9.]+)\*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is}]
    set is [model_value models_global.spice {sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = ([0-9.e+-]+)}]
    set pair [expr {sqrt(2) * 100 * $factor * $is * 3.4}]
    set entry [table_entry sky130A pnp_05v5 1e-06]
    list [format %.3f $pair] [near [dict get $entry didi A] $pair 0.12]
} -result {1.039 1}

test card-bipolar-area {bipolar units of 1, 4 and 16 devices follow the law of area} -body {
    list [mirlaw::follows_area_law [dict get [table_entry sky130A pnp_05v5 1e-06] didi]] \
        [mirlaw::follows_area_law [dict get [table_entry ihp-sg13g2 npn13G2 8e-09] didi]]
} -result {1 1}

test card-npn-few-na {npn13G2 is characterised at 8 nA per device} -body {
    dict exists [mirlaw::read_table [file join $::root tests fixtures tables ihp-sg13g2 npn13G2.tcl]] currents 8e-09
} -result 1
