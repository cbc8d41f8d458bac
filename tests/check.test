# CHECK

lappend auto_path [file join $::root lib]
package require mirlaw

set fixture [file join $::root tests fixtures signoff_run_sky130]
set scratch [file join $::root build tests check]
file delete -force $scratch
file mkdir $scratch

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# A copy of the fixture run, edited by a script run in the copy
proc edited_run {name script} {
    global fixture scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy $fixture $copy
    set here [pwd]
    cd $copy
    uplevel 1 $script
    cd $here
    return $copy
}

# STATISTICS

# Table values of chi-square at 39 degrees of freedom: 23.654 and 58.120
test check-chi-square-table {chi-square at 2.5 and 97.5 % with 39 degrees of freedom against a table} -body {
    list [format %.3f [mirlaw::chi_square_quantile 0.025 39]] [format %.3f [mirlaw::chi_square_quantile 0.975 39]]
} -result {23.654 58.120}

test check-chi-square-garbled {a probability outside (0, 1) or no degrees of freedom fails} -body {
    list [outcome {mirlaw::chi_square_quantile 1.0 39}] [outcome {mirlaw::chi_square_quantile 0.5 0}]
} -result {{probability 1.0 outside (0, 1)} {chi-square with 0 degrees of freedom}}

# BOUNDS

test check-bound-sigma {30 %: just inside passes and just outside fails, above and below} -body {
    lmap pair {{1.299 1.0} {1.301 1.0} {0.701 1.0} {0.699 1.0}} {
        mirlaw::within_ratio {*}$pair 0.30
    }
} -result {1 0 1 0}

# The ratio is the first over the second, so the same two values pass in
# one order and fail in the other.
test check-bound-sigma-orders {30 %: 1.35 against 1.0 fails, 1.0 against 1.35 passes} -body {
    list [mirlaw::within_ratio 1.35 1.0 0.30] [mirlaw::within_ratio 1.0 1.35 0.30]
} -result {0 1}

test check-bound-sensitivity {5 %: just inside passes and just outside fails, above and below, and by sign} -body {
    lmap pair {{1.049 1.0} {1.051 1.0} {0.951 1.0} {0.949 1.0} {-0.52 -0.5} {-0.53 -0.5} {0.5 -0.5}} {
        mirlaw::within_ratio {*}$pair 0.05
    }
} -result {1 0 1 0 1 0 0}

test check-bound-garbled {a value that is not a number or a zero reference fails} -body {
    list [outcome {mirlaw::within_ratio 1,0 1.0 0.05}] [outcome {mirlaw::within_ratio 1.0 0 0.05}]
} -result {{cannot compare '1,0' with '1.0'} {cannot compare '1.0' with '0'}}

# SIGMA PROOF
# Samples of 0.594 and 0.606 V alternating: sigma 6.077 mV over 40
# samples, 1.013 % of 0.6 V.
proc alternating {} {
    set samples {}
    for {set index 0} {$index < 40} {incr index} {
        lappend samples [expr {$index % 2 ? 0.606 : 0.594}]
    }
    return $samples
}

test check-sigma-hand {the Monte Carlo sigma of alternating samples against a hand figure} -body {
    format %.3f [expr {100.0 * [mirlaw::sigma [alternating]] / 0.6}]
} -result 1.013

test check-sigma-proof {a prediction 29 % above the Monte Carlo passes, 31 % above fails} -body {
    list [dict get [mirlaw::sigma_proof [expr {1.013 * 1.29}] [alternating] 0.6] pass] \
        [dict get [mirlaw::sigma_proof [expr {1.013 * 1.31}] [alternating] 0.6] pass] \
        [dict get [mirlaw::sigma_proof [expr {1.013 * 0.71}] [alternating] 0.6] pass] \
        [dict get [mirlaw::sigma_proof [expr {1.013 * 0.69}] [alternating] 0.6] pass]
} -output {*} -match glob -result {1 0 1 0}

test check-sigma-few {two samples give no sigma} -body {
    outcome {mirlaw::sigma_proof 0.7 {0.6 0.61} 0.6}
} -result {2 samples cannot give a sigma}

# LEAST TC OF A SWEEP

proc parabola {centre} {
    set sweep {}
    foreach factor {0.98 0.985 0.99 0.995 1.0 1.005 1.01 1.015 1.02} {
        lappend sweep [list $factor [expr {5.0 + 1e4 * ($factor - $centre) ** 2}]]
    }
    return $sweep
}

test check-sweep-parabola {the least point of a parabola, in either order of the sweep} -body {
    lassign [mirlaw::sweep_minimum [parabola 1.0032]] up_factor up_least
    lassign [mirlaw::sweep_minimum [lreverse [parabola 1.0032]]] down_factor down_least
    list [format %.4f $up_factor] [format %.3f $up_least] [format %.4f $down_factor] [format %.3f $down_least]
} -result {1.0032 5.000 1.0032 5.000}

