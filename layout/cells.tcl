# Magic procedures that draw the matched cells of the Banba core. Every
# coordinate is in um and goes through mirlaw::at, which snaps it to the
# internal grid of the kit.

namespace eval mirlaw {
    variable kit
    variable drawn
}

# GEOMETRY

proc mirlaw::at {um} {
    variable kit
    return [expr {round($um / [dict get $kit grid])}]
}

proc mirlaw::box_um {x0 y0 x1 y1} {
    box [at $x0] [at $y0] [at $x1] [at $y1]
}

proc mirlaw::paint_rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc mirlaw::erase_rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    erase $layer
}

# A closed frame of the given width whose outer edge is x0 y0 x1 y1.
proc mirlaw::frame {layer x0 y0 x1 y1 width} {
    paint_rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    paint_rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    paint_rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    paint_rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# A tap ring: diffusion, contacts, local interconnect and metal 1, all
# closed. Layer names come from the kit facts.
proc mirlaw::tap_ring {prefix x0 y0 x1 y1} {
    variable kit
    set width [dict get $kit ring_width]
    set cut [dict get $kit cut]
    set inset [expr {($width - $cut) / 2.0}]
    frame [dict get $kit ${prefix}_diff] $x0 $y0 $x1 $y1 $width
    frame locali $x0 $y0 $x1 $y1 $width
    frame metal1 $x0 $y0 $x1 $y1 $width
    frame [dict get $kit ${prefix}_cont] [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] $cut
    frame viali [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] $cut
}

# Places the device with its own origin at x y. The kit's generator draws
# each device once, because a second call for a fixed cell places nothing.
proc mirlaw::place {device instance x y parameters} {
    variable drawn
    set key [list $device $parameters]
    if {![info exists drawn($key)]} {
        box 0 0 0 0
        magic::gencell $device $instance {*}$parameters
        set drawn($key) [instance list celldef $instance]
        select cell $instance
        delete
    }
    box [at $x] [at $y] [at $x] [at $y]
    getcell $drawn($key) child 0 0 parent [at $x] [at $y]
    identify $instance
    select clear
}

proc mirlaw::port_label {name layer x0 y0 x1 y1 index} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc mirlaw::begin {cellname} {
    drc off
    snap internal
    cellname create $cellname
    load $cellname
}

proc mirlaw::finish {cellname folder} {
    select top cell
    file mkdir $folder
    gds write [file join $folder $cellname.gds]
}

# BIPOLAR ARRAY

# The 3x3 block of cells of u devices each, Q1 in the centre cell and Q2 in
# the other eight, ringed by dummies one device deep. Returns the role of
# the device at column i, row j of the grid.
proc mirlaw::array_role {i j side per_side} {
    if {$i == 0 || $j == 0 || $i == $side - 1 || $j == $side - 1} {
        return dummy
    }
    set column [expr {($i - 1) / $per_side}]
    set row [expr {($j - 1) / $per_side}]
    if {$column == 1 && $row == 1} {
        return E1
    }
    return E2
}

proc mirlaw::bjt_array {cellname units folder} {
    variable kit
    set per_side [expr {round(sqrt($units))}]
    if {$per_side * $per_side != $units} {
        error "bjt_array: $units devices per cell is not a square"
    }
    set side [expr {3 * $per_side + 2}]
    set pitch [dict get $kit pnp_pitch]
    set cell [dict get $kit pnp_size]
    set size [expr {($side - 1) * $pitch + $cell}]
    lassign [dict get $kit pnp_emitter] ex0 ey0 ex1 ey1
    lassign [dict get $kit pnp_base_strip] base_lo base_hi
    lassign [dict get $kit pnp_collector_strip] coll_lo coll_hi
    set hole [dict get $kit pnp_hole]
    set track [dict get $kit track_width]
    set via [dict get $kit via_size]
    set gap [dict get $kit ring_gap]
    set width [dict get $kit ring_width]
    begin $cellname

    # DEVICES
    set count 0
    for {set j 0} {$j < $side} {incr j} {
        for {set i 0} {$i < $side} {incr i} {
            set role [array_role $i $j $side $per_side]
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            switch $role {
                dummy {set name [format "D%d_%d" $i $j]}
                E1 {set name [format "Q1_%d_%d" $i $j]}
                E2 {set name [format "Q2_%d_%d" $i $j]}
            }
            place [dict get $kit pnp_device] $name $x $y {}
            set roles($i,$j) $role
        }
    }

    # GUARD RING
    set outer [expr {$gap + $width}]
    tap_ring p [expr {-$outer}] [expr {-$outer}] [expr {$size + $outer}] [expr {$size + $outer}]

    # VSS SHEET
    # Base and collector rings are local interconnect only. One metal 1 sheet
    # over the whole array ties them, the dummy emitters and the guard ring
    # to VSS, with a hole around each active emitter.
    paint_rect metal1 [expr {-$outer}] [expr {-$outer}] [expr {$size + $outer}] [expr {$size + $outer}]
    for {set j 0} {$j < $side} {incr j} {
        for {set i 0} {$i < $side} {incr i} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            foreach {lo hi} [list $base_lo $base_hi $coll_lo $coll_hi] {
                set far [expr {$cell - $hi}]
                set end [expr {$cell - $lo}]
                paint_rect viali [expr {$x + $lo}] [expr {$y + $lo}] [expr {$x + $hi}] [expr {$y + $end}]
                paint_rect viali [expr {$x + $far}] [expr {$y + $lo}] [expr {$x + $end}] [expr {$y + $end}]
                paint_rect viali [expr {$x + $lo}] [expr {$y + $lo}] [expr {$x + $end}] [expr {$y + $hi}]
                paint_rect viali [expr {$x + $lo}] [expr {$y + $far}] [expr {$x + $end}] [expr {$y + $end}]
            }
            if {$roles($i,$j) ne "dummy"} {
                erase_rect metal1 [expr {$x + $ex0 - $hole}] [expr {$y + $ey0 - $hole}] \
                    [expr {$x + $ex1 + $hole}] [expr {$y + $ey1 + $hole}]
            }
        }
    }

    # EMITTER TRACKS
    # A column that holds both Q1 and Q2 carries two metal 2 tracks over the
    # emitter pads, E1 on the left and E2 on the right. E1 leaves at the
    # bottom and E2 at the top.
    set centre [expr {($ex0 + $ex1) / 2.0}]
    set split [expr {($ex1 - $ex0 - $track) / 2.0}]
    set bottom [expr {-$outer - 1.0 - $track}]
    set top [expr {$size + $outer + 1.0 + $track}]
    set e1_x {}
    set e2_x {}
    for {set i 1} {$i < $side - 1} {incr i} {
        set nets {}
        for {set j 1} {$j < $side - 1} {incr j} {
            if {$roles($i,$j) ni $nets} {
                lappend nets $roles($i,$j)
            }
        }
        set x [expr {$i * $pitch + $centre}]
        if {[llength $nets] == 2} {
            set offset(E1) [expr {-$split}]
            set offset(E2) $split
        } else {
            set offset(E1) 0.0
            set offset(E2) 0.0
        }
        foreach net $nets {
            set tx [expr {$x + $offset($net)}]
            set tx0 [expr {$tx - $track / 2.0}]
            set tx1 [expr {$tx + $track / 2.0}]
            if {$net eq "E1"} {
                paint_rect metal2 $tx0 $bottom $tx1 [expr {($side - 1) * $pitch}]
                lappend e1_x $tx
            } else {
                paint_rect metal2 $tx0 $pitch $tx1 $top
                lappend e2_x $tx
            }
            for {set j 1} {$j < $side - 1} {incr j} {
                if {$roles($i,$j) eq $net} {
                    set vy [expr {$j * $pitch + ($ey0 + $ey1) / 2.0}]
                    paint_rect via1 [expr {$tx - $via / 2.0}] [expr {$vy - $via / 2.0}] \
                        [expr {$tx + $via / 2.0}] [expr {$vy + $via / 2.0}]
                }
            }
        }
    }

    # BUSES AND PORTS
    set e1_lo [expr {[tcl::mathfunc::min {*}$e1_x] - $track / 2.0}]
    set e1_hi [expr {[tcl::mathfunc::max {*}$e1_x] + $track / 2.0}]
    paint_rect metal2 $e1_lo $bottom $e1_hi [expr {$bottom + $track}]
    set e2_lo [expr {[tcl::mathfunc::min {*}$e2_x] - $track / 2.0}]
    set e2_hi [expr {[tcl::mathfunc::max {*}$e2_x] + $track / 2.0}]
    paint_rect metal2 $e2_lo [expr {$top - $track}] $e2_hi $top
    port_label E1 metal2 $e1_lo $bottom $e1_hi [expr {$bottom + $track}] 1
    port_label E2 metal2 $e2_lo [expr {$top - $track}] $e2_hi $top 2
    port_label VSS metal1 [expr {-$outer}] [expr {-$outer}] [expr {-$gap}] [expr {$size + $outer}] 3

    finish $cellname $folder
}

