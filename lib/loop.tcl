# LOOP PROBE
# The regulation loop is broken at G by a Tian probe: a 0 V source between
# the two halves of the net and a current source into one of them, run as
# two ac analyses in one ngspice process and combined by Middlebrook's
# formula. The cut puts the NMOS drains and capacitor terminals on G (the
# drive side) apart from every PMOS terminal (the load side), so MPD's
# gate-drain tie stays whole.

namespace eval mirlaw::loop {}

# Netlist lines with continuation lines joined and comments dropped.
proc mirlaw::loop::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match {+*} $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend result $line
        }
    }
    return $result
}

# Subcircuits of a netlist: name -> {ports {...} body {lines}}, names in
# lower case as ngspice reads them.
proc mirlaw::loop::subckts {lines} {
    set result [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                string tolower $word
            }]
            dict set result $name [dict create ports $ports body {}]
        } elseif {$keyword eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with result $name {
                lappend body $line
            }
        }
    }
    return $result
}

# Nodes and model (or subcircuit) of an element line.
proc mirlaw::loop::element {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set kind [string index [lindex $words 0] 0]
    switch -- $kind {
        m {
            return [dict create kind m nodes [lrange $words 1 4] model [lindex $words 5]]
        }
        x {
            set plain [lmap word [lrange $words 1 end] {
                if {[string match *=* $word]} break
                set word
            }]
            return [dict create kind x nodes [lrange $plain 0 end-1] model [lindex $plain end]]
        }
        c - r - l - d {
            return [dict create kind $kind nodes [lrange $words 1 2] model [lindex $words 3]]
        }
        q {
            return [dict create kind q nodes [lrange $words 1 3] model [lindex $words end]]
        }
        default {
            return [dict create kind $kind nodes [lrange $words 1 2] model ""]
        }
    }
}

# The side of one terminal of a device on the cut net: load or drive, or an
# error where the probe has no place for it.
proc mirlaw::loop::terminal_side {element index subckts} {
    set kind [dict get $element kind]
    set model [dict get $element model]
    if {$kind eq "c" || [regexp {cap_mim|cmim|cap_var|capacitor} $model]} {
        return drive
    }
    if {($kind eq "m" || $kind eq "x") && [regexp {pfet|pmos} $model]} {
        return load
    }
    if {($kind eq "m" || $kind eq "x") && [regexp {nfet|nmos} $model]} {
        if {$index == 0} {
            return drive
        }
        error "an NMOS ($model) has its [lindex {drain gate source bulk} $index] on the cut net"
    }
    if {$kind eq "x" && [dict exists $subckts $model]} {
        set inner [lindex [dict get $subckts $model ports] $index]
        set sides [lsort -unique [net_sides [dict get $subckts $model body] $inner $subckts]]
        if {[llength $sides] == 0} {
            error "subcircuit $model has no device on its port $inner"
        }
        if {[llength $sides] > 1} {
            error "subcircuit $model holds both sides of the cut on its port $inner"
        }
        return [lindex $sides 0]
    }
    error "no side of the cut for a [string toupper $kind] element ($model)"
}

proc mirlaw::loop::net_sides {body net subckts} {
    set sides {}
    foreach line $body {
        if {[string index $line 0] eq "."} {
            continue
        }
        set element [element $line]
        set index 0
        foreach node [dict get $element nodes] {
            if {$node eq $net} {
                lappend sides [terminal_side $element $index $subckts]
            }
            incr index
        }
    }
    return $sides
}

