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

proc mirlaw::main {arguments} {
    variable commands
    set command [lindex $arguments 0]
    if {$command ni $commands} {
        puts stderr "usage: mirlaw COMMAND ...; commands: [join $commands {, }]"
        return 1
    }
    if {[catch {mirlaw::$command {*}[lrange $arguments 1 end]} message]} {
        puts stderr "mirlaw $command: $message"
        return 1
    }
    return 0
}

package provide mirlaw 0.1
