# CORNERS OF THE LOCK

# The [[corner]] tables of a limits file, in file order, each a dict of its
# keys. Only flat key = value lines are read.
proc mirlaw::lock_corners {path} {
    if {![file exists $path]} {
        error "limits file $path not found"
    }
    set lines [split [read_file $path] \n]
    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits file $path: unreadable corner line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path: a corner lacks its $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "limits file $path: $key of corner [dict get $corner name] is not a number"
            }
        }
    }
    if {[llength $corners] == 0} {
        error "limits file $path has no corners"
    }
    return $corners
}

proc mirlaw::kit_corners {kit} {
    variable root
    return [lock_corners [file join $root [dict get $kit block lock]]]
}

# Model lines of a corner's process and passives, as signoff writes them.
proc mirlaw::corner_models {kit corner} {
    set template [dict get $kit block corner_models]
    set passives [dict create res typical cap typical]
    set names [dict create res nom cap nom]
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            set value [dict get $corner $key]
            if {$value ni {low high}} {
                error "corner [dict get $corner name]: $key must be low or high, got '$value'"
            }
            dict set passives $key $value
            dict set names $key $value
        }
    }
    set map [list {{fet}} [dict get $corner process] {{res}} [dict get $names res] {{cap}} [dict get $names cap] \
        {{rescap}} "res_[dict get $passives res]__cap_[dict get $passives cap]"]
    return [kit_path [string map $map $template]]
}

# Points at which the headroom rules hold: every corner at its own
# temperature and at both ends of the temperature sweep, all at the lowest
# supply. Points of one process, passives and temperature are one point.
proc mirlaw::headroom_points {corners temperatures supply} {
    set points {}
    set seen {}
    foreach corner $corners {
        foreach temp [list [dict get $corner temp] {*}$temperatures] {
            set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
            set key [list [dict get $corner process] $passives [expr {double($temp)}]]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            set point [dict merge $corner [dict create temp $temp vdd $supply]]
            set suffix [expr {$temp == [dict get $corner temp] ? "" : "_at[string map {- m} $temp]"}]
            dict set point name [dict get $corner name]$suffix
            lappend points $point
        }
    }
    return $points
}

# Runs decks in parallel, one folder and one ngspice process each, at most
# as many at once as the machine has cores. Returns each deck's stdout
# lines by name; a deck whose ngspice fails is an error naming it.
proc mirlaw::run_decks {kit folder decks} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set init [kit_path [dict get $kit spiceinit]]
    if {![file exists $init]} {
        error "the kit's ngspice init file $init is missing"
    }
    foreach {key value} [dict get $kit environment] {
        set env($key) $value
    }
    set workers 1
    catch {set workers [exec nproc]}
    variable deck_output
    variable deck_status
    array unset deck_output
    array unset deck_status
    # A deck whose key the replay record holds is not simulated
    set init_text [replay_file_text $init]
    set queue {}
    set keys [dict create]
    set replayed [dict create]
    foreach name [dict keys $decks] {
        set key [replay_key [list run_decks $init_text [dict get $decks $name]]]
        dict set keys $name $key
        if {[replay_get $key lines]} {
            dict set replayed $name $lines
        } else {
            lappend queue $name
        }
    }
    set running 0
    set finished 0
    set total [llength $queue]
    set results [dict create]
    set here [pwd]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue name]
            set run [file join $folder $name]
            file mkdir $run
            set handle [open [file join $run $name.sp] w]
            puts -nonewline $handle [dict get $decks $name]
            close $handle
            file copy -force $init [file join $run .spiceinit]
            cd $run
            set pipe [open [list | ngspice -b $name.sp 2> $name.err] r]
            cd $here
            fconfigure $pipe -blocking 0
            set deck_output($name) {}
            fileevent $pipe readable [list mirlaw::deck_read $pipe $name]
            incr running
        }
        vwait mirlaw::deck_done
        incr running -1
        incr finished
        puts stderr "mirlaw: [file tail $folder]/$mirlaw::deck_done done, $finished of $total"
    }
    foreach name [dict keys $decks] {
        if {[dict exists $replayed $name]} {
            dict set results $name [dict get $replayed $name]
        } elseif {$deck_status($name) ne "ok"} {
            error "ngspice failed on $name ([file join $folder $name]): $deck_status($name)"
        } else {
            dict set results $name [replay_lines $deck_output($name)]
        }
        replay_put [dict get $keys $name] [dict get $results $name]
    }
    return $results
}

proc mirlaw::deck_read {pipe name} {
    variable deck_output
    variable deck_status
    variable deck_done
    while {[gets $pipe line] >= 0} {
        lappend deck_output($name) $line
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            set deck_status($name) [lindex [split $message \n] 0]
        } else {
            set deck_status($name) ok
        }
        set deck_done $name
    }
}