# For each device of the cell on the net, the terminal indices that go to
# the drive side. Fails where the net is missing or a side would be empty.
proc mirlaw::loop::classify {text cell net} {
    set subckts [subckts [lines $text]]
    set cell [string tolower $cell]
    set net [string tolower $net]
    if {![dict exists $subckts $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    if {$net in [dict get $subckts $cell ports]} {
        error "net $net is a port of $cell"
    }
    set drive [dict create]
    set counts [dict create load 0 drive 0]
    foreach line [dict get $subckts $cell body] {
        if {[string index $line 0] eq "."} {
            continue
        }
        set element [element $line]
        set name [string tolower [lindex $line 0]]
        set index 0
        foreach node [dict get $element nodes] {
            if {$node eq $net} {
                set side [terminal_side $element $index $subckts]
                dict incr counts $side
                if {$side eq "drive"} {
                    dict lappend drive $name $index
                }
            }
            incr index
        }
    }
    if {[dict get $counts load] + [dict get $counts drive] == 0} {
        error "$cell has no net $net"
    }
    foreach side {drive load} {
        if {[dict get $counts $side] == 0} {
            error "the $side side of the cut at $net is empty"
        }
    }
    return $drive
}

# The netlist with the drive-side terminals moved to the net NET_loop and
# both halves added as ports of the cell, so that the probe sits outside it.
proc mirlaw::loop::cut {text cell net drive} {
    set cell [string tolower $cell]
    set net [string tolower $net]
    set inside 0
    set result {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
            set count 2
            while {$count < [llength $words] && ![string match *=* [lindex $words $count]]} {
                incr count
            }
            set words [linsert $words $count $net ${net}_loop]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [dict exists $drive [string tolower [lindex $words 0]]]} {
            foreach index [dict get $drive [string tolower [lindex $words 0]]] {
                lset words [expr {$index + 1}] ${net}_loop
            }
        }
        lappend result [join $words]
    }
    return "[join $result \n]\n"
}

# Every net of the cell, for the rails check.
proc mirlaw::loop::cell_nets {text cell} {
    set subckts [subckts [lines $text]]
    set nets {}
    foreach line [dict get $subckts [string tolower $cell] body] {
        if {[string index $line 0] ne "."} {
            lappend nets {*}[dict get [element $line] nodes]
        }
    }
    return [lsort -unique $nets]
}

# The probe deck: the cut cell fed from {vdd}, the probe between NET and
# NET_loop, a guarded operating point, and the two ac runs written out. A
# guard, an ngspice expression on nets v(xdut.NET) of the cell such as
# mirlaw::core_state gives, counts as failures of the operating point too.
proc mirlaw::loop::deck {header text cell net guesses {guard ""}} {
    set cell [string tolower $cell]
    set net [string tolower $net]
    set subckts [subckts [lines $text]]
    set ports {}
    foreach port [dict get $subckts $cell ports] {
        switch -- $port {
            vdd {lappend ports vdd}
            vss {lappend ports 0}
            vref {lappend ports vref}
            default {
                if {$port ni [list $net ${net}_loop]} {
                    error "port $port of $cell has no place in the probe deck"
                }
                lappend ports $port
            }
        }
    }
    set voltages {}
    foreach node [cell_nets $text $cell] {
        if {$node in {vdd vss 0}} {
            continue
        }
        if {$node in [list $net ${net}_loop vref]} {
            lappend voltages "v($node)"
        } else {
            lappend voltages "v(xdut.$node)"
        }
    }
    foreach {- node} [regexp -all -inline {v\(xdut\.(\w+)\)} [string tolower $guard]] {
        if {"v(xdut.$node)" ni $voltages} {
            error "$cell has no net $node, which the guard of the operating point reads"
        }
    }
    set nodesets {}
    dict for {node value} $guesses {
        if {$node eq $net} {
            set name "v($node)"
        } elseif {[lsearch -exact $voltages "v(xdut.$node)"] >= 0} {
            set name "v(xdut.$node)"
        } else {
            continue
        }
        if {[string match *vdd* $value]} {
            set value "{$value}"
        }
        lappend nodesets "$name=$value"
    }

    set deck "* loop probe at $net of $cell\n.include $header\n$text"
    append deck "vdd vdd 0 {vdd}\nxdut [join $ports] $cell\n"
    append deck "vprobe $net ${net}_loop dc 0 ac 1\niprobe 0 ${net}_loop dc 0 ac 0\n"
    if {[llength $nodesets] > 0} {
        append deck ".nodeset [join $nodesets]\n"
    }
    append deck ".control\n[mirlaw::rails_setup]"
    append deck [mirlaw::required_op $voltages v(vdd) 1 $guard]
    append deck "ac dec 40 0.01 1e9\nwrdata voltage.txt v($net) v(${net}_loop)\n"
    append deck "alter @vprobe\[acmag\] = 0\nalter @iprobe\[acmag\] = 1\n"
    append deck "ac dec 40 0.01 1e9\nwrdata current.txt vprobe#branch\nquit 0\n.endc\n.end\n"
    return $deck
}

# LOOP GAIN

# Complex numbers as {re im}
proc mirlaw::loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc mirlaw::loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Middlebrook's combination of the voltage and current loop gains:
# T = (Tv Ti - 1) / (Tv + Ti + 2).
proc mirlaw::loop::combine {tv ti} {
    lassign [multiply $tv $ti] pr pi
    set numerator [list [expr {$pr - 1.0}] $pi]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    return [divide $numerator $denominator]
}

# Loop gain per frequency from the two runs. Voltage run: Tv = -v(drive) /
# v(load). Current run, with 1 A into the drive side: the load takes
# -i(vprobe) and the drive side the rest, Ti = -i(drive) / i(load).
proc mirlaw::loop::gain {voltage current} {
    if {[llength $voltage] != [llength $current] || [llength $voltage] < 2} {
        error "the two ac runs differ in length or are empty"
    }
    set result {}
    foreach v $voltage i $current {
        lassign $v frequency load drive
        lassign $i other probe
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "the two ac runs differ in frequency at $frequency Hz"
        }
        set tv [divide [list [expr {-[lindex $drive 0]}] [expr {-[lindex $drive 1]}]] $load]
        set into_load [list [expr {-[lindex $probe 0]}] [expr {-[lindex $probe 1]}]]
        set from_drive [list [expr {1.0 - [lindex $into_load 0]}] [expr {-[lindex $into_load 1]}]]
        set ti [divide $from_drive $into_load]
        lappend result [list $frequency [combine $tv $ti]]
    }
    return $result
}

