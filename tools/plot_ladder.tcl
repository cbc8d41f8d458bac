#!/usr/bin/env tclsh
# Plots the current ladder of each kit beside the reference thesis's pairs:
#     tclsh tools/plot_ladder.tcl        (writes doc/ladder_KIT.png)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require mirlaw

set folder [file join $root build plots]
file mkdir $folder
set devices {
    sky130A {pfet_g5v0d10v5 nfet_g5v0d10v5 pnp_05v5}
    ihp-sg13g2 {sg13_hv_pmos sg13_hv_nmos npn13G2}
}

# THESIS PAIRS
set handle [open [file join $root tests fixtures thesis_pairs.txt]]
set thesis {}
foreach line [split [string trim [read $handle]] \n] {
    if {[string match "#*" $line] || [string match "Current Level*" $line]} {
        continue
    }
    set fields [split $line \t]
    lappend thesis [list [string map {"\$" ""} [lindex $fields 0]] [lrange $fields 1 end]]
}
close $handle
set currents {1e-9 1e-8 1e-7 1e-6 1e-5}
set index 0
foreach row $thesis {
    lassign $row label values
    set data [open [file join $folder thesis_$index.dat] w]
    foreach current $currents value $values {
        if {$value ne "NA"} {
            puts $data "$current $value"
        }
    }
    close $data
    incr index
}

# KIT LADDERS
dict for {kit names} $devices {
    set plots {}
    set colour 0
    foreach name $names {
        incr colour
        set table [mirlaw::read_table [file join $root tables $kit $name.tcl]]
        set dash 0
        foreach unit [dict get $table units] {
            incr dash
            set area [dict get $unit wl]
            set path [file join $folder ${kit}_${name}_$dash.dat]
            set data [open $path w]
            dict for {current entry} [dict get $table currents] {
                foreach point [dict get $entry points] {
                    if {abs([dict get $point area] - $area) < 1e-6} {
                        puts $data "$current [dict get $point didi_sigma]"
                    }
                }
            }
            close $data
            lappend plots "'$path' using 1:2 with linespoints lc $colour dt $dash pt 7 ps 0.6 title '$name, WL [format %g $area] um2'"
        }
    }
    set index 0
    foreach row $thesis {
        lappend plots "'[file join $folder thesis_$index.dat]' using 1:2 with linespoints lc rgb 'black' dt [expr {$index + 1}] pt 4 title 'thesis: [lindex $row 0]'"
        incr index
    }
    set script [open [file join $folder $kit.gp] w]
    puts $script "set terminal pngcairo size 900,640 font 'sans,10' noenhanced"
    puts $script "set output '[file join $root doc ladder_$kit.png]'"
    puts $script "set logscale xy\nset grid\nset key outside right top\nset format x '%.0e'"
    puts $script "set xlabel 'current per unit (A)'\nset ylabel 'sigma of dI/I of a unit pair (%)'"
    puts $script "set title '$kit unit pairs (200 samples) and the thesis pairs'"
    puts $script "plot [join $plots ", \\\n    "]"
    close $script
    exec gnuplot [file join $folder $kit.gp]
    puts "wrote doc/ladder_$kit.png"
}
