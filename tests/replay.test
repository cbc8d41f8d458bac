# REPLAYED SIMULATIONS
# size replays recorded results keyed by what each simulation reads; a deck
# that changed is simulated again.

lappend auto_path [file join $::root lib]
package require mirlaw

set scratch [file join $::root build tests replay]
file delete -force $scratch
file mkdir $scratch
set replay_kit [mirlaw::kit sky130A]

proc divider_deck {volts} {
    return "* divider\nv1 in 0 $volts\nr1 in out 1k\nr2 out 0 1k\n.control\nset num_threads=1\nop\nprint v(out)\n.endc\n.end\n"
}

proc printed {lines} {
    foreach line $lines {
        if {[regexp {^v\(out\) = (\S+)} $line -> value]} {
            return [format %.3f $value]
        }
    }
    return none
}

test replay-changed-deck {an unchanged deck is replayed from the record and a changed one simulated} -body {
    global scratch replay_kit
    set record [file join $scratch first.txt]
    mirlaw::replay_start "" $record
    mirlaw::run_decks $replay_kit [file join $scratch first] [dict create a [divider_deck 1] b [divider_deck 2]]
    mirlaw::replay_stop
    # The recorded result of deck a is altered, so that a replay shows
    set handle [open $record]
    set text [read $handle]
    close $handle
    set altered [file join $scratch altered.txt]
    set handle [open $altered w]
    puts -nonewline $handle [string map {"v(out) = 5.000000e-01" "v(out) = 4.200000e+01"} $text]
    close $handle
    mirlaw::replay_start $altered ""
    set outputs [mirlaw::run_decks $replay_kit [file join $scratch second] [dict create a [divider_deck 1] b [divider_deck 3]]]
    set counts [mirlaw::replay_stop]
    list [printed [dict get $outputs a]] [printed [dict get $outputs b]] $counts [file exists [file join $scratch second a]] \
        [file exists [file join $scratch second b]]
} -result {42.000 1.500 {1 1} 0 1}

test replay-record-complete {a run that replays and records at once records the replayed results too} -body {
    global scratch replay_kit
    set first [file join $scratch complete_first.txt]
    mirlaw::replay_start "" $first
    mirlaw::run_decks $replay_kit [file join $scratch c1] [dict create a [divider_deck 1]]
    mirlaw::replay_stop
    set second [file join $scratch complete_second.txt]
    mirlaw::replay_start $first $second
    mirlaw::run_decks $replay_kit [file join $scratch c2] [dict create a [divider_deck 1] b [divider_deck 2]]
    set counts [mirlaw::replay_stop]
    set handle [open $second]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $handle]] \n] "#*"]
    close $handle
    list $counts [llength $lines]
} -result {{1 1} 2}

test replay-record-garbled {a record with a line that is not a key and a result is refused} -body {
    global scratch
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle "# a record\n[string repeat a 64] {v(out) = 1}\nnot a key"
    close $handle
    list [catch {mirlaw::replay_start $path ""} message] $message
} -match glob -result {1 {replay record *garbled.txt, line 3: not a key and a result}}

test replay-record-missing {a record that does not exist is refused} -body {
    list [catch {mirlaw::replay_start [file join $::scratch none.txt] ""} message] [string match "*does not exist" $message]
} -result {1 1}

test replay-key-parts {the key changes with any part, and not with a repeat} -setup {
    mirlaw::replay_start "" [file join $::scratch keys.txt]
} -cleanup {
    mirlaw::replay_stop
} -body {
    list [expr {[mirlaw::replay_key {a b}] eq [mirlaw::replay_key {a b}]}] \
        [expr {[mirlaw::replay_key {a b}] eq [mirlaw::replay_key {a c}]}] \
        [expr {[mirlaw::replay_key {{a b} c}] eq [mirlaw::replay_key {a {b c}}]}]
} -result {1 0 0}

test run-decks-progress {each deck that ends is named on stderr with the count so far} -body {
    global scratch replay_kit
    mirlaw::run_decks $replay_kit [file join $scratch progress] [dict create one [divider_deck 1] two [divider_deck 2]]
    return
} -errorOutput {*mirlaw: progress/* done, 1 of 2*mirlaw: progress/* done, 2 of 2*} -match glob

test replay-off-no-key {without a record to read or write, no key is computed and nothing is kept} -body {
    mirlaw::replay_stop
    set key [mirlaw::replay_key {run_decks a b}]
    list $key [mirlaw::replay_get $key lines] [mirlaw::replay_stop]
} -result {{} 0 {0 1}}
