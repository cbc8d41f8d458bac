# mirlaw: law-of-area sizing of a Banba bandgap reference.

namespace eval mirlaw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable commands {characterize size}
}

foreach part {kits stats fit selftest characterize split design devices core corners headroom size amplifier area report write benches loop} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# Reads -name value pairs against a dict of defaults; an unknown option or
# a missing value is an error.
proc mirlaw::options {arguments defaults} {
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option $name; known: -[join [dict keys $defaults] { -}]"
        }
        dict set result $key $value
    }
    return $result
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