test check-sweep-unequal {of two unequal neighbours the lower wins, given either way round} -body {
    set sweep {{0.99 7.0} {0.995 4.0} {1.0 3.0} {1.005 3.5} {1.01 6.0}}
    list [format %.4f [lindex [mirlaw::sweep_minimum $sweep] 0]] \
        [format %.4f [lindex [mirlaw::sweep_minimum [lreverse $sweep]] 0]]
} -result {1.0008 1.0008}

test check-sweep-end {a least point at the end of the sweep is undecided} -body {
    list [outcome {mirlaw::sweep_minimum [parabola 1.03]}] [outcome {mirlaw::sweep_minimum {{1.0 2.0} {1.005 3.0}}}]
} -match glob -result {{the least point lies at the end of the sweep (1.02)*undecided} {a sweep of 2 points has no minimum}}

# RUN FOLDER

test check-run-fixture {the fixture run gives 40 samples and their sigma} -body {
    set samples [dict get [mirlaw::read_run $fixture 1] samples]
    list [llength $samples] [format %.3f [expr {100.0 * [mirlaw::sigma $samples] / 0.6}]]
} -result {40 0.617}

test check-run-missing {a missing folder fails} -body {
    outcome {mirlaw::read_run [file join $scratch no_such_run] 1}
} -match glob -result {run folder * not found}

test check-run-no-samples {a run whose dc samples were removed fails} -body {
    set copy [edited_run no_samples {file delete -force {*}[glob spec/dc/tt_sample_*]}]
    outcome {mirlaw::read_run $copy 1}
} -match glob -result {* holds 0 dc samples at tt, its values file names 40}

test check-run-one-sample-short {a run with one dc sample less than it names fails} -body {
    set copy [edited_run short {file delete -force spec/dc/tt_sample_17}]
    outcome {mirlaw::read_run $copy 1}
} -match glob -result {* holds 39 dc samples at tt, its values file names 40}

test check-run-garbled-values {a garbled values file fails} -body {
    set copy [edited_run garbled_values {
        set handle [open spec/values.csv a]
        puts $handle "vref_spread;tt;1.2"
        close $handle
    }]
    outcome {mirlaw::read_run $copy 1}
} -match glob -result {*: unreadable line 'vref_spread;tt;1.2'}

test check-run-garbled-sample {a sample log whose vref is not a number fails} -body {
    set copy [edited_run garbled_sample {
        set path spec/dc/tt_sample_3/run.log
        set text [mirlaw::read_file $path]
        mirlaw::write_file $path [regsub -line {^vref = \S+$} $text {vref = nan}]
    }]
    outcome {mirlaw::read_run $copy 1}
} -match glob -result {*tt_sample_3/run.log holds no single vref}

test check-run-no-report {a run without its report fails} -body {
    set copy [edited_run no_report {file delete report.json}]
    outcome {mirlaw::read_run $copy 1}
} -match glob -result {*report.json not found}

test check-run-failed {a run that ended FAIL is not read} -body {
    set copy [edited_run failed {
        mirlaw::write_file report.json [string map {{"verdict": "OPEN"} {"verdict": "FAIL"}} [mirlaw::read_file report.json]]
    }]
    outcome {mirlaw::read_run $copy 1}
} -match glob -result {the sign-off run in * ended FAIL}

test check-command-missing-folder {mirlaw check -from a missing folder fails at once} -body {
    set status [catch {exec tclsh [file join $::root bin mirlaw] check -from [file join $scratch nothing] 2>@1} output]
    list $status [string match "*run folder * not found*" $output]
} -result {1 1}

test check-command-bad-options {an unknown proof, a missing pending file or a bad seed fails before any run} -body {
    set results {}
    foreach arguments {{-proofs sigma} {-pending no_such_file} {-seed 1.5}} {
        set status [catch {exec tclsh [file join $::root bin mirlaw] check -kit sky130A {*}$arguments 2>@1} output]
        lappend results $status [lindex [split [string trim $output] \n] 0]
    }
    set results
} -result {1 {mirlaw check: -proofs: no proof sigma; known: sigma_vref, sensitivities, zero_tc_ratio} 1 {mirlaw check: -pending: no_such_file not found} 1 {mirlaw check: -seed must be a whole number, got '1.5'}}

# DESIGN RECORD

test check-design-committed {the committed design record reads} -body {
    dict get [mirlaw::read_design [file join $::root designs sky130A.tcl]] vref
} -result 0.6

test check-design-garbled {a missing or garbled design record fails} -body {
    set path [file join $scratch design.tcl]
    mirlaw::write_file $path "vref 0.6 predicted\n"
    list [outcome {mirlaw::read_design [file join $scratch none.tcl]}] [outcome {mirlaw::read_design $path}]
} -match glob -result {{design record * not found, run mirlaw size first} {design record * is garbled}}

