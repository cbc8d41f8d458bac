#!/usr/bin/env tclsh
# Types out the deck benches of the block into xschem/benches/:
#     tclsh xschem/benches/benches.tcl [FOLDER]
# Their control code comes from lib/benches.tcl and their node guesses from
# the SKY130 kit facts.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : $here}]
lappend auto_path [file join $root lib]
package require mirlaw

set kit [mirlaw::kit sky130A]
set spec [dict create sky130A [mirlaw::read_spec [file join $root spec banba.tcl] sky130A]]
set vref [dict get $spec sky130A vref]
set voltages [mirlaw::bench_voltages xdut $mirlaw::block_nets vref]
set supply v(vdd)
set nodeset [mirlaw::nodeset_line xdut [dict get $kit block nodeset]]

# Text inside an xschem attribute value
proc quoted {text} {
    return [string map [list \\ \\\\\\\\ \{ \\\\\\\{ \} \\\\\\\} \" \\\\\\\"] $text]
}

# The solver's tolerance is tightened in every bench: the line figure is
# a few tenths of a mV over the sweep, and at the default reltol the first
# solve at fs, -40 C and 3.6 V stepped a resistor body into an overflow.
proc schematic {name source control {guesses ""}} {
    global out nodeset
    set options ".option reltol=1e-5\n"
    if {$guesses eq ""} {
        set guesses $nodeset
    }
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {$name bench, typed out by xschem/benches/benches.tcl} 0 -120 0 0 0.3 0.3 {}\n"
    append text "C {vsource.sym} 0 0 0 0 {name=Vdd value=\"[quoted $source]\"}\n"
    append text "C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}\n"
    append text "C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}\n"
    append text "C {banba.sym} 200 0 0 0 {name=xdut}\n"
    append text "C {lab_pin.sym} 160 -20 0 0 {name=l3 lab=vdd}\n"
    append text "C {lab_pin.sym} 160 20 0 0 {name=l4 lab=GND}\n"
    append text "C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vref}\n"
    set code "\n$guesses\n$options.control\n$control.endc\n"
    append text "C {code.sym} 0 120 0 0 {name=control only_toplevel=false value=\"[quoted $code]\"}\n"
    set handle [open [file join $out $name.sch] w]
    puts -nonewline $handle $text
    close $handle
}

schematic dc "{vdd}" [mirlaw::bench_dc xdut $voltages $supply $vref [mirlaw::startup_supply_probes $kit xdut]]
schematic tc "{vdd}" [mirlaw::bench_tc xdut $voltages $supply] \
    ".param tguess=0\n[mirlaw::nodeset_line xdut [dict get $kit block nodeset] [dict get $kit block nodeset_slopes]]"
schematic line "{vdd}" [mirlaw::bench_line xdut $voltages]
schematic psrr "{vdd} ac 1" [mirlaw::bench_psrr xdut $voltages $supply]
schematic noise "{vdd} ac 1" [mirlaw::bench_noise xdut $voltages $supply]
# The start-up transients begin from every node at 0 V, and ngspice takes
# the node guesses as initial values under uic, so the guesses carry a
# factor that the bench sets to 0 before them.
set scaled [mirlaw::nodeset_line xdut [dict get $kit block nodeset] [dict get $kit block nodeset_slopes] ns]
schematic startup "dc {vdd} pwl(0 0 {tramp} {vdd})" [mirlaw::bench_startup $voltages $supply $vref] \
    ".param tramp=10u ns=1 tguess=0\n$scaled"
