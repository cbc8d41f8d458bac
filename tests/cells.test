# CELL PROCEDURES AND SCHEMATICS

namespace eval mirlaw {}
source [file join $::root layout cells.tcl]

proc roles {units} {
    set per_side [expr {round(sqrt($units))}]
    set side [expr {3 * $per_side + 2}]
    set counts [dict create dummy 0 E1 0 E2 0]
    for {set i 0} {$i < $side} {incr i} {
        for {set j 0} {$j < $side} {incr j} {
            dict incr counts [mirlaw::array_role $i $j $side $per_side]
        }
    }
    return $counts
}

test cells-roles-one {one device per cell: 16 dummies, Q1 1, Q2 8} -body {
    roles 1
} -result {dummy 16 E1 1 E2 8}

test cells-roles-sixteen {16 devices per cell: a 14x14 grid with 52 dummies} -body {
    roles 16
} -result {dummy 52 E1 16 E2 128}

test cells-role-centre {the centre of the 5x5 grid is Q1 and a corner is a dummy} -body {
    list [mirlaw::array_role 2 2 5 1] [mirlaw::array_role 0 0 5 1] [mirlaw::array_role 4 3 5 1]
} -result {E1 dummy dummy}

test cells-pair-order {four fingers each: pairs A B VREF VREF B A, one row or one pair to a row} -body {
    list [mirlaw::mirror_grid 4 1] [mirlaw::mirror_grid 4 6]
} -result {{{A B VREF VREF B A}} {A B VREF VREF B A}}

# Centroid of each drain net over the grid, in pairs across and rows up.
proc grid_centroids {grid} {
    set result {}
    foreach net {A B VREF} {
        set x 0.0
        set y 0.0
        set count 0
        set row 0
        foreach pairs $grid {
            foreach column [lsearch -all $pairs $net] {
                set x [expr {$x + $column}]
                set y [expr {$y + $row}]
                incr count
            }
            incr row
        }
        lappend result $count [expr {$x / $count}] [expr {$y / $count}]
    }
    return $result
}

test cells-pair-centroid {every finger count and row count: A, B and VREF share the grid's centre in x and y} -body {
    set checked 0
    set off {}
    foreach fingers {4 8 12} {
        set units [expr {3 * $fingers / 2}]
        for {set rows 1} {$rows <= $units} {incr rows} {
            if {$units % $rows != 0} {
                continue
            }
            set grid [mirlaw::mirror_grid $fingers $rows]
            set per_row [expr {$units / $rows}]
            set centre [list [expr {($per_row - 1) / 2.0}] [expr {($rows - 1) / 2.0}]]
            set expected [concat {*}[lrepeat 3 [list [expr {$fingers / 2}] {*}$centre]]]
            if {[llength $grid] != $rows || [grid_centroids $grid] != $expected} {
                lappend off "$fingers fingers in $rows rows"
            }
            incr checked
        }
    }
    list $checked $off
} -result {16 {}}

test cells-grid-refused {2 and 6 fingers, and a row count that does not divide the pairs, are refused} -body {
    set refused {}
    foreach {fingers rows} {2 1 6 1 6 3 4 4 8 5 12 4 4 0} {
        lappend refused [catch {mirlaw::mirror_grid $fingers $rows}]
    }
    set refused
} -result {1 1 1 1 1 1 1}

set generated [file join $::root build tests netlist]
file delete -force $generated
exec tclsh [file join $::root netlist cells.tcl] sky130A $generated

proc lines {folder cellname} {
    set handle [open [file join $folder $cellname.spice]]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

test cells-netlists-current {the committed schematics equal their generator's output} -body {
    list [expr {[lines $generated bjt_array] eq [lines [file join $::root netlist sky130A] bjt_array]}] \
        [expr {[lines $generated mirror] eq [lines [file join $::root netlist sky130A] mirror]}]
} -result {1 1}

test cells-array-schematic {bjt_array: 25 separate devices, 16 tied to VSS} -body {
    set devices [lsearch -all -inline -glob [lines $generated bjt_array] X*]
    set dummies [lsearch -all -inline -regexp $devices {^X\S+ VSS VSS VSS }]
    list [llength $devices] [llength $dummies] [llength [lsearch -all -regexp $devices {m=}]]
} -result {25 16 0}

test cells-mirror-schematic {mirror: 3 x fingers x segments devices and 2 dummies a row with all four terminals on VDD} -body {
    namespace eval mirlaw {}
    source [file join $::root layout sky130A_sizes.tcl]
    set rows [dict get $mirlaw::sizes mirror_rows]
    set active [expr {3 * [dict get $mirlaw::sizes mirror_fingers] * [dict get $mirlaw::sizes mirror_segments]}]
    set devices [lsearch -all -inline -glob [lines $generated mirror] X*]
    set dummies [lsearch -all -inline -regexp $devices {^XMD_\d+ VDD VDD VDD VDD }]
    list [expr {[llength $devices] == $active + 2 * $rows}] [expr {[llength $dummies] == 2 * $rows}] \
        [llength [lsearch -all -regexp $devices {m=}]]
} -result {1 1 0}

# The area estimate's MOS density is the built mirror's area over its active
# gate area.
test cells-mos-density {the kit's MOS density is within 1 % of the built mirror's} -body {
    namespace eval mirlaw {}
    source [file join $::root layout sky130A_sizes.tcl]
    set sizes $mirlaw::sizes
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell("mirror").dbbox()
print(box.width() * box.height())}
    set area [exec $python -c $script [file join $::root build sky130 mirror.gds]]
    set gates [expr {3 * [dict get $sizes mirror_fingers] * [dict get $sizes mirror_segments] \
        * [dict get $sizes mirror_width] * [dict get $sizes mirror_length]}]
    lappend auto_path [file join $::root lib]
    package require mirlaw
    set density [dict get [mirlaw::kit sky130A] block densities mos]
    expr {abs($area / $gates / $density - 1.0) < 0.01}
} -result 1

# The densities of the area estimate against the landed cells that the kit
# names for them (density_cells): the bipolar term of the committed design
# against the built bjt_array's bounding box.
test cells-bipolar-density {the area estimate's bipolar term is within 1 % of the built bjt_array} -body {
    lappend auto_path [file join $::root lib]
    package require mirlaw
    set kit [mirlaw::kit sky130A]
    set cell [dict get $kit block density_cells bipolar]
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell(sys.argv[2]).dbbox()
print(box.width() * box.height())}
    set area [exec $python -c $script [file join $::root build sky130 $cell.gds] $cell]
    set design [mirlaw::read_design [file join $::root designs sky130A.tcl]]
    set estimate [dict get [mirlaw::area_estimate $kit $design] parts bipolar]
    expr {abs($estimate / $area - 1.0) < 0.01 ? "within" : "[format %.0f $estimate] um2 against [format %.0f $area] um2"}
} -result within

test cells-density-cells {every landed density names a cell that the build draws} -body {
    lappend auto_path [file join $::root lib]
    package require mirlaw
    set missing {}
    dict for {kind cell} [dict get [mirlaw::kit sky130A] block density_cells] {
        if {![file exists [file join $::root build sky130 $cell.gds]]} {
            lappend missing $kind.$cell
        }
    }
    set missing
} -result {}
