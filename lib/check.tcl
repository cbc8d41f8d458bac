# CHECK

proc mirlaw::check {args} {
    variable root
    set options [options $args [defaults check]]
    set kit [kit [dict get $options kit]]
    set kit_name [dict get $kit name]
    if {![dict exists $kit block signoff_config]} {
        error "kit $kit_name has no sign-off configuration yet"
    }
    foreach key {mc seed} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            error "-$key must be a whole number, got '[dict get $options $key]'"
        }
    }
    set proofs [dict get $options proofs]
    foreach proof $proofs {
        if {$proof ni {sigma_vref sensitivities zero_tc_ratio}} {
            error "-proofs: no proof $proof; known: sigma_vref, sensitivities, zero_tc_ratio"
        }
    }
    set pending [dict get $options pending]
    if {$pending ne "" && ![file exists $pending]} {
        error "-pending: $pending not found"
    }
    set design [read_design [file join $root designs $kit_name.tcl]]
    set folder [file join $root build check $kit_name]

    # Samples, from a sign-off run or from signoff sim. Everything that the
    # simulations need is checked first, and a new run works in a folder of
    # its own, which replaces the earlier results only once its simulations
    # have passed.
    set from [dict get $options from]
    if {$from eq ""} {
        set corners [check_corners $kit [dict get $options corners]]
        if {"sigma_vref" in $proofs && [dict get $options mc] < 3} {
            error "-mc must be at least 3 samples, the fewest that give a sigma and its interval, got [dict get $options mc]"
        }
        check_built $kit
        set fresh $folder.new
        file delete -force $fresh
        run_signoff_sim $kit [list dc tc line loop psrr noise --corner [join $corners ,] --samples 0] \
            [file join $fresh corners]
        run_signoff_sim $kit [list dc --corner tt --samples [dict get $options mc] --seed [dict get $options seed]] \
            [file join $fresh mc]
        file delete -force $folder
        file rename $fresh $folder
        set from [file join $folder mc]
        set run [read_run $from 0]
    } else {
        set run [read_run $from 1]
    }
    puts "mirlaw check: $kit_name, samples from $from"

    # Proofs
    set parts [dict create]
    file delete -force [file join $folder proof]
    if {"sigma_vref" in $proofs} {
        dict set parts sigma_vref [sigma_proof [dict get $design predicted] [dict get $run samples] [dict get $design vref]]
    }
    if {"sensitivities" in $proofs} {
        dict set parts sensitivities [sensitivity_proof $kit $design [file join $folder proof]]
    }
    if {"zero_tc_ratio" in $proofs} {
        dict set parts zero_tc_ratio [ratio_proof $kit $design [file join $folder proof]]
    }
    return [check_verdict $kit_name $parts $pending]
}

# The built files that the kit's sign-off configuration reads: its
# schematic and bench decks under build/, and the layouts of its cells
proc mirlaw::check_built {kit} {
    variable root
    set config [file join $root [dict get $kit block signoff_config]]
    set text [read_file $config]
    set missing {}
    foreach {- path} [regexp -all -inline {"(build/[^"{}]+)"} $text] {
        if {![file exists [file join $root $path]]} {
            lappend missing $path
        }
    }
    if {[llength $missing] > 0} {
        error "run make all first: [join $missing {, }] [expr {[llength $missing] == 1 ? "is" : "are"}] not built"
    }
}

# The lock's corners whose process is in the list; a process that no
# corner of the lock has is refused
proc mirlaw::check_corners {kit processes} {
    set known [lsort -unique [lmap corner [kit_corners $kit] {dict get $corner process}]]
    foreach process $processes {
        if {$process ni $known} {
            error "-corners: no corner of the lock has the process $process; known: [join $known {, }]"
        }
    }
    set names {}
    foreach corner [kit_corners $kit] {
        if {[dict get $corner process] in $processes} {
            lappend names [dict get $corner name]
        }
    }
    if {[llength $names] == 0} {
        error "no corner of the lock has a process in '$processes'"
    }
    return $names
}

