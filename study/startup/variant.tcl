#!/usr/bin/env tclsh
# Study helper (not product): a variant of build/sky130/banba.spice whose
# start-up is replaced by the device lines of NAME.sp, and copies of the
# bench decks whose guesses and rail checks name the variant's start-up nets.
# NAME.sp: device lines; "*guess NET VALUE" lines give node guesses.
# tclsh variant.tcl NAME
set name [lindex $argv 0]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set f [open $here/$name.sp]; set su [read $f]; close $f
set guesses {}
set devices {}
foreach line [split $su \n] {
    if {[regexp {^\*guess\s+(\S+)\s+(.+)$} $line -> net value]} { lappend guesses $net [string trim $value]; continue }
    if {[string trim $line] eq "" || [string match {\**} $line]} continue
    lappend devices $line
}
set f [open $root/build/sky130/banba.spice]; set text [read $f]; close $f
set out {}
set inblock 0
foreach line [split $text \n] {
    if {[string match ".subckt banba *" $line]} { set inblock 1 }
    if {$inblock && [regexp {^XMS} $line]} continue
    if {$inblock && [regexp {^XRSU} $line]} continue
    if {$inblock && $line eq ".ends"} { foreach d $devices { lappend out $d }; set inblock 0 }
    lappend out $line
}
# extra subcircuits of the variant
set extra ""
set sub [expr {[file exists $here/$name.sub] ? "$here/$name.sub" : "$here/stacks.sub"}]
set f [open $sub]; set extra [read $f]; close $f
file mkdir $here/$name/benches
set f [open $here/$name/banba.spice w]; puts $f [join $out \n]; puts $f $extra; close $f
# bench decks
set old {sn su1 su2 sd sh}
foreach bench {dc tc line startup psrr noise} {
    set f [open $root/build/sky130/benches/$bench.spice]; set deck [read $f]; close $f
    foreach net $old {
        regsub -all " v\\(xdut\\.$net\\)=\\{\[^\}\]*\\}" $deck "" deck
        regsub -all " v\\(xdut\\.$net\\)=\\S+" $deck "" deck
        regsub -all { \+ \(v\(xdut\.NET\) lt -0\.1\) \+ \(v\(xdut\.NET\) gt v\(vdd\) \+ 0\.1\)} $deck "" deck
        set pat [string map [list NET $net] { + (v(xdut.NET) lt -0.1) + (v(xdut.NET) gt v(vdd) + 0.1)}]
        set deck [string map [list $pat ""] $deck]
    }
    set ns [expr {$bench eq "startup" ? "ns*" : ""}]
    set add ""
    set rails ""
    foreach {net value} $guesses {
        if {$bench eq "startup"} { append add " v(xdut.$net)=\{ns*($value)\}" } else { append add " v(xdut.$net)=$value" }
        append rails " + (v(xdut.$net) lt -0.1) + (v(xdut.$net) gt v(vdd) + 0.1)"
    }
    regsub {(\n\.nodeset [^\n]*)} $deck "\\1$add" deck
    regsub -all {(let out = \(v\(xdut\.a\) lt -0\.1\))} $deck "\\1$rails" deck
    if {$bench eq "dc" && [regexp -line {^VSUP } $su]} {
        regsub {(print vref vref_err_pct idd_ua\n)} $deck "\\1let idle_na = i(v.xdut.vsup) * 1e9\nprint idle_na\n" deck
    }
    set f [open $here/$name/benches/$bench.spice w]; puts -nonewline $f $deck; close $f
}
set f [open $root/signoff/banba_sky130.toml]; set toml [read $f]; close $f
regsub {\[\[fault\]\].*$} $toml {} toml
regsub {schematic = "build/sky130/banba.spice"} $toml "schematic = \"study/startup/$name/banba.spice\"" toml
regsub -all {deck = "build/sky130/benches/} $toml "deck = \"study/startup/$name/benches/" toml
regsub -all {(\[\[bench\]\]\nname = "[a-z]+")} $toml "\\1\nminutes = 10" toml
set f [open $here/$name/$name.toml w]; puts -nonewline $f $toml; close $f