# A PREDICTOR MISSING ONE TERM
# A copy of the tool with MN4's load term left out, by a patch to the copy,
# fails the perturbation check on exactly that term.
test check-missing-term {the perturbation check fails a tool without MN4's load term} -body {
    set copy [file join $scratch missing_term]
    file delete -force $copy
    file mkdir [file join $copy build sky130]
    foreach folder {bin lib kits designs netlist signoff tables} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    file copy [file join $::root build sky130 banba.spice] [file join $copy build sky130 banba.spice]
    exec patch -p1 -d $copy -i [file join $::root tests cases check_no_load_term.patch]
    set status [catch {exec tclsh [file join $copy bin mirlaw] check -kit sky130A -from $fixture \
        -proofs sensitivities 2>@1} output]
    list $status [regexp -line {^    mn4_1 .* no term in the tool$} $output] \
        [regexp -line {^    mn3_1 .* ok$} $output] \
        [regexp {FAIL  mirlaw:proof:sky130A/sensitivities: outside 5 %: mn4_1 \(no term\)} $output]
} -result {1 1 1 1}

# THE VERDICT
# A pending file of the given rows in the scratch folder
proc pending_file {name rows} {
    global scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle "$row   a reason"
    }
    close $handle
    return $path
}

set verdict_parts {sigma_vref {pass 0 figure "1.2 % against 0.8 %"} zero_tc_ratio {pass 1 figure "10.7"}}

test check-verdict-open {a failing part that the pending file lists is open, and the verdict returns} -body {
    set path [pending_file listed [list mirlaw:proof:sky130A/sigma_vref]]
    set code [catch {mirlaw::check_verdict sky130A $verdict_parts $path} result]
    list $code [dict exists $result sigma_vref]
} -output {*OPEN  mirlaw:proof:sky130A/sigma_vref*mirlaw check: OPEN*} -match glob -result {0 1}

test check-verdict-fail {a failing part that the pending file does not list fails the proof} -body {
    set path [pending_file unlisted [list mirlaw:proof:sky130A/other]]
    list [catch {mirlaw::check_verdict sky130A $verdict_parts $path} message] $message
} -output {*FAIL  mirlaw:proof:sky130A/sigma_vref*} -match glob -result {1 {the proof fails: mirlaw:proof:sky130A/sigma_vref}}

test check-verdict-stale {a passing part that the pending file still lists names the row and fails} -body {
    set path [pending_file stale [list mirlaw:proof:sky130A/sigma_vref mirlaw:proof:sky130A/zero_tc_ratio]]
    list [catch {mirlaw::check_verdict sky130A $verdict_parts $path} message] $message
} -output {*STALE mirlaw:proof:sky130A/zero_tc_ratio*} -match glob -result {1 {the proof fails: mirlaw:proof:sky130A/zero_tc_ratio}}

test check-verdict-pass {every part passing and none listed is a pass} -body {
    mirlaw::check_verdict sky130A {a {pass 1 figure x} b {pass 1 figure y}} [pending_file none {}]
    return
} -output {*PASS  mirlaw:proof:sky130A/a*PASS  mirlaw:proof:sky130A/b*mirlaw check: PASS*} -match glob

# The 95 % interval of a Monte Carlo sigma of 0.661 % over 40 samples, from
# the chi-square quantiles of 39 degrees of freedom (23.654 and 58.120):
# 0.661 sqrt(39 / 58.120) = 0.5415 % and 0.661 sqrt(39 / 23.654) = 0.8488 %.
# Swapped quantiles or a lost square root move either end by 0.1 % or more.
test check-sigma-interval {the sigma's 95 % interval against its hand value} -body {
    set step [expr {0.00661 * 0.6 * sqrt(39.0 / 40.0)}]
    set samples {}
    for {set i 0} {$i < 40} {incr i} {
        lappend samples [expr {0.6 + ($i % 2 ? $step : -$step)}]
    }
    set proof [mirlaw::sigma_proof 0.661 $samples 0.6]
    list [format %.3f [dict get $proof sigma]] [expr {abs([dict get $proof low] - 0.5415) < 0.001}] \
        [expr {abs([dict get $proof high] - 0.8488) < 0.001}]
} -output {*95 % interval 0.541 to 0.849 %*} -match glob -result {0.661 1 1}

# OPTIONS BEFORE ANY RUN
test check-corners-unknown {a process that no corner of the lock has is refused with the known ones} -body {
    list [catch {mirlaw::check -kit sky130A -corners {tt sf xx}} message] $message
} -result {1 {-corners: no corner of the lock has the process xx; known: ff, fs, sf, ss, tt}}

test check-mc-small {fewer than 3 samples are refused at once, and earlier results stay} -body {
    set folder [file join $::root build check sky130A]
    file mkdir $folder
    set marker [file join $folder earlier_result]
    close [open $marker w]
    set outcomes [lmap count {0 2} {
        list [catch {mirlaw::check -kit sky130A -mc $count} message] [string match "-mc must be at least 3 samples*got $count" $message]
    }]
    set kept [file exists $marker]
    file delete $marker
    list $outcomes $kept
} -result {{{1 1} {1 1}} 1}

test check-not-built {a missing bench deck stops check with the advice to build first} -body {
    global scratch
    set config [file join $scratch unbuilt.toml]
    set handle [open $config w]
    puts $handle "deck = \"build/sky130/benches/none_such.spice\"\nlayout = \"build/sky130/{cell}.gds\""
    close $handle
    set kit [dict create name sky130A block [dict create signoff_config $config]]
    list [catch {mirlaw::check_built $kit} message] $message
} -result {1 {run make all first: build/sky130/benches/none_such.spice is not built}}