# Monte Carlo runs on the dc bench at tt only, so the corners and the
# samples are two runs of signoff sim.
proc mirlaw::run_signoff_sim {kit arguments folder} {
    variable root
    if {[auto_execok signoff] eq ""} {
        error "signoff is not installed"
    }
    set config [dict get $kit block signoff_config]
    set command [list signoff sim $config {*}$arguments --schematic --out $folder]
    puts "mirlaw check: [join $command]"
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command >@ stdout 2>@ stderr} message]
    cd $here
    if {$status} {
        error "signoff sim failed: $message"
    }
}

# RUN FOLDER
# A sign-off run leaves report.json, spec/values.csv and one folder per
# dc sample at tt. The samples' VREF is read from their logs, because the
# values file holds only the statistic.

proc mirlaw::read_run {folder report} {
    if {![file isdirectory $folder]} {
        error "run folder $folder not found"
    }
    if {$report} {
        set path [file join $folder report.json]
        if {![file exists $path]} {
            error "$path not found"
        }
        set text [read_file $path]
        if {![regexp {"verdict"\s*:\s*"(\w+)"} $text -> verdict]} {
            error "$path has no verdict"
        }
        if {$verdict ni {PASS OPEN}} {
            error "the sign-off run in $folder ended $verdict"
        }
        if {![regexp {"spec"\s*:\s*\{} $text]} {
            error "$path has no spec check"
        }
    }
    set count [spread_samples [file join $folder spec values.csv]]
    set logs [lsort -dictionary [glob -nocomplain -directory [file join $folder spec dc] tt_sample_*]]
    if {[llength $logs] != $count} {
        error "$folder holds [llength $logs] dc samples at tt, its values file names $count"
    }
    set samples {}
    foreach run $logs {
        set path [file join $run run.log]
        if {![file exists $path]} {
            error "$path not found"
        }
        set values [regexp -all -inline -line {^vref = (\S+)$} [read_file $path]]
        if {[llength $values] != 2 || ![is_number [lindex $values 1]]} {
            error "$path holds no single vref"
        }
        lappend samples [lindex $values 1]
    }
    return [dict create samples $samples]
}

# The sample count of the vref_spread rows in a values file
proc mirlaw::spread_samples {path} {
    if {![file exists $path]} {
        error "$path not found"
    }
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set count ""
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path: unreadable line '$line'"
        }
        if {[lindex $fields 0] eq "vref_spread"} {
            if {![regexp {of (\d+) samples} [lindex $fields 1] -> count] || ![is_number [lindex $fields 2]]} {
                error "$path: unreadable line '$line'"
            }
        }
    }
    if {$count eq ""} {
        error "$path has no vref_spread samples"
    }
    return $count
}

