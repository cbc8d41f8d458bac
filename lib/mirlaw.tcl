# mirlaw: law-of-area sizing of a Banba bandgap reference.

namespace eval mirlaw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable commands {characterize size check}
}

foreach part {replay kits stats fit selftest characterize split design devices core corners headroom size amplifier area report write benches loop check} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# Reads -name value pairs against a dict of defaults. A value that opens a
# brace runs on to the word that closes it, because bash splits an unquoted
# {1n 10n 100n} into three words. The outer braces are then dropped, so a
# list can be given braced, quoted or both.
proc mirlaw::options {arguments defaults} {
    set result $defaults
    set index 0
    while {$index < [llength $arguments]} {
        set name [lindex $arguments $index]
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            set known "known: -[join [dict keys $defaults] { -}]"
            if {[string index $name 0] ne "-"} {
                error "unknown option $name (a list of values goes in quotes or braces); $known"
            }
            error "unknown option $name; $known"
        }
        incr index
        if {$index >= [llength $arguments]} {
            error "option $name has no value"
        }
        set value [lindex $arguments $index]
        incr index
        if {[string index $value 0] eq "\{"} {
            while {[brace_end $value] < 0 && $index < [llength $arguments]} {
                append value " " [lindex $arguments $index]
                incr index
            }
            set end [brace_end $value]
            if {$end < 0} {
                error "the value of $name opens a brace that no word closes: $value"
            }
            if {$end == [string length $value] - 1} {
                set value [string trim [string range $value 1 end-1]]
            }
        }
        dict set result $key $value
    }
    return $result
}

# Index of the brace that closes the one at the start of text, or -1.
proc mirlaw::brace_end {text} {
    set depth 0
    set index 0
    foreach char [split $text ""] {
        switch -- $char {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
        incr index
    }
    return -1
}

# Each command's options as name, default and meaning; the commands read
# their defaults from here, and help prints them.
namespace eval mirlaw {
    variable help {
        characterize {
            summary "fit a device's mismatch against 1/sqrt(WL) and write its coefficient table"
            options {
                kit "" "process kit: sky130A or ihp-sg13g2 (required)"
                dev "" "device, as named in kits/<kit>.tcl (required)"
                currents "" "currents per device, SPICE forms such as {1n 8nA 0.8u}; default: the device's own list"
                areas "" "unit areas, or device counts for a bipolar; default: the device's own list"
                samples 200 "Monte Carlo samples per area and current"
                seed 1 "random seed of the samples"
                out "" "table file to write; default: tables/<kit>/<dev>.tcl, the committed table"
            }
        }
        size {
            summary "size the block from the coefficient tables and write its sizes, schematic and design record"
            options {
                kit "" "process kit (required; sky130A is sized so far)"
                spec "" "spec file of targets per kit, such as spec/banba.tcl (required)"
                out "" "folder to write the files into; default: the repository"
                write 1 "1 writes the files, 0 writes none and keeps only the runs"
                replay "" "record of earlier results to replay, such as tests/cases/size_replay_sky130A.txt"
                record "" "file to record every simulation result of this run into"
            }
        }
        check {
            summary "prove size's prediction against Monte Carlo and against the block itself"
            options {
                kit sky130A "process kit"
                corners {tt ss ff} "processes of the lock's corners to run the benches at"
                mc 40 "Monte Carlo samples of the dc bench at tt (at least 3)"
                seed 7 "random seed of the samples"
                from "" "folder of a finished signoff run to read instead of simulating"
                pending "" "pending file whose listed failures are open rather than failed"
                proofs {sigma_vref sensitivities zero_tc_ratio} "proofs to run"
            }
        }
    }
}

# A command's defaults, for its option parser
proc mirlaw::defaults {command} {
    variable help
    set defaults [dict create]
    foreach {name value -} [dict get $help $command options] {
        dict set defaults $name $value
    }
    return $defaults
}

# The help text of one command, or of all
proc mirlaw::help_text {{command ""}} {
    variable help
    variable commands
    if {$command eq ""} {
        set text "usage: mirlaw COMMAND \[-option value ...\]\n\ncommands:\n"
        foreach name $commands {
            append text [format "  %-13s %s\n" $name [dict get $help $name summary]]
        }
        append text "\nmirlaw help COMMAND, or mirlaw COMMAND -h, lists a command's options."
        return $text
    }
    set text "usage: mirlaw $command \[-option value ...\]\n[dict get $help $command summary]\n\noptions (default in brackets):\n"
    foreach {name value meaning} [dict get $help $command options] {
        append text [format "  -%-9s %s \[%s\]\n" $name $meaning [expr {$value eq "" ? "none" : $value}]]
    }
    return [string trimright $text]
}

proc mirlaw::main {arguments} {
    variable commands
    set command [lindex $arguments 0]
    if {[llength $arguments] == 0 || $command in {help --help -h}} {
        set topic [lindex $arguments 1]
        if {$topic ne "" && $topic ni $commands} {
            puts stderr "mirlaw help: no command $topic; commands: [join $commands {, }]"
            return 1
        }
        puts [help_text $topic]
        return 0
    }
    if {$command ni $commands} {
        puts stderr "mirlaw: no command $command; commands: [join $commands {, }] (mirlaw help lists them)"
        return 1
    }
    if {[lindex $arguments 1] in {-h --help help}} {
        puts [help_text $command]
        return 0
    }
    if {[catch {mirlaw::$command {*}[lrange $arguments 1 end]} message]} {
        puts stderr "mirlaw $command: $message"
        return 1
    }
    return 0
}

package provide mirlaw 0.1