# MIRROR ROW

# The pairs of fingers that share a drain, as a list of rows of drain nets.
# The sequence A B VREF VREF B A, repeated, reads the same both ways, so
# filled in row by row it gives a grid that maps onto itself under a half
# turn, and the three devices share one centroid in x and in y.
proc mirlaw::mirror_grid {fingers rows} {
    if {$fingers < 4 || $fingers % 4 != 0} {
        error "mirror: $fingers fingers per device, one centroid needs a multiple of 4"
    }
    set units [expr {3 * $fingers / 2}]
    if {$rows < 1 || $units % $rows != 0} {
        error "mirror: $rows rows do not divide the $units pairs of fingers"
    }
    set sequence {}
    for {set block 0} {$block < $fingers / 4} {incr block} {
        lappend sequence A B VREF VREF B A
    }
    set per_row [expr {$units / $rows}]
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $sequence [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]]
    }
    return $grid
}

# A straight tap, drawn as one side of a tap ring.
proc mirlaw::tap_bar {prefix x0 y0 x1 y1} {
    variable kit
    set inset [expr {($y1 - $y0 - [dict get $kit cut]) / 2.0}]
    paint_rect [dict get $kit ${prefix}_diff] $x0 $y0 $x1 $y1
    paint_rect locali $x0 $y0 $x1 $y1
    paint_rect metal1 $x0 $y0 $x1 $y1
    paint_rect [dict get $kit ${prefix}_cont] [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    paint_rect viali [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# Each device is a number of parallel fingers, each a series stack of
# segments. Neighbouring stacks share a drain, and the strips inside a stack
# are left unwired. Every row of the grid is one generated device with a
# dummy gate at each end.
proc mirlaw::mirror {cellname width length fingers segments folder rows} {
    variable kit
    if {$segments < 1} {
        error "mirror: $segments segments, need at least one"
    }
    set grid [mirror_grid $fingers $rows]
    set units [llength [lindex $grid 0]]
    set total [expr {2 * $segments * $units + 2}]
    set strip [dict get $kit pfet_strip]
    set pitch [expr {$length + $strip}]
    set shift [dict get $kit pfet_shift]
    lassign [dict get $kit pfet_strap] strap_lo strap_hi
    set line [dict get $kit strip_metal]
    set track [dict get $kit track_width]
    set via [dict get $kit via_size]
    set via2 [dict get $kit via2_size]
    set width_ring [dict get $kit ring_width]
    set well [dict get $kit well_margin]
    set step [expr {$track + 0.5}]
    set top [expr {$width / 2.0 + $shift}]
    set bottom [expr {-$width / 2.0 + $shift}]
    set half [expr {$length / 2.0 - [dict get $kit strap_inset]}]
    begin $cellname

    # ROW FRAME
    # Heights are from the device origin of a row. The gate strap is on top,
    # the drain buses and the VDD rail below. Every row has room for the
    # most buses that any row needs, so the rows share one pitch.
    set slots 1
    foreach nets $grid {
        set slots [expr {max($slots, [llength [lsort -unique $nets]])}]
    }
    set strap_top [expr {$top + $strap_hi + 0.6}]
    set bus_top [expr {$bottom - 1.0}]
    set rail_top [expr {$bus_top - $slots * $step}]
    set rail_bottom [expr {$rail_top - $width_ring}]
    set height [expr {$strap_top - $rail_bottom + 1.0}]
    set strip_bottom [expr {$bottom + 0.06}]
    for {set k 0} {$k <= $total} {incr k} {
        set strip_x($k) [expr {($k - $total / 2.0) * $pitch}]
    }
    set first [expr {($strip_x(1) + $strip_x(2)) / 2.0}]
    set last [expr {($strip_x([expr {$total - 2}]) + $strip_x([expr {$total - 1}])) / 2.0}]

    # RING AND WELL
    set x1 [expr {$strip_x($total) + $strip / 2.0 + 1.5 + $width_ring}]
    set x0 [expr {-$x1}]
    set y0 [expr {$rail_bottom - 1.0 - $width_ring}]
    set y1 [expr {($rows - 1) * $height + $strap_top + 1.0 + $width_ring}]
    paint_rect nwell [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]
    tap_ring n $x0 $y0 $x1 $y1

    # Metal 3 lines beside the ring: G on the left, the drains on the right
    set lane(G) [expr {$x0 - 1.0 - $track / 2.0}]
    set index 0
    foreach bus {A B VREF} {
        set lane($bus) [expr {$x1 + 1.0 + $track / 2.0 + $index * $step}]
        incr index
    }

    set labelled {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height}]
        set nets [lindex $grid $row]

        # DEVICE
        # The nets of its strips and gates are set by the wiring below.
        place [dict get $kit pfet_device] ROW_$row 0 $y [list w $width l $length nf $total \
            guard 0 topc 1 botc 0]
        for {set k 0} {$k <= $total} {incr k} {
            set net($k) VDD
        }
        set unit 0
        foreach drain $nets {
            set base [expr {1 + 2 * $segments * $unit}]
            for {set offset 1} {$offset < 2 * $segments} {incr offset} {
                set net([expr {$base + $offset}]) inner
            }
            set net([expr {$base + $segments}]) $drain
            incr unit
        }

        # GATES
        set strap_y0 [expr {$y + $top + $strap_lo}]
        set strap_y1 [expr {$y + $strap_top}]
        paint_rect metal1 [expr {$first - $half}] $strap_y0 [expr {$last + $half}] $strap_y1
        if {$row == 0} {
            port_label G metal1 [expr {$first - $half}] $strap_y0 [expr {$last + $half}] $strap_y1 1
        }

        # A dummy's gate strap joins its outer strip, which is on VDD.
        foreach {outer finger} [list 0 0 $total [expr {$total - 1}]] {
            set centre [expr {($strip_x($finger) + $strip_x([expr {$finger + 1}])) / 2.0}]
            set lo [expr {min($strip_x($outer) - $line / 2.0, $centre - $half)}]
            set hi [expr {max($strip_x($outer) + $line / 2.0, $centre + $half)}]
            paint_rect metal1 $lo $strap_y0 $hi [expr {$y + $top + $strap_hi}]
            paint_rect metal1 [expr {$strip_x($outer) - $line / 2.0}] [expr {$y + $top}] \
                [expr {$strip_x($outer) + $line / 2.0}] [expr {$y + $top + $strap_hi}]
        }

        # The gate strap leaves in metal 2 over the left dummy to the G line.
        set gy [expr {($strap_y0 + $strap_y1) / 2.0}]
        set gx [expr {$first - $half + $track / 2.0}]
        paint_rect via1 [expr {$gx - $via / 2.0}] [expr {$gy - $via / 2.0}] \
            [expr {$gx + $via / 2.0}] [expr {$gy + $via / 2.0}]
        paint_rect metal2 [expr {$lane(G) - $track / 2.0}] [expr {$gy - $track / 2.0}] \
            [expr {$gx + $track / 2.0}] [expr {$gy + $track / 2.0}]
        lappend stops(G) $gy

        # DRAIN BUSES
        # Each bus runs right to its own metal 3 line, so no metal 2 crosses
        # another.
        set slot 0
        foreach bus [lsort -unique $nets] {
            set level($bus) [expr {$y + $bus_top - $slot * $step}]
            set lo {}
            for {set k 0} {$k <= $total} {incr k} {
                if {$net($k) eq $bus} {
                    lappend lo [expr {$strip_x($k) - $track / 2.0}]
                }
            }
            set bx0 [tcl::mathfunc::min {*}$lo]
            set bx1 [expr {$lane($bus) + $track / 2.0}]
            set by0 [expr {$level($bus) - $track}]
            paint_rect metal2 $bx0 $by0 $bx1 $level($bus)
            lappend stops($bus) [expr {$level($bus) - $track / 2.0}]
            if {$bus ni $labelled} {
                set index [expr {2 + [lsearch {A B VREF} $bus]}]
                port_label $bus metal2 $bx0 $by0 $bx1 $level($bus) $index
                lappend labelled $bus
            }
            incr slot
        }

        # STRIPS
        # Drains run down in metal 1 to their bus, sources on to the rail.
        # Both cross the buses of the other nets in metal 2.
        for {set k 0} {$k <= $total} {incr k} {
            set sx0 [expr {$strip_x($k) - $track / 2.0}]
            set sx1 [expr {$strip_x($k) + $track / 2.0}]
            if {$net($k) eq "inner"} {
                continue
            } elseif {$net($k) eq "VDD"} {
                paint_rect metal1 $sx0 [expr {$y + $rail_bottom}] $sx1 [expr {$y + $strip_bottom}]
            } else {
                set by0 [expr {$level($net($k)) - $track}]
                paint_rect metal1 $sx0 $by0 $sx1 [expr {$y + $strip_bottom}]
                paint_rect via1 [expr {$strip_x($k) - $via / 2.0}] [expr {$by0 + ($track - $via) / 2.0}] \
                    [expr {$strip_x($k) + $via / 2.0}] [expr {$by0 + ($track + $via) / 2.0}]
            }
        }

        # VDD RAIL
        # The rail is an n-tap joined to the ring at both ends. The ring alone
        # leaves the middle rows further than 15 um from a tap (LU.3).
        tap_bar n $x0 [expr {$y + $rail_bottom}] $x1 [expr {$y + $rail_top}]
    }

    # METAL 3 LINES
    foreach name {G A B VREF} {
        set low [tcl::mathfunc::min {*}$stops($name)]
        set high [tcl::mathfunc::max {*}$stops($name)]
        paint_rect metal3 [expr {$lane($name) - $track / 2.0}] [expr {$low - $track / 2.0}] \
            [expr {$lane($name) + $track / 2.0}] [expr {$high + $track / 2.0}]
        foreach stop $stops($name) {
            paint_rect via2 [expr {$lane($name) - $via2 / 2.0}] [expr {$stop - $via2 / 2.0}] \
                [expr {$lane($name) + $via2 / 2.0}] [expr {$stop + $via2 / 2.0}]
        }
    }
    port_label VDD metal1 $x0 $y0 [expr {$x0 + $width_ring}] $y1 5

    finish $cellname $folder
}
