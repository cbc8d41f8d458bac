# INPUT CHECKS

lappend auto_path [file join $::root lib]
package require mirlaw

set inputs [file join $::root build tests inputs]
file delete -force $inputs
file mkdir $inputs

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of a committed file with each edit applied once. An edit whose text
# is not in the file is an error, so a test cannot pass on an unedited copy.
proc edited_copy {source name edits} {
    global inputs
    set text [read_text $source]
    foreach {old new} $edits {
        set at [string first $old $text]
        if {$at < 0} {
            error "'$old' is not in $source"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    write_text [file join $inputs $name] $text
}

# The outcome of a check as ok or its message, with the file's path as FILE.
proc outcome {path script} {
    if {[catch {uplevel 1 $script} message]} {
        return [string map [list $path FILE] $message]
    }
    return ok
}

proc spec_outcome {name edits} {
    set path [edited_copy [file join $::root spec banba.tcl] $name $edits]
    outcome $path {mirlaw::read_spec $path sky130A}
}

# SPEC

test spec-committed {the committed spec reads for both kits} -body {
    lmap kit {sky130A ihp-sg13g2} {
        dict get [mirlaw::read_spec [file join $::root spec banba.tcl] $kit] branch_current
    }
} -result {8e-7 1e-6}

test spec-supply-garbled {a supply with a letter in it is refused} -body {
    spec_outcome supply.tcl {{supply {2.0 3.6}} {supply {2.O 3.6}}}
} -result {spec FILE: supply of sky130A is '2.O 3.6', not two numbers in V}

test spec-supply-count {a supply of one or three values is refused} -body {
    list [spec_outcome supply_one.tcl {{supply {2.0 3.6}} {supply 2.0}}] \
        [spec_outcome supply_three.tcl {{supply {2.0 3.6}} {supply {2.0 3.0 3.6}}}]
} -result {{spec FILE: supply of sky130A is '2.0', not two numbers in V} {spec FILE: supply of sky130A is '2.0 3.0 3.6', not two numbers in V}}

test spec-supply-order {a supply range must rise: equal ends fail, 10 mV apart pass} -body {
    list [spec_outcome supply_equal.tcl {{supply {2.0 3.6}} {supply {2.0 2.0}}}] \
        [spec_outcome supply_close.tcl {{supply {2.0 3.6}} {supply {2.0 2.01}}}] \
        [spec_outcome supply_falling.tcl {{supply {2.0 3.6}} {supply {3.6 2.0}}}]
} -result {{spec FILE: supply of sky130A runs from 2.0 to 2.0 V, and the first must be the lower} ok {spec FILE: supply of sky130A runs from 3.6 to 2.0 V, and the first must be the lower}}

test spec-supply-zero {a supply from 0 V fails, from 10 mV passes} -body {
    list [spec_outcome supply_zero.tcl {{supply {2.0 3.6}} {supply {0 3.6}}}] \
        [spec_outcome supply_low.tcl {{supply {2.0 3.6}} {supply {0.01 3.6}}}]
} -result {{spec FILE: supply of sky130A starts at 0 V, not above zero} ok}

test spec-branch-current-unit {a branch current with a unit letter is refused} -body {
    spec_outcome current_unit.tcl {{branch_current 0.8u} {branch_current 1uA}}
} -result {spec FILE: branch_current of sky130A is '1uA', not a positive current (such as 0.8u)}

test spec-branch-current-zero {a branch current of 0 fails, of 1f passes} -body {
    list [spec_outcome current_zero.tcl {{branch_current 0.8u} {branch_current 0}}] \
        [spec_outcome current_small.tcl {{branch_current 0.8u} {branch_current 1f}}]
} -result {{spec FILE: branch_current of sky130A is '0', not a positive current (such as 0.8u)} ok}

test spec-vref-limit {a reference of 1 V fails, of 0.999 V passes} -body {
    list [spec_outcome vref_high.tcl {{vref 0.6} {vref 1.0}}] \
        [spec_outcome vref_below.tcl {{vref 0.6} {vref 0.999}}]
} -result {{spec FILE: vref of sky130A is 1.0 V, and the reference must stay below 1 V} ok}

test spec-vref-garbled {a reference that is not a positive number is refused} -body {
    list [spec_outcome vref_text.tcl {{vref 0.6} {vref 0.6V}}] \
        [spec_outcome vref_zero.tcl {{vref 0.6} {vref 0}}]
} -result {{spec FILE: vref of sky130A is '0.6V', not a positive number} {spec FILE: vref of sky130A is '0', not a positive number}}

test spec-ratio-limit {an emitter ratio of 1 fails, of 2 passes, and a fraction fails} -body {
    list [spec_outcome ratio_one.tcl {{ratio 8} {ratio 1}}] \
        [spec_outcome ratio_two.tcl {{ratio 8} {ratio 2}}] \
        [spec_outcome ratio_fraction.tcl {{ratio 8} {ratio 8.5}}]
} -result {{spec FILE: ratio of sky130A is '1', not a count of emitters of at least 2} ok {spec FILE: ratio of sky130A is '8.5', not a count of emitters of at least 2}}

test spec-sigma-limit {a target sigma of 0 fails, of 0.001 % passes} -body {
    list [spec_outcome sigma_zero.tcl {{sigma_pct 0.7} {sigma_pct 0}}] \
        [spec_outcome sigma_small.tcl {{sigma_pct 0.7} {sigma_pct 0.001}}]
} -result {{spec FILE: sigma_pct of sky130A is '0', not a positive number} ok}

test spec-area-limit {an area limit of 0 or with a comma fails, of 1 um2 passes} -body {
    list [spec_outcome area_zero.tcl {{area_limit 50000} {area_limit 0}}] \
        [spec_outcome area_comma.tcl {{area_limit 50000} {area_limit 50,000}}] \
        [spec_outcome area_one.tcl {{area_limit 50000} {area_limit 1}}]
} -result {{spec FILE: area_limit of sky130A is '0', not a positive number} {spec FILE: area_limit of sky130A is '50,000', not a positive number} ok}

test spec-temperatures-order {a temperature range must rise: equal ends fail, 0.1 C apart pass} -body {
    list [spec_outcome temperatures_equal.tcl {{temperatures {-40 125}} {temperatures {-40 -40}}}] \
        [spec_outcome temperatures_close.tcl {{temperatures {-40 125}} {temperatures {-40 -39.9}}}] \
        [spec_outcome temperatures_falling.tcl {{temperatures {-40 125}} {temperatures {125 -40}}}]
} -result {{spec FILE: temperatures of sky130A runs from -40 to -40 C, and the first must be the lower} ok {spec FILE: temperatures of sky130A runs from 125 to -40 C, and the first must be the lower}}

test spec-temperatures-absolute-zero {a range from -273.15 C fails, from -273.14 C passes} -body {
    list [spec_outcome temperatures_zero.tcl {{temperatures {-40 125}} {temperatures {-273.15 125}}}] \
        [spec_outcome temperatures_cold.tcl {{temperatures {-40 125}} {temperatures {-273.14 125}}}]
} -result {{spec FILE: temperatures of sky130A start at -273.15 C, below absolute zero} ok}

test spec-temperatures-garbled {a temperature range of one value or with a letter is refused} -body {
    list [spec_outcome temperatures_one.tcl {{temperatures {-40 125}} {temperatures -40}}] \
        [spec_outcome temperatures_text.tcl {{temperatures {-40 125}} {temperatures {-40 l25}}}]
} -result {{spec FILE: temperatures of sky130A is '-40', not two numbers in C} {spec FILE: temperatures of sky130A is '-40 l25', not two numbers in C}}

test spec-temperatures-missing {a spec without temperatures is refused} -body {
    spec_outcome temperatures_missing.tcl {{temperatures {-40 125}} {}}
} -result {spec FILE lacks temperatures for sky130A}

test spec-unknown-key {a misspelt key is refused, naming it} -body {
    spec_outcome unknown_key.tcl {{sigma_pct 0.7} {sigma_pc 0.7}}
} -result {spec FILE: unknown key sigma_pc for sky130A; known: vref, branch_current, ratio, sigma_pct, area_limit, supply, temperatures}

test spec-entry-garbled {a kit entry that is not a dict is refused} -body {
    set path [write_text [file join $inputs entry.tcl] "sky130A {vref 0.6 ratio}\n"]
    outcome $path {mirlaw::read_spec $path sky130A}
} -result {spec FILE: the entry of sky130A is garbled}

test spec-missing-file {a spec that does not exist is refused} -body {
    set path [file join $inputs none.tcl]
    outcome $path {mirlaw::read_spec $path sky130A}
} -result {spec FILE not found}

# The whole command stops on the spec, before any deck.
test size-bad-spec {size refuses a garbled supply at once, naming the key and the file} -body {
    set path [edited_copy [file join $::root spec banba.tcl] size_supply.tcl {{supply {2.0 3.6}} {supply {2.O 3.6}}}]
    set out [file join $inputs size_out]
    set status [catch {exec tclsh [file join $::root bin mirlaw] size -kit sky130A -spec $path -out $out -write 0 2>@1} output]
    list $status [string map [list $path FILE] [lindex [split $output \n] 0]] [file exists $out]
} -result {1 {mirlaw size: spec FILE: supply of sky130A is '2.O 3.6', not two numbers in V} 0}

# COEFFICIENT TABLES

set pfet_table [file join $::root tables sky130A pfet_g5v0d10v5.tcl]

proc table_outcome {name edits} {
    set path [edited_copy $::pfet_table $name $edits]
    outcome $path {mirlaw::read_table $path}
}

test table-committed {every committed table reads} -body {
    set bad {}
    foreach path [lsort [glob [file join $::root tables * *.tcl]]] {
        if {[catch {mirlaw::read_table $path} message]} {
            lappend bad $message
        }
    }
    list [llength [glob [file join $::root tables * *.tcl]]] $bad
} -result {8 {}}

test table-comma {a table value with a comma is refused, naming the figure, the current and the file} -body {
    table_outcome comma.tcl [list "dv \{A 16.52254615346741" "dv \{A 1,16.61"]
} -result {coefficient table FILE: dv A at 1e-09 A is not a number: '1,16.61'}

test table-coefficient-zero {a coefficient of 0 fails, of 1e-9 passes} -body {
    list [table_outcome zero.tcl [list "dv \{A 16.52254615346741" "dv \{A 0"]] \
        [table_outcome small.tcl [list "dv \{A 16.52254615346741" "dv \{A 1e-9"]]
} -result {{coefficient table FILE: dv A at 1e-09 A must be positive, got '0'} ok}

test table-point-garbled {a garbled sigma of a point is refused} -body {
    table_outcome point.tcl {{didi_sigma 7.208984223878762} {didi_sigma 7.2O8}}
} -result {coefficient table FILE: point didi_sigma at 1e-09 A is not a number: '7.2O8'}

test table-gm-id {a gm/ID that is not a number is refused} -body {
    table_outcome gm_id.tcl {{gm_id 20.531} {gm_id NaN}}
} -result {coefficient table FILE: gm_id at 1e-09 A is not a number: 'NaN'}

test table-current-key {a current that is not a number is refused} -body {
    table_outcome current.tcl [list "    1e-09 \{" "    1e-O9 \{"]
} -result {coefficient table FILE: the current '1e-O9' is not a positive number}

test table-samples-limit {a table of 1 sample fails, of 2 passes} -body {
    list [table_outcome samples_one.tcl [list "\nsamples 200" "\nsamples 1"]] \
        [table_outcome samples_two.tcl [list "\nsamples 200" "\nsamples 2"]]
} -result {{coefficient table FILE: samples is '1', not an integer of at least 2} ok}

test table-no-units {a table without its units is refused} -body {
    table_outcome units.tcl {{units } {unit_list }}
} -result {coefficient table FILE is garbled, it has no units}

# SIZE OPTIONS

test size-inputs {size's up-front check passes on the committed tables with -write 0 or 1} -body {
    set kit [mirlaw::kit sky130A]
    list [mirlaw::size_inputs $kit {kit sky130A write 0}] [mirlaw::size_inputs $kit {kit sky130A write 1}]
} -result {{} {}}

test size-write-value {-write takes 0 or 1 only} -body {
    set kit [mirlaw::kit sky130A]
    lmap value {maybe 2 {}} {
        list [catch {mirlaw::size_inputs $kit [list write $value]} message] $message
    }
} -result {{1 {-write must be 0 or 1, got 'maybe'}} {1 {-write must be 0 or 1, got '2'}} {1 {-write must be 0 or 1, got ''}}}

test size-inputs-no-table {a block device without a table is refused} -body {
    set kit [mirlaw::kit sky130A]
    dict set kit block nfet nodevice
    list [catch {mirlaw::size_inputs $kit {write 1}} message] [string match "coefficient table *nodevice.tcl not found" $message]
} -result {1 1}

# CHARACTERIZE OPTIONS
# characterize_run checks every option and runs nothing.

proc run_outcome {args} {
    if {[catch {mirlaw::characterize_run -kit sky130A -dev pfet_g5v0d10v5 {*}$args} message]} {
        return $message
    }
    return ok
}

test currents-zero {a current of 0 fails, of 1f passes} -body {
    list [run_outcome -currents {0 1u}] [run_outcome -currents {1f 1u}]
} -result {{-currents: a current is positive, got '0'} ok}

test currents-negative {a negative current is refused} -body {
    run_outcome -currents {-1n 1u}
} -result {-currents: a current is positive, got '-1n'}

test currents-spice-unit {a current in SPICE's form with its unit passes, as SPICE reads 1nA} -body {
    list [run_outcome -currents {1nA 10uA}] [run_outcome -currents {1NA 1megA}]
} -result {ok ok}

test currents-garbled {a current with a foreign letter, or a bare A (SPICE's atto), is refused with the allowed forms} -body {
    list [run_outcome -currents {1nX 1u}] [run_outcome -currents {1A 1u}]
} -result {{-currents: '1nX' is not a current; write a number with an optional scale (f p n u m k meg) and unit A, such as 8n, 8nA, 0.8u or 8e-9} {-currents: '1A' is not a current; write a number with an optional scale (f p n u m k meg) and unit A, such as 8n, 8nA, 0.8u or 8e-9}}

test out-folder {-out naming a folder, or a path under a file, is refused before any run} -body {
    set file [write_text [file join $inputs plain_file.txt] "not a folder\n"]
    list [run_outcome -out $inputs] [string map [list $file FILE] [run_outcome -out [file join $file table.tcl]]] \
        [run_outcome -out [file join $inputs new_folder table.tcl]]
} -result [list "-out: $inputs is a folder; give the table's file name" {-out: FILE is a file, so the table cannot go under it} ok]

test tables-replacement-note {a run that would replace a committed table of other currents says so on stderr first} -body {
    mirlaw::replacement_note [file join $::root tables ihp-sg13g2 npn13G2.tcl] {1e-9 1e-8 1e-7 1e-6 1e-5} {1 4 16}
} -errorOutput {*replaces *npn13G2.tcl, of currents 1e-09 8e-09 1e-08 1e-07 1e-06 1e-05 and areas 1 4 16, with currents 1e-09 1e-08 1e-07 1e-06 1e-05 and areas 1 4 16; -out FILE keeps the committed table*} -match glob

test tables-same-sets {a run of the committed table's own currents and areas, in any order, says nothing} -body {
    mirlaw::replacement_note [file join $::root tables ihp-sg13g2 npn13G2.tcl] {1e-5 1e-9 8e-9 1e-8 1e-7 1e-6} {16 4 1}
} -errorOutput {}

test currents-twice {one current given twice is refused} -body {
    run_outcome -currents {1n 1e-9}
} -result {-currents: '1e-9' is given twice}

test areas-garbled {an area that is not a number is refused} -body {
    list [run_outcome -areas {1 x}] [run_outcome -areas {1 0x10}]
} -result {{-areas: an area is a positive number, got 'x'} {-areas: an area is a positive number, got '0x10'}}

test areas-zero {an area of 0 fails, of 0.01 passes} -body {
    list [run_outcome -areas {0 4}] [run_outcome -areas {0.01 4}]
} -result {{-areas: an area is a positive number, got '0'} ok}

test areas-count {one area fails, two pass, and a repeated area fails} -body {
    list [run_outcome -areas 4] [run_outcome -areas {1 4}] [run_outcome -areas {4 4.0}]
} -result {{-areas: at least two areas are needed, got '4'} ok {-areas: an area is given twice in '4 4.0'}}

test areas-bipolar {a bipolar area that is no device count is refused} -body {
    catch {mirlaw::characterize_run -kit sky130A -dev pnp_05v5 -areas {1 2.5}} message
    set message
} -result {-areas: a bipolar area is a device count, got '2.5'}

test samples-limit {-samples of 1 fails, of 2 passes, and a fraction fails} -body {
    list [run_outcome -samples 1] [run_outcome -samples 2] [run_outcome -samples 2.5]
} -result {{-samples must be an integer of at least 2, got '1'} ok {-samples must be an integer of at least 2, got '2.5'}}

test seed-garbled {-seed must be an integer} -body {
    list [run_outcome -seed x] [run_outcome -seed 7]
} -result {{-seed must be an integer, got 'x'} ok}

# The whole command stops on the option, before the self-test and any deck.
test characterize-zero-current {characterize refuses a current of 0 at once} -body {
    set out [file join $inputs characterize_out.tcl]
    set status [catch {exec tclsh [file join $::root bin mirlaw] characterize -kit sky130A -dev pfet_g5v0d10v5 \
        -currents {0 1u} -samples 2 -out $out 2>@1} output]
    list $status [lindex [split $output \n] 0] [file exists $out]
} -result {1 {mirlaw characterize: -currents: a current is positive, got '0'} 0}

# HELP
proc mirlaw_command {args} {
    set status [catch {exec tclsh [file join $::root bin mirlaw] {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

test help-forms {mirlaw alone, help, --help and -h print the commands and exit 0} -body {
    lmap form {{} help --help -h} {mirlaw_command {*}$form}
} -result [lrepeat 4 {0 {usage: mirlaw COMMAND [-option value ...]}}]

test help-command {each command's help, as help CMD or CMD -h, lists every option the command takes, with its default} -body {
    set result {}
    foreach command {characterize size check} {
        set text [mirlaw::help_text $command]
        catch {mirlaw::$command -nosuch x} message
        regexp {known: (.*)$} $message -> known
        set listed [regexp -all -inline -line {^  -\w+} $text]
        lappend result [expr {[lmap option $listed {string trim $option}] eq $known}] \
            [lindex [mirlaw_command help $command] 0] [lindex [mirlaw_command $command -h] 0]
    }
    list $result [string match {*-samples*Monte Carlo samples per area and current \[200\]*} [mirlaw::help_text characterize]]
} -result {{1 0 0 1 0 0 1 0 0} 1}

test help-unknown {an unknown command, or help on one, fails with the commands named} -body {
    list [mirlaw_command nosuch] [mirlaw_command help nosuch]
} -result {{1 {mirlaw: no command nosuch; commands: characterize, size, check (mirlaw help lists them)}} {1 {mirlaw help: no command nosuch; commands: characterize, size, check}}}
