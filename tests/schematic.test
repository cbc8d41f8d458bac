# BLOCK SCHEMATIC

set netlist [file join $::root build sky130 banba.xschem.spice]

# Instance, nets and device of every instance, sorted
proc topology {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend rows [join [lsearch -all -inline -not -glob $line *=*]]
        }
    }
    if {[llength $rows] == 0} {
        error "$path holds no instances"
    }
    return [lsort $rows]
}

proc expected_topology {} {
    set handle [open [file join $::root tests cases banba_topology.txt]]
    set rows [lsearch -all -inline -not -regexp [split [string trim [read $handle]] \n] {^#}]
    close $handle
    return [lsort $rows]
}

proc symbol_pins {path} {
    set handle [open $path]
    set pins [regexp -all -inline {B 5 \S+ \S+ \S+ \S+ \{name=(\S+)} [read $handle]]
    close $handle
    return [lmap {match name} $pins {set name}]
}

test schematic-topology {the drawn schematic joins every instance to the nets of the block's topology} -body {
    expr {[topology $netlist] eq [expected_topology]}
} -result 1

test schematic-topology-moved-wire {a wire moved onto another pin changes the topology and is seen} -body {
    set copy [file join $::root build tests schematic]
    file mkdir $copy
    set handle [open [file join $::root xschem banba.sch]]
    set text [read $handle]
    close $handle
    # RS5 grounded at S5: its top wire now ends on MN5's source and RS5's lower pin
    set text [string map {"N 1380 20 1380 40 {}" "N 1380 -70 1380 20 {}"} $text]
    set handle [open [file join $copy banba.sch] w]
    puts -nonewline $handle $text
    close $handle
    exec env HOME=[file join $::root build home] xschem -n -s -q -x --rcfile [file join $::root xschem sky130A xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} -o $copy -N banba.spice [file join $copy banba.sch] 2>@1
    expr {[topology [file join $copy banba.spice]] eq [expected_topology]}
} -result 0

test schematic-no-labels-only {most connections are wires: at least as many wires as instances} -body {
    set handle [open [file join $::root xschem banba.sch]]
    set lines [split [read $handle] \n]
    close $handle
    set wires [llength [lsearch -all $lines {N *}]]
    set devices [llength [lsearch -all -regexp $lines {^C \{(?!lab_pin|supply_|iopin|opin)}]]
    list [expr {$wires >= 2 * $devices}] $devices
} -result {1 31}

test schematic-symbol-ports {the block symbol's pins are the block's ports, in order} -body {
    set handle [open $netlist]
    regexp -line {^\.subckt banba (.*)$} [read $handle] -> ports
    close $handle
    list [symbol_pins [file join $::root xschem banba.sym]] $ports
} -result {{VDD VSS VREF} {VDD VSS VREF}}

test schematic-topology-missing {a netlist without instances fails} -body {
    set empty [file join $::root build tests schematic empty.spice]
    file mkdir [file dirname $empty]
    set handle [open $empty w]
    puts $handle ".subckt banba VDD VSS VREF\n.ends"
    close $handle
    topology $empty
} -returnCodes error -match glob -result {*holds no instances}

# What a user sees on opening the schematics: the benches keep their
# control text in a code symbol that does not draw it, so the circuit is not
# a speck beside one long line, and every sized symbol shows its size.
test bench-control-hidden {each bench schematic holds its control in code.sym, which does not draw the text} -body {
    set shown {}
    foreach path [lsort [glob [file join $::root xschem benches *.sch]]] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[string first "code_shown.sym" $text] >= 0 || [string first "C {code.sym}" $text] < 0} {
            lappend shown [file tail $path]
        }
    }
    set shown
} -result {}

test symbols-show-size {every kit symbol whose netlist line takes a width shows it on the instance} -body {
    set missing {}
    foreach path [lsort [glob [file join $::root xschem symbols * *.sym]]] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set lines [lsearch -all -inline -glob [split $text \n] "T *"]
        if {[regexp {format="[^"]*w=(@W_\w+)} $text -> width] && [lsearch -glob $lines "*$width*"] < 0} {
            lappend missing [file tail [file dirname $path]]/[file tail $path]
        }
    }
    set missing
} -result {}
