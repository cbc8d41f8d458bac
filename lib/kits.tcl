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
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "not a number: '$text'"
}
