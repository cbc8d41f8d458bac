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

test cells-pair-order {four fingers each: pairs A B VREF VREF B A} -body {
    mirlaw::pair_order 4
} -result {A B VREF VREF B A}

test cells-pair-centroid {each device of the row has the same centroid} -body {
    set order [mirlaw::pair_order 8]
    set centroids {}
    foreach net {A B VREF} {
        set sum 0
        set count 0
        foreach index [lsearch -all $order $net] {
            incr sum $index
            incr count
        }
        lappend centroids [expr {double($sum) / $count}]
    }
    lsort -unique $centroids
} -result 5.5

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

test cells-mirror-schematic {mirror: 3 x fingers x segments devices and 2 dummies with all four terminals on VDD} -body {
    namespace eval mirlaw {}
    source [file join $::root layout sky130A_sizes.tcl]
    set expected [expr {3 * [dict get $mirlaw::sizes mirror_fingers] * [dict get $mirlaw::sizes mirror_segments] + 2}]
    set devices [lsearch -all -inline -glob [lines $generated mirror] X*]
    set dummies [lsearch -all -inline -regexp $devices {^X\S+ VDD VDD VDD VDD }]
    list [expr {[llength $devices] == $expected}] [llength $dummies] [llength [lsearch -all -regexp $devices {m=}]]
} -result {1 2 0}
