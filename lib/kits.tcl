# KIT FACTS

proc mirlaw::known_kits {} {
    variable root
    set names {}
    foreach file [lsort [glob -nocomplain -directory [file join $root kits] *.tcl]] {
        lappend names [file rootname [file tail $file]]
    }
    return $names
}

proc mirlaw::kit {name} {
    variable root
    if {$name ni [known_kits]} {
        error "unknown kit '$name'; known: [join [known_kits] {, }]"
    }
    return [source [file join $root kits $name.tcl]]
}

proc mirlaw::device {kit name} {
    set devices [dict get $kit devices]
    if {![dict exists $devices $name]} {
        error "unknown device '$name' of [dict get $kit name]; known: [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $name]
}

# A kit path with $PDK_ROOT filled in.
proc mirlaw::kit_path {text} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $text]
}

# SPICE values such as 10n or 1u as numbers.
proc mirlaw::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> number suffix]} {
        if {$suffix eq ""} {
            set value [expr {double($number)}]
        } else {
            set value [expr {$number * [dict get $scales [string tolower $suffix]]}]
        }
        if {abs($value) < Inf} {
            return $value
        }
    }
    error "not a number: '$text'"
}

# INPUT CHECKS
# Tcl's own test takes Inf, NaN, hex and surrounding blanks as doubles, and
# expr reads a leading zero as octal, so numbers are held to plain decimal
# notation here.

proc mirlaw::is_number {text} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

proc mirlaw::is_positive {text} {
    expr {[is_number $text] && $text > 0}
}

# A word as bash reads it back: plain words stay bare, others go in single
# quotes.
proc mirlaw::shell_word {text} {
    if {[regexp {^[A-Za-z0-9_./:=+-]+$} $text]} {
        return $text
    }
    return '[string map [list ' {'\''}] $text]'
}

# The -write flag of size and the block's coefficient tables, checked
# before the first deck.
proc mirlaw::size_inputs {kit options} {
    if {[dict get $options write] ni {0 1}} {
        error "-write must be 0 or 1, got '[dict get $options write]'"
    }
    set block [dict get $kit block]
    foreach role {pfet nfet bipolar resistor} {
        if {![dict exists $block $role]} {
            error "kit [dict get $kit name] names no $role device for the block"
        }
        load_table [dict get $kit name] [dict get $block $role]
    }
}
