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

# Pairs of fingers that share a drain, in the order A B C C B A repeated, so
# the three devices share one centroid. Returns the drain net of each pair.
proc mirlaw::pair_order {fingers} {
    set order {}
    for {set pair 0} {$pair < $fingers / 2} {incr pair} {
        if {$pair % 2 == 0} {
            lappend order A B VREF
        } else {
            lappend order VREF B A
        }
    }
    return $order
}

# Each device is a number of parallel fingers, each a series stack of
# segments. Neighbouring stacks share a drain; the strips inside a stack are
# left unwired.
proc mirlaw::mirror {cellname width length fingers segments folder} {
    variable kit
    if {$fingers < 2 || $fingers % 2 != 0} {
        error "mirror: $fingers fingers per device, need an even count of at least 2"
    }
    if {$segments < 1} {
        error "mirror: $segments segments, need at least one"
    }
    set total [expr {3 * $fingers * $segments + 2}]
    set strip [dict get $kit pfet_strip]
    set pitch [expr {$length + $strip}]
    set shift [dict get $kit pfet_shift]
    lassign [dict get $kit pfet_strap] strap_lo strap_hi
    set line [dict get $kit strip_metal]
    set track [dict get $kit track_width]
    set via [dict get $kit via_size]
    set width_ring [dict get $kit ring_width]
    set well [dict get $kit well_margin]
    set top [expr {$width / 2.0 + $shift}]
    set bottom [expr {-$width / 2.0 + $shift}]
    set half [expr {$length / 2.0 - [dict get $kit strap_inset]}]
    begin $cellname

    # DEVICE
    # One generated device of all fingers, so neighbouring fingers share
    # diffusion. The nets of its strips and gates are set by the wiring below.
    place [dict get $kit pfet_device] MP 0 0 [list w $width l $length nf $total \
        guard 0 topc 1 botc 0]
    for {set k 0} {$k <= $total} {incr k} {
        set strip_x($k) [expr {($k - $total / 2.0) * $pitch}]
        set net($k) VDD
    }
    set pair 0
    foreach drain [pair_order $fingers] {
        set base [expr {1 + 2 * $segments * $pair}]
        for {set step 1} {$step < 2 * $segments} {incr step} {
            set net([expr {$base + $step}]) inner
        }
        set net([expr {$base + $segments}]) $drain
        incr pair
    }

    # RING AND WELL
    set x1 [expr {$strip_x($total) + $strip / 2.0 + 1.5 + $width_ring}]
    set x0 [expr {-$x1}]
    set buses {A B VREF}
    set bus_top [expr {$bottom - 1.0}]
    set y0 [expr {$bus_top - [llength $buses] * 1.0 - 0.5 - $width_ring}]
    set y1 [expr {$top + $strap_hi + 1.5 + $width_ring}]
    paint_rect nwell [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]
    tap_ring n $x0 $y0 $x1 $y1

    # GATES
    set first [expr {($strip_x(1) + $strip_x(2)) / 2.0}]
    set last [expr {($strip_x([expr {$total - 2}]) + $strip_x([expr {$total - 1}])) / 2.0}]
    paint_rect metal1 [expr {$first - $half}] [expr {$top + $strap_lo}] \
        [expr {$last + $half}] [expr {$top + $strap_hi + 0.6}]
    port_label G metal1 [expr {$first - $half}] [expr {$top + $strap_lo}] \
        [expr {$last + $half}] [expr {$top + $strap_hi + 0.6}] 1

    # A dummy's gate strap joins its outer strip, which is on VDD.
    foreach {outer finger} [list 0 0 $total [expr {$total - 1}]] {
        set centre [expr {($strip_x($finger) + $strip_x([expr {$finger + 1}])) / 2.0}]
        set lo [expr {min($strip_x($outer) - $line / 2.0, $centre - $half)}]
        set hi [expr {max($strip_x($outer) + $line / 2.0, $centre + $half)}]
        paint_rect metal1 $lo [expr {$top + $strap_lo}] $hi [expr {$top + $strap_hi}]
        paint_rect metal1 [expr {$strip_x($outer) - $line / 2.0}] $top \
            [expr {$strip_x($outer) + $line / 2.0}] [expr {$top + $strap_hi}]
    }

    # DRAIN BUSES
    set index 2
    foreach bus $buses {
        set level($bus) [expr {$bus_top - $index + 2}]
        set lo {}
        set hi {}
        for {set k 0} {$k <= $total} {incr k} {
            if {$net($k) eq $bus} {
                lappend lo [expr {$strip_x($k) - $track / 2.0}]
                lappend hi [expr {$strip_x($k) + $track / 2.0}]
            }
        }
        set bx0 [tcl::mathfunc::min {*}$lo]
        set bx1 [tcl::mathfunc::max {*}$hi]
        paint_rect metal2 $bx0 [expr {$level($bus) - $track}] $bx1 $level($bus)
        port_label $bus metal2 $bx0 [expr {$level($bus) - $track}] $bx1 $level($bus) $index
        incr index
    }

    # STRIPS
    # Drains run down in metal 1 to their bus, sources on to the ring. Both
    # cross the buses of the other nets in metal 2.
    set strip_bottom [expr {$bottom + 0.06}]
    for {set k 0} {$k <= $total} {incr k} {
        set sx0 [expr {$strip_x($k) - $track / 2.0}]
        set sx1 [expr {$strip_x($k) + $track / 2.0}]
        if {$net($k) eq "inner"} {
            continue
        } elseif {$net($k) eq "VDD"} {
            paint_rect metal1 $sx0 [expr {$y0 + $width_ring / 2.0}] $sx1 $strip_bottom
        } else {
            set y [expr {$level($net($k)) - $track}]
            paint_rect metal1 $sx0 $y $sx1 $strip_bottom
            paint_rect via1 [expr {$strip_x($k) - $via / 2.0}] [expr {$y + ($track - $via) / 2.0}] \
                [expr {$strip_x($k) + $via / 2.0}] [expr {$y + ($track + $via) / 2.0}]
        }
    }
    port_label VDD metal1 $x0 $y0 [expr {$x0 + $width_ring}] $y1 5

    finish $cellname $folder
}