# DC gain (the lowest frequency), unity-gain frequency and phase margin of
# a loop gain that is positive at low frequency, or an integrator there
# (within 135 degrees of 0). The phase is unwrapped
# from the lowest frequency; the first fall of |T| through 1 is the
# crossing, interpolated on log frequency.
proc mirlaw::loop::margins {points} {
    set pi 3.141592653589793
    lassign [lindex $points 0] frequency first
    lassign $first re im
    if {abs(atan2($im, $re)) > 0.75 * $pi} {
        error "the loop gain is not positive at [format %g $frequency] Hz, so the loop is not negative feedback there"
    }
    set previous ""
    set unwrap 0.0
    foreach point $points {
        lassign $point frequency value
        lassign $value re im
        set magnitude [expr {20.0 * log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi + $unwrap}]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            while {$phase - $p0 > 180.0} {
                set phase [expr {$phase - 360.0}]
                set unwrap [expr {$unwrap - 360.0}]
            }
            while {$phase - $p0 < -180.0} {
                set phase [expr {$phase + 360.0}]
                set unwrap [expr {$unwrap + 360.0}]
            }
            if {$m0 >= 0.0 && $magnitude < 0.0} {
                set t [expr {$m0 / ($m0 - $magnitude)}]
                set ugf [expr {exp(log($f0) + $t * (log($frequency) - log($f0)))}]
                set crossing [expr {$p0 + $t * ($phase - $p0)}]
                set dc [expr {20.0 * log10(hypot([lindex $first 0], [lindex $first 1]))}]
                return [dict create gain_db $dc ugf_hz $ugf pm_deg [expr {180.0 + $crossing}]]
            }
        } elseif {$magnitude < 0.0} {
            error "the loop gain is [format %.1f $magnitude] dB at [format %g $frequency] Hz, below 1"
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "the loop gain does not fall through 1 below [format %g $frequency] Hz"
}

# Columns of an ngspice wrdata file: each row as a list of numbers.
proc mirlaw::loop::read_columns {path count} {
    if {![file exists $path]} {
        error "$path was not written"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            close $handle
            error "$path: a line of [llength $words] columns, not $count: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $handle
                error "$path: not a number: $word"
            }
        }
        lappend rows $words
    }
    close $handle
    return $rows
}

# The whole bench: cut, simulate, combine. Returns the margins.
proc mirlaw::loop::probe {kit header netlist cell net folder {guard ""}} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set drive [classify $text $cell $net]
    set guesses [dict create]
    if {[dict exists $kit block nodeset]} {
        set guesses [dict get $kit block nodeset]
    }
    return [probe_deck $kit [deck $header [cut $text $cell $net $drive] $cell $net $guesses $guard] $folder]
}

# Runs a probe deck and combines its two ac runs. Any error line of
# ngspice, or its own report of a point off the rails, fails the bench.
proc mirlaw::loop::probe_deck {kit deck folder} {
    file delete -force [file join $folder voltage.txt] [file join $folder current.txt]
    set status [catch {mirlaw::run_ngspice $kit $folder loop $deck 0} output]
    set handle [open [file join $folder loop.err]]
    set messages [split [read $handle] \n]
    close $handle
    if {$status} {
        set handle [open [file join $folder loop.log]]
        set messages [concat [split [read $handle] \n] $messages]
        close $handle
    } else {
        set messages [concat $output $messages]
    }
    foreach line $messages {
        if {[regexp {^mirlaw: |Error:|^\s*[Ee]rror\M} $line]} {
            error "ngspice: [string trim $line] (log in [file join $folder loop.log])"
        }
    }
    if {$status} {
        error $output
    }
    # wrdata writes the scale before each vector, with real and imaginary parts.
    set voltage {}
    foreach row [read_columns [file join $folder voltage.txt] 6] {
        lassign $row frequency load_re load_im - drive_re drive_im
        lappend voltage [list $frequency [list $load_re $load_im] [list $drive_re $drive_im]]
    }
    set current {}
    foreach row [read_columns [file join $folder current.txt] 3] {
        lassign $row frequency re im
        lappend current [list $frequency [list $re $im]]
    }
    return [margins [gain $voltage $current]]
}