# The fields of one CSV line, where a field in double quotes may hold commas
# and doubled quotes. An unclosed quote gives no fields.
proc mirlaw::csv_fields {line} {
    set fields {}
    while {1} {
        if {[string index $line 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator line]} {
                return {}
            }
            lappend fields [string map {{""} {"}} $field]
        } else {
            regexp {^([^,]*)(,?)(.*)$} $line -> field separator line
            lappend fields $field
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

proc mirlaw::read_design {path} {
    if {![file exists $path]} {
        error "design record $path not found, run mirlaw size first"
    }
    set body [regsub -all -line {^#.*$} [read_file $path] ""]
    if {[catch {dict size $body}]} {
        error "design record $path is garbled"
    }
    foreach key {vref predicted sensitivities load_sensitivities hand mirror resistors units load} {
        if {![dict exists $body $key]} {
            error "design record $path has no $key"
        }
    }
    return $body
}

# SIGMA
# The Monte Carlo sigma in % of the design VREF, its 95 % interval from the
# chi-square distribution with n - 1 degrees of freedom, and the ratio of
# the prediction to it, which must lie within 30 %.

proc mirlaw::sigma_proof {predicted samples vref} {
    set count [llength $samples]
    if {$count < 3} {
        error "$count samples cannot give a sigma"
    }
    set sigma [expr {100.0 * [sigma $samples] / $vref}]
    set freedom [expr {$count - 1}]
    set low [expr {$sigma * sqrt($freedom / [chi_square_quantile 0.975 $freedom])}]
    set high [expr {$sigma * sqrt($freedom / [chi_square_quantile 0.025 $freedom])}]
    set ratio [expr {$predicted / $sigma}]
    set pass [within_ratio $predicted $sigma 0.30]
    puts [format "  sigma(VREF): predicted %.3f %%, Monte Carlo %.3f %% of %d samples (95 %% interval %.3f to %.3f %%), ratio %.3f" \
        $predicted $sigma $count $low $high $ratio]
    return [dict create pass $pass figure [format "predicted %.3f %% against %.3f %% (ratio %.3f)" $predicted $sigma $ratio] \
        sigma $sigma low $low high $high]
}

# True where a lies within the fraction of b, either side
proc mirlaw::within_ratio {a b fraction} {
    if {![is_number $a] || ![is_number $b] || $b == 0} {
        error "cannot compare '$a' with '$b'"
    }
    expr {abs($a / $b - 1.0) <= $fraction}
}

# VERDICT
# Each failed part names its pending key. With a pending file, failed parts
# that it lists are open and the rest fail.

proc mirlaw::check_verdict {kit_name parts pending} {
    set listed {}
    if {$pending ne ""} {
        foreach line [split [read_file $pending] \n] {
            lappend listed [lindex [split [string trim $line]] 0]
        }
    }
    set failed {}
    set open {}
    dict for {part result} $parts {
        set key mirlaw:proof:$kit_name/$part
        if {[dict get $result pass] && $key in $listed} {
            # A part that passes must leave the pending file
            puts "STALE $key: passes, but the pending file still lists it"
            lappend failed $key
        } elseif {[dict get $result pass]} {
            puts "PASS  $key"
        } elseif {$key in $listed} {
            puts "OPEN  $key: [dict get $result figure]"
            lappend open $key
        } else {
            puts "FAIL  $key: [dict get $result figure]"
            lappend failed $key
        }
    }
    if {[llength $failed] > 0} {
        error "the proof fails: [join $failed {, }]"
    }
    puts [expr {[llength $open] > 0 ? "mirlaw check: OPEN" : "mirlaw check: PASS"}]
    return $parts
}

# BLOCK UNDER PERTURBATION
# The real block netlist with a parameter for every physical source of a
# term: 1 mV in series with the gate of each MOS group and of each segment
# of a stack (a fall of |VT|), a relative step of each resistor's length,
# and Q1's emitter moved by the tool's IS step. RA and RB also scale
# together by fra for the ratio sweep.

proc mirlaw::block_files {kit} {
    variable root
    set kit_name [dict get $kit name]
    set files [list [file join $root [dict get $kit block block_netlist]]]
    foreach cell {mirror bjt_array} {
        lappend files [file join $root netlist $kit_name $cell.spice]
    }
    foreach path $files {
        if {![file exists $path]} {
            error "$path not found, run make first"
        }
    }
    return $files
}

# Replaces the one line of an instance, or fails
proc mirlaw::edit_instance {text name script} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines "^$name\\s"]
    if {[llength $found] != 1} {
        error "the block netlist holds [llength $found] lines of $name"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    set new [apply [list line $script] $line]
    return [join [lreplace $lines $index $index {*}[split $new \n]] \n]
}

# A subcircuit's text, from .subckt to .ends
proc mirlaw::subckt_text {text name} {
    if {![regexp -line -indices "^\\.subckt $name\\s.*$" $text start]} {
        error "the block netlist has no subcircuit $name"
    }
    set rest [string range $text [lindex $start 0] end]
    if {![regexp -indices -line {^\.ends.*$} $rest end]} {
        error "subcircuit $name has no end"
    }
    return [string range $rest 0 [lindex $end 1]]
}

# A stack's copy whose segment j has its gate moved up by sign times
# p_NAME_j mV
proc mirlaw::stack_copy {text stack name sign} {
    set body [subckt_text $text $stack]
    set result {}
    set count 0
    foreach line [split $body \n] {
        if {[string match .subckt* $line]} {
            lappend result [regsub "^\\.subckt $stack" $line ".subckt ${stack}_$name"]
        } elseif {[regexp {^X(\d+) (\S+) (\S+) (.*)$} $line -> index drain gate rest]} {
            lappend result "X$index $drain g$index $rest" "vg$index $gate g$index \{[expr {-$sign}]*p_${name}_$index*1e-3\}"
            incr count
        } else {
            lappend result $line
        }
    }
    if {$count == 0} {
        error "subcircuit $stack has no segments"
    }
    return [list [join $result \n] $count]
}

proc mirlaw::perturbed_block {kit} {
    lassign [block_files $kit] block_path mirror_path array_path
    set block [read_file $block_path]
    set parameters {fra 1}
    set sources {}

    # Pair: a PMOS gate 1 mV lower is a fall of its |VT|
    foreach {name gate} {XM1 AT XM2 BT} {
        set key [string tolower [string range $name 1 end]]
        set block [edit_instance $block $name [format {
            if {[llength $line] < 6 || [lindex $line 2] ne "%s"} {
                error "unexpected line '$line'"
            }
            return "[lreplace $line 2 2 g_%s]\nvp_%s %s g_%s {p_%s*1e-3}"
        } $gate $key $key $gate $key $key]]
        lappend sources [list $key p_$key 1 voff [expr {$name eq "XM1" ? 1 : -1}]]
    }

    # Load: an NMOS gate 1 mV higher is a fall of its VT
    set stacks {}
    foreach {name key} {XMN3 mn3 XMN4 mn4} {
        set block [edit_instance $block $name [format {
            if {[lindex $line 5] ne "nstack"} {
                error "unexpected line '$line'"
            }
            return [lreplace $line 5 5 nstack_%s]
        } $key]]
        lassign [stack_copy $block nstack $key 1] copy count
        append stacks "$copy\n"
        for {set index 1} {$index <= $count} {incr index} {
            lappend sources [list ${key}_$index p_${key}_$index 1 dvt_${key}_$index 1]
        }
    }

    # Mirror: each segment position of MP1, MP2 and MP3 on its own gate
    set mirror [subckt_text [read_file $mirror_path] mirror]
    set lines {}
    set gates [dict create]
    foreach line [split $mirror \n] {
        if {[string match .subckt* $line]} {
            lappend lines [string map {".subckt mirror " ".subckt mirror_check "} $line]
        } elseif {[regexp {^X(MP[123])_(\d+)_(\d+) (\S+) G (.*)$} $line -> device finger segment drain rest]} {
            set key [string tolower $device]_$segment
            lappend lines "X${device}_${finger}_$segment $drain g_$key $rest"
            dict set gates $key 1
        } else {
            lappend lines $line
        }
    }
    if {[dict size $gates] == 0} {
        error "the mirror netlist has no MP1, MP2 or MP3 segments"
    }
    set mirror [join $lines \n]
    foreach key [lsort [dict keys $gates]] {
        set mirror [string map [list "\n.ends" "\nv$key G g_$key {p_$key*1e-3}\n.ends"] $mirror]
        lappend sources [list $key p_$key 1 dvt_$key 1]
    }
    set block [edit_instance $block XMIR {
        if {[lindex $line end] ne "mirror"} {
            error "unexpected line '$line'"
        }
        return [lreplace $line end end mirror_check]
    }]

    # Q1 through the tool's IS step
    set step [lindex [lsearch -inline -index 0 [core_perturbations {mirror {segments 1}}] dq1] 1]
    set block [edit_instance $block XQ {
        if {[lindex $line 1] ne "A" || [lindex $line end] ne "bjt_array"} {
            error "unexpected line '$line'"
        }
        return "[lreplace $line 1 1 q1e]\nvp_q1 A q1e {p_q1}"
    }]
    lappend sources [list q1 p_q1 $step dq1 1]

    # Resistors by length, RA and RB also by fra
    foreach name {r0 rat rab rbt rbb r3} {
        set scale [expr {$name in {rat rab rbt rbb} ? "*fra" : ""}]
        set block [edit_instance $block X[string toupper $name] [format {
            if {![regexp {^(.* l=)(\S+)$} $line -> head length]} {
                error "unexpected line '$line'"
            }
            return "$head{$length*(1+p_%s)%s}"
        } $name $scale]]
        lappend sources [list $name p_$name 0.01 d$name 1]
    }

    foreach source $sources {
        lappend parameters [lindex $source 1] 0
    }
    set text "$block\n$stacks$mirror\n[subckt_text [read_file $array_path] bjt_array]\n"
    return [dict create text $text parameters $parameters sources $sources]
}

# The deck's head: models at tt, parameters, the block and its guesses
proc mirlaw::check_deck_head {kit block title} {
    set corner [dict get $kit block corners tt]
    set text "* mirlaw check [dict get $kit name], $title\n"
    append text [library_lines $kit [dict get $corner models]]
    append text ".temp 27\n.param tguess=27 vdd=[dict get $kit supply]\n"
    dict for {name value} [dict get $block parameters] {
        append text ".param $name=$value\n"
    }
    append text "[dict get $block text]\nvdd vdd 0 {vdd}\nxdut vdd 0 vref banba\n"
    append text "[nodeset_line xdut [dict get $kit block nodeset] [dict get $kit block nodeset_slopes]]\n"
    append text ".option reltol=1e-7\n"
    return $text
}

# SENSITIVITIES
# The tool's sensitivities from its own core deck and load deck on the
# recorded design, beside the block's response to each source at tt. Each
# must lie within 5 % of the block's.

proc mirlaw::sensitivity_proof {kit design folder} {
    set core [sensitivities $kit [core_header $kit] [core_subckt $kit $design] [core_perturbations $design] \
        [file join $folder core] core]
    set tool [dict get $core sensitivity]
    set tool [dict merge $tool [load_sensitivities $kit $design [dict get $tool voff] [file join $folder core]]]
    set measured [block_sensitivities $kit [file join $folder block]]

    puts "  sensitivities at tt (% per %, gate steps % per mV), tool against the block:"
    set misses {}
    foreach source [dict get $measured sources] {
        lassign $source key parameter step term sign
        if {![dict exists $tool $term]} {
            puts [format "    %-10s %8s %9.4f  no term in the tool" $key - [dict get $measured values $key]]
            lappend misses "$key (no term)"
            continue
        }
        set predicted [expr {$sign * [dict get $tool $term]}]
        set value [dict get $measured values $key]
        set pass [within_ratio $predicted $value 0.05]
        puts [format "    %-10s %9.4f %9.4f  %+6.1f %%  %s" $key $predicted $value \
            [expr {100.0 * ($predicted / $value - 1.0)}] [expr {$pass ? "ok" : "off"}]]
        if {!$pass} {
            lappend misses [format "%s %.1f %%" $key [expr {100.0 * ($predicted / $value - 1.0)}]]
        }
    }
    set figure [expr {[llength $misses] == 0 ? "every term within 5 %" : "outside 5 %: [join $misses {, }]"}]
    return [dict create pass [expr {[llength $misses] == 0}] figure $figure]
}

# The block's response, one operating point per source. The sources are
# spread over four decks that run side by side.
proc mirlaw::block_sensitivities {kit folder} {
    set block [perturbed_block $kit]
    set sources [dict get $block sources]
    set head [check_deck_head $kit $block "sensitivities of the block at tt"]
    set voltages [bench_voltages xdut $mirlaw::block_nets vref]
    set core [core_state xdut \$temp]
    set chunks 4
    set decks [dict create]
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        set deck "$head.control\n[rails_setup][required_op $voltages v(vdd) 0 $core]echo mirlaw base \$&v(vref)\n"
        foreach source [lrange $sources 0 end] {
            if {[lsearch -exact $sources $source] % $chunks != $chunk} {
                continue
            }
            lassign $source key parameter step
            append deck "alterparam $parameter = $step\nreset\n[rails_setup][guarded_op $voltages v(vdd) 0 $core]"
            append deck "if out > 0\necho mirlaw outside $key\nelse\necho mirlaw step $key \$&v(vref)\nend\n"
            append deck "alterparam $parameter = 0\n"
        }
        append deck "quit\n.endc\n.end\n"
        dict set decks sensitivities_$chunk $deck
    }
    set outputs [run_decks $kit $folder $decks]
    set values [dict create]
    dict for {name lines} $outputs {
        set base ""
        foreach line $lines {
            if {[regexp {^mirlaw base (\S+)$} $line -> value]} {
                set base $value
            } elseif {[regexp {^mirlaw outside (\S+)$} $line -> key]} {
                error "the block left the rails or the real state of the core under $key"
            } elseif {[regexp {^mirlaw step (\S+) (\S+)$} $line -> key value]} {
                if {$base eq "" || ![is_number $value]} {
                    error "deck $name gave no reference voltage for $key"
                }
                dict set values $key [expr {100.0 * ($value / $base - 1.0)}]
            }
        }
    }
    foreach source $sources {
        if {![dict exists $values [lindex $source 0]]} {
            error "the block deck gave no result for [lindex $source 0]"
        }
    }
    return [dict create sources $sources values $values]
}

# ZERO-TC RATIO
# RA and RB scale together in 0.5 % steps over +-5 % in one ngspice
# process, with the box TC over -40 to 125 C in 15 C steps at each step.
# A parabola through the least TC and its neighbours gives the ratio
# RA/R0 of the least TC, which must lie within 5 % of the hand design's.

proc mirlaw::ratio_proof {kit design folder} {
    set resistors [dict get $design resistors]
    set nominal [expr {([dict get $resistors rat resistance] + [dict get $resistors rab resistance]) \
        / [dict get $resistors r0 resistance]}]
    set sweep [ratio_sweep $kit [file join $folder ratio]]
    lassign [sweep_minimum $sweep] factor least
    set ratio [expr {$factor * $nominal}]
    set predicted [dict get $design hand zero_tc]
    set pass [within_ratio $predicted $ratio 0.05]
    puts [format "  zero-TC ratio RA/R0: predicted %.3f, least box TC %.2f ppm/C at %.3f (%.3f of the block's %.3f)" \
        $predicted $least $ratio $factor $nominal]
    return [dict create pass $pass figure [format "predicted %.3f against %.3f" $predicted $ratio]]
}

proc mirlaw::ratio_sweep {kit folder} {
    set block [perturbed_block $kit]
    set deck [check_deck_head $kit $block "ratio sweep of the block at tt"]
    set voltages [bench_voltages xdut $mirlaw::block_nets vref]
    set factors {}
    for {set step -10} {$step <= 10} {incr step} {
        lappend factors [format %.3f [expr {1.0 + 0.005 * $step}]]
    }
    set temperatures {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 15} {
        lappend temperatures $temperature
    }
    append deck ".control\nset num_threads=1\nforeach factor $factors\n"
    append deck [temperature_sweep xdut $voltages v(vdd) $temperatures "alterparam fra = \$factor\n"]
    append deck "if bad > 0\necho mirlaw outside \$factor\nelse\n"
    append deck "let tc = (maximum(vrefs) - minimum(vrefs)) / mean(vrefs) / 165 * 1e6\necho mirlaw ratio \$factor \$&tc\nend\nend\n"
    append deck "quit\n.endc\n.end\n"
    set lines [dict get [run_decks $kit $folder [dict create ratio $deck]] ratio]
    set sweep {}
    foreach line $lines {
        if {[regexp {^mirlaw outside (\S+)$} $line -> factor]} {
            error "the block left the rails or the real state of the core in the ratio sweep at $factor"
        } elseif {[regexp {^mirlaw ratio (\S+) (\S+)$} $line -> factor tc]} {
            if {![is_number $tc]} {
                error "the ratio sweep gave '$tc' at $factor"
            }
            lappend sweep [list $factor $tc]
        }
    }
    if {[llength $sweep] != [llength $factors]} {
        error "the ratio sweep gave [llength $sweep] of [llength $factors] steps"
    }
    return $sweep
}

# The factor and value of the least point of a sweep of {factor value}
# pairs, refined by a parabola through it and its neighbours. A least point
# at either end leaves the minimum undecided.
proc mirlaw::sweep_minimum {sweep} {
    if {[llength $sweep] < 3} {
        error "a sweep of [llength $sweep] points has no minimum"
    }
    set sweep [lsort -real -index 0 $sweep]
    set best 0
    for {set index 1} {$index < [llength $sweep]} {incr index} {
        if {[lindex $sweep $index 1] < [lindex $sweep $best 1]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $sweep] - 1} {
        error "the least point lies at the end of the sweep ([lindex $sweep $best 0]), so the minimum is undecided"
    }
    lassign [lindex $sweep [expr {$best - 1}]] x0 y0
    lassign [lindex $sweep $best] x1 y1
    lassign [lindex $sweep [expr {$best + 1}]] x2 y2
    set curvature [expr {($y0 - 2.0 * $y1 + $y2)}]
    if {$curvature <= 0} {
        return [list $x1 $y1]
    }
    set h [expr {($x2 - $x0) / 2.0}]
    set shift [expr {$h * ($y0 - $y2) / (2.0 * $curvature)}]
    set least [expr {$y1 - ($y0 - $y2) ** 2 / (8.0 * $curvature)}]
    return [list [expr {$x1 + $shift}] $least]
}
