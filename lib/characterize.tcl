# CHARACTERIZE

proc mirlaw::characterize {args} {
    variable root
    set run [characterize_run {*}$args]
    foreach key {kit kit_name name device currents units samples seed out command} {
        set $key [dict get $run $key]
    }
    if {[catch {selftest} problem]} {
        error "the fit failed its self-test, nothing was run: $problem"
    }

    # Decks and runs
    set folder [file join $root build characterize $kit_name $name]
    file delete -force $folder
    file mkdir $folder
    set lines [run_ngspice $kit $folder mismatch \
        [mismatch_deck $kit $device $name $units $currents $samples $seed] $samples]
    set nominal [run_ngspice $kit $folder nominal [nominal_deck $kit $device $name $units $currents] 0]
    set data [parse_samples $lines $currents $units $samples]
    set gm_id [parse_nominal $nominal $currents]

    # Fit per current
    set table [dict create]
    foreach current $currents {
        set points {}
        set left_out {}
        set didi_points {}
        set dv_points {}
        foreach unit $units {
            set area [dict get $unit wl]
            set values [dict get $data $current $area]
            set failed [expr {$samples - [llength [dict get $values didi]]}]
            if {$failed > 0} {
                puts stderr "mirlaw characterize: [format %g $current] A, area $area um2: $failed of $samples samples failed, point left out"
                lappend left_out [list area $area failed $failed]
                continue
            }
            set didi_sigma [sigma [dict get $values didi]]
            set dv_sigma [sigma [dict get $values dv]]
            lappend didi_points [list $area $didi_sigma]
            lappend dv_points [list $area $dv_sigma]
            lappend points [dict create area $area samples $samples \
                didi_sigma $didi_sigma didi_mean [mean [dict get $values didi]] \
                dv_sigma $dv_sigma dv_mean [mean [dict get $values dv]]]
        }
        if {[llength $points] < 2} {
            error "only [llength $points] good points at [format %g $current] A, a fit needs two"
        }
        dict set table $current [dict create gm_id [dict get $gm_id $current] \
            didi [fit_area $didi_points] dv [fit_area $dv_points] points $points left_out $left_out]
    }

    write_table $out $command [dict create kit $kit_name device $name \
        subckt [dict get $device subckt] samples $samples seed $seed \
        ngspice [ngspice_version] units $units currents $table]
    puts "mirlaw characterize: wrote $out"
    foreach current $currents {
        set entry [dict get $table $current]
        puts [format "  %8s A  A(dI/I) %.4g %%um  A(dV) %.4g mV um  gm/ID %.3g /V" \
            [format %g $current] [dict get $entry didi A] [dict get $entry dv A] [dict get $entry gm_id]]
    }
}

# The checked options of a run, its units and the command that repeats it.
# Every value is checked here, before the self-test and the decks.
proc mirlaw::characterize_run {args} {
    variable root
    set options [options $args [defaults characterize]]
    set kit [kit [dict get $options kit]]
    set kit_name [dict get $kit name]
    set name [dict get $options dev]
    set device [device $kit $name]
    foreach key {currents areas} {
        if {[dict get $options $key] eq ""} {
            dict set options $key [dict get $device $key]
        }
        if {[catch {llength [dict get $options $key]}]} {
            error "-$key is not a list of values: [dict get $options $key]"
        }
    }
    set samples [dict get $options samples]
    set seed [dict get $options seed]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "-samples must be an integer of at least 2, got '$samples'"
    }
    if {![string is integer -strict $seed]} {
        error "-seed must be an integer, got '$seed'"
    }

    # Currents, in SPICE's forms: a number with an optional scale, and an A
    # after a scale as SPICE reads 1nA (a bare A would be SPICE's atto)
    set currents {}
    foreach text [dict get $options currents] {
        set number $text
        regexp -nocase {^(.*(?:meg|[fpnumk]))a$} $text -> number
        if {[catch {spice_number $number} current]} {
            error "-currents: '$text' is not a current; write a number with an optional scale (f p n u m k meg) and unit A, such as 8n, 8nA, 0.8u or 8e-9"
        }
        if {$current <= 0} {
            error "-currents: a current is positive, got '$text'"
        }
        if {[match_current $current $currents] ne ""} {
            error "-currents: '$text' is given twice"
        }
        lappend currents $current
    }

    # Areas
    set areas [dict get $options areas]
    foreach area $areas {
        if {![is_positive $area]} {
            error "-areas: an area is a positive number, got '$area'"
        }
    }
    if {[llength [lsort -real -unique $areas]] != [llength $areas]} {
        error "-areas: an area is given twice in '$areas'"
    }
    if {[catch {unit_pairs $kit $device $areas} units]} {
        error "-areas: $units"
    }

    set out [dict get $options out]
    set command [list bin/mirlaw characterize -kit $kit_name -dev $name \
        -currents [join [dict get $options currents]] -areas [join $areas] -samples $samples -seed $seed]
    if {$out ne ""} {
        out_path $out
        lappend command -out $out
    } else {
        set out [file join $root tables $kit_name $name.tcl]
        replacement_note $out $currents $areas
    }
    return [dict create kit $kit kit_name $kit_name name $name device $device \
        currents $currents areas $areas units $units samples $samples seed $seed out $out \
        command [join [lmap word $command {shell_word $word}]]]
}

# A table's path must name a file whose folder is, or can become, a folder
proc mirlaw::out_path {path} {
    if {[file isdirectory $path]} {
        error "-out: $path is a folder; give the table's file name"
    }
    set folder [file dirname [file normalize $path]]
    while {![file exists $folder]} {
        set folder [file dirname $folder]
    }
    if {![file isdirectory $folder]} {
        error "-out: $folder is a file, so the table cannot go under it"
    }
    if {![file writable $folder]} {
        error "-out: the folder $folder is not writable"
    }
}

# Says on stderr, before any run, that a committed table of other currents
# or areas will be replaced, and how to keep it
proc mirlaw::replacement_note {path currents areas} {
    if {![file exists $path] || [catch {read_table $path} table]} {
        return
    }
    set old_currents [lsort -real [dict keys [dict get $table currents]]]
    set old_areas [lsort -real [lmap unit [dict get $table units] {dict get $unit area}]]
    set new_currents [lsort -real $currents]
    set new_areas [lsort -real $areas]
    set same [expr {[llength $old_currents] == [llength $new_currents] && [llength $old_areas] == [llength $new_areas]}]
    foreach old $old_currents new $new_currents {
        if {$same && abs($old / $new - 1) > 1e-6} {
            set same 0
        }
    }
    foreach old $old_areas new $new_areas {
        if {$same && $old != $new} {
            set same 0
        }
    }
    if {!$same} {
        puts stderr "mirlaw characterize: this run replaces $path, of currents [join [lmap c $old_currents {format %g $c}]] and areas [join $old_areas], with currents [join [lmap c $new_currents {format %g $c}]] and areas [join $new_areas]; -out FILE keeps the committed table"
    }
}

# The unit pairs of each area: instance sizes or device counts, and WL.
proc mirlaw::unit_pairs {kit device areas} {
    if {[llength $areas] < 2} {
        error "at least two areas are needed, got '$areas'"
    }
    set units {}
    foreach area $areas {
        if {![string is double -strict $area] || $area <= 0} {
            error "an area is a positive number, got '$area'"
        }
        switch [dict get $device kind] {
            pmos - nmos - resistor {
                set width [expr {[dict get $device width] * sqrt($area)}]
                set length [expr {[dict get $device length] * sqrt($area)}]
                if {[dict exists $device lmax] && $length > [dict get $device lmax]} {
                    error "area $area needs L = [format %.2f $length] um, over the model limit of [dict get $device lmax] um"
                }
                lappend units [dict create area $area count 1 \
                    width [format %.4f $width] length [format %.4f $length] \
                    wl [format %.4f [expr {$width * $length}]]]
            }
            pnp - npn {
                if {![string is integer -strict $area]} {
                    error "a bipolar area is a device count, got '$area'"
                }
                lappend units [dict create area $area count $area \
                    wl [format %.4f [expr {$area * [dict get $device emitter_area]}]]]
            }
            default {
                error "unknown device kind [dict get $device kind]"
            }
        }
    }
    return $units
}

# One device instance of a unit, pins given in the kit's order.
proc mirlaw::instance {kit device unit name nodes} {
    set scale [dict get $kit scale]
    set subckt [dict get $device subckt]
    set text ""
    switch [dict get $device kind] {
        pmos - nmos - resistor {
            append text "X$name $nodes $subckt w=[dict get $unit width]$scale l=[dict get $unit length]$scale\n"
        }
        pnp - npn {
            # Separate devices: m or Nx would share one mismatch draw.
            for {set copy 1} {$copy <= [dict get $unit count]} {incr copy} {
                append text "X${name}_$copy $nodes $subckt\n"
            }
        }
    }
    return $text
}

# Pin templates of each kind, in the kit's pin order (MOS d g s b, pnp c b e,
# npn c b e bn, resistor plus minus bulk). The mirror input is a diode whose
# output current runs through ammeter vc between %c and its node; the mirror
# output has its output terminal held at the input's voltage through vm and
# the source e; the offset pair is two diodes fed with equal currents.
namespace eval mirlaw {
    variable templates
}
set mirlaw::templates {
    pmos {input {%c %g vdd vdd} sense {%c %g} output {%d %g vdd vdd} meter {%d %h}
          diode {%n %n vdd vdd} feed {%n 0}}
    nmos {input {%c %g 0 0} sense {%c %g} output {%d %g 0 0} meter {%d %h}
          diode {%n %n 0 0} feed {vdd %n}}
    resistor {input {%c 0 0} sense {%g %c} output {%d 0 0} meter {%d %h}
          diode {%n 0 0} feed {vdd %n}}
    npn {input {%c %g 0 0} sense {%g %c} output {%d %g 0 0} meter {%d %h}
          diode {%n %n 0 0} feed {vdd %n}}
    pnp {input {%c 0 %g} sense {%c 0} output {%d 0 %h} meter {%d 0}
          diode {0 0 %n} feed {vdd %n}}
}

proc mirlaw::pins {device role nodes} {
    variable templates
    return [string map $nodes [dict get $templates [dict get $device kind] $role]]
}

# The unit pairs: a mirror (equal gate or base voltage, output held at the
# input's voltage) and an offset pair (equal current), all fed from one
# master current.
proc mirlaw::pair_netlist {kit device units} {
    set text "vdd vdd 0 [dict get $kit supply]\nimaster 0 nm dc 1e-9\nvsense nm 0 0\n"
    set index 0
    foreach unit $units {
        incr index
        set nodes [list %c c$index %g g$index %d d$index %h h$index]
        append text "* area [dict get $unit area], WL [dict get $unit wl] um2\n"
        append text [instance $kit $device $unit a$index [pins $device input $nodes]]
        append text "vc$index [pins $device sense $nodes] 0\n"
        append text "fa$index [pins $device feed [list %n g$index]] vsense 1\n"
        append text [instance $kit $device $unit b$index [pins $device output $nodes]]
        append text "vm$index [pins $device meter $nodes] 0\ne$index h$index 0 g$index 0 1\n"
        foreach side {p q} {
            set node [list %n $side$index]
            append text [instance $kit $device $unit $side$index [pins $device diode $node]]
            append text "f$side$index [pins $device feed $node] vsense 1\n"
        }
    }
    return $text
}

proc mirlaw::library_lines {kit corner} {
    set text ""
    foreach entry [dict get $kit models $corner] {
        lassign $entry path section
        append text ".lib [kit_path $path] $section\n"
    }
    return $text
}

# Each sample re-parses the models with mc_source, so one process serves
# every sample. Each current of a sample prints one line.
proc mirlaw::mismatch_deck {kit device name units currents samples seed} {
    set text "* mirlaw characterize [dict get $kit name] $name, unit pairs under mismatch\n"
    append text [library_lines $kit mismatch]
    append text [pair_netlist $kit $device $units]
    append text ".control\nset num_threads=1\nsetseed $seed\nrepeat $samples\n"
    append text "mc_source\necho mirlaw sample\nforeach current [join $currents]\n"
    append text "alter imaster dc = \$current\nop\n"
    set fields {}
    for {set index 1} {$index <= [llength $units]} {incr index} {
        append text "let didi$index = 100 * (abs(vm$index#branch) / abs(vc$index#branch) - 1)\n"
        append text "let dv$index = 1000 * (v(q$index) - v(p$index))\n"
        lappend fields "\$&didi$index \$&dv$index"
    }
    append text "echo mirlaw point \$current [join $fields]\ndestroy all\nend\nend\nquit\n.endc\n.end\n"
    return $text
}

# Nominal models: gm/ID of the first unit from a 1 % step of its current.
proc mirlaw::nominal_deck {kit device name units currents} {
    set unit [lindex $units 0]
    set text "* mirlaw characterize [dict get $kit name] $name, gm/ID of the unit\n"
    append text [library_lines $kit nominal]
    append text "vdd vdd 0 [dict get $kit supply]\nimaster 0 nm dc 1e-9\nvsense nm 0 0\n"
    append text [instance $kit $device $unit a [pins $device diode {%n g}]]
    append text "fa [pins $device feed {%n g}] vsense 1\n"
    append text [instance $kit $device $unit b [pins $device diode {%n k}]]
    append text "fb [pins $device feed {%n k}] vsense 1.01\n"
    append text ".control\nset num_threads=1\nforeach current [join $currents]\n"
    append text "alter imaster dc = \$current\nop\nlet gm_id = ln(1.01) / abs(v(k) - v(g))\n"
    append text "echo mirlaw nominal \$current \$&gm_id\ndestroy all\nend\nquit\n.endc\n.end\n"
    return $text
}

# Runs one deck in its folder and returns its output lines. With a sample
# count, prints progress as the samples come.
proc mirlaw::run_ngspice {kit folder name deck samples} {
    global env
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set init [kit_path [dict get $kit spiceinit]]
    if {![file exists $init]} {
        error "the kit's ngspice init file $init is missing"
    }
    file copy -force $init [file join $folder .spiceinit]
    foreach {key value} [dict get $kit environment] {
        set env($key) $value
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }

    set here [pwd]
    cd $folder
    # Messages on stderr come unbuffered and would split the lines on stdout,
    # so they go to a file of their own.
    set pipe [open [list | ngspice -b $name.sp 2> $name.err] r]
    cd $here
    set lines {}
    set count 0
    set step [expr {max(1, $samples / 10)}]
    while {[gets $pipe line] >= 0} {
        lappend lines $line
        if {$line eq "mirlaw sample"} {
            incr count
            if {$samples > 0 && ($count % $step == 0 || $count == $samples)} {
                puts stderr "mirlaw characterize: sample $count of $samples"
            }
        }
    }
    set log [open [file join $folder $name.log] w]
    puts $log [join $lines \n]
    close $log
    if {[catch {close $pipe} problem]} {
        error "ngspice failed on $path: [lindex [split $problem \n] 0] (logs in $folder/$name.log and $name.err)"
    }
    return $lines
}

# Collects the samples per current and area. A line that cannot be read
# leaves its sample out of that point, and a missing sample is never filled.
proc mirlaw::parse_samples {lines currents units samples} {
    set data [dict create]
    foreach current $currents {
        foreach unit $units {
            dict set data $current [dict get $unit wl] [dict create didi {} dv {}]
        }
    }
    set sample 0
    foreach line $lines {
        if {$line eq "mirlaw sample"} {
            incr sample
            continue
        }
        if {![string match "mirlaw point *" $line]} {
            continue
        }
        set fields [lrange $line 2 end]
        set current [match_current [lindex $fields 0] $currents]
        set values [lrange $fields 1 end]
        if {$current eq "" || [llength $values] != 2 * [llength $units]} {
            continue
        }
        foreach unit $units {didi dv} $values {
            if {![string is double -strict $didi] || ![string is double -strict $dv]} {
                continue
            }
            set point [dict get $data $current [dict get $unit wl]]
            dict lappend point didi $didi
            dict lappend point dv $dv
            dict set data $current [dict get $unit wl] $point
        }
    }
    if {$sample != $samples} {
        error "ngspice ran $sample of $samples samples"
    }
    return $data
}

proc mirlaw::match_current {text currents} {
    if {![string is double -strict $text]} {
        return ""
    }
    foreach current $currents {
        if {abs($text - $current) <= 1e-6 * $current} {
            return $current
        }
    }
    return ""
}

proc mirlaw::parse_nominal {lines currents} {
    set result [dict create]
    foreach line $lines {
        if {[string match "mirlaw nominal *" $line]} {
            lassign [lrange $line 2 end] text value
            set current [match_current $text $currents]
            if {$current ne "" && [string is double -strict $value]} {
                dict set result $current $value
            }
        }
    }
    foreach current $currents {
        if {![dict exists $result $current]} {
            error "no nominal gm/ID at [format %g $current] A"
        }
    }
    return $result
}

proc mirlaw::ngspice_version {} {
    catch {exec ngspice -v} output
    if {[regexp {(ngspice-[0-9A-Za-z.+-]+)} $output -> version]} {
        return $version
    }
    error "cannot read the ngspice version"
}

proc mirlaw::write_table {path command table} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# Generated by mirlaw characterize: $command"
    dict for {key value} $table {
        if {$key ne "currents"} {
            puts $handle [list $key $value]
        }
    }
    puts $handle "currents \{"
    dict for {current entry} [dict get $table currents] {
        puts $handle "    [format %g $current] \{"
        dict for {key value} $entry {
            puts $handle "        [list $key $value]"
        }
        puts $handle "    \}"
    }
    puts $handle "\}"
    close $handle
}

# A table as a dict. A missing or garbled table, or any value that is not a
# number where one belongs, is an error.
proc mirlaw::read_table {path} {
    if {![file exists $path]} {
        error "coefficient table $path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set body [regsub -all -line {^#.*$} $text ""]
    if {[catch {dict size $body}]} {
        error "coefficient table $path is garbled"
    }
    foreach key {kit device samples units currents} {
        if {![dict exists $body $key]} {
            error "coefficient table $path is garbled, it has no $key"
        }
    }
    set samples [dict get $body samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "coefficient table $path: samples is '$samples', not an integer of at least 2"
    }
    if {[catch {check_table_body [dict get $body units] [dict get $body currents]} problem]} {
        error "coefficient table $path: $problem"
    }
    return $body
}

proc mirlaw::check_table_body {units currents} {
    if {[catch {llength $units}]} {
        error "units is garbled"
    }
    foreach unit $units {
        check_record units "" $unit {area wl} {area wl}
    }
    if {[catch {dict size $currents}] || [dict size $currents] == 0} {
        error "currents is garbled or empty"
    }
    dict for {current entry} $currents {
        if {![is_positive $current]} {
            error "the current '$current' is not a positive number"
        }
        set where "at $current A"
        check_record "" $where $entry {gm_id didi dv points} {gm_id}
        foreach figure {didi dv} {
            check_record $figure $where [dict get $entry $figure] {A intercept residual} {A}
        }
        if {[catch {llength [dict get $entry points]}]} {
            error "points $where is garbled"
        }
        foreach point [dict get $entry points] {
            check_record point $where $point {area didi_sigma dv_sigma} {area didi_sigma dv_sigma}
        }
    }
}

# A dict of numbers that holds the keys required, positive at the keys named.
proc mirlaw::check_record {label where record required positive} {
    if {[catch {dict size $record}]} {
        error "[string trim "$label $where"] is garbled: $record"
    }
    foreach key $required {
        if {![dict exists $record $key]} {
            error "[string trim "$label $where"] has no $key"
        }
    }
    dict for {key value} $record {
        if {$key in {didi dv points left_out}} {
            continue
        }
        set name [string trim "$label $key $where"]
        if {![is_number $value]} {
            error "$name is not a number: '$value'"
        }
        if {$key in $positive && $value <= 0} {
            error "$name must be positive, got '$value'"
        }
    }
}

# Holds a short run against a committed table: at every current and area,
# the ratio of the two sigmas must lie in the interval that sampling alone
# gives at the given confidence (both sample counts counted). Returns one
# row per point and figure, and whether all rows pass.
proc mirlaw::compare_tables {committed short {confidence 0.99}} {
    set rows {}
    set pass 1
    lassign [sigma_interval [dict get $short samples] $confidence] short_low short_high
    lassign [sigma_interval [dict get $committed samples] $confidence] long_low long_high
    set low [expr {$short_low / $long_high}]
    set high [expr {$short_high / $long_low}]
    dict for {current entry} [dict get $short currents] {
        set match ""
        foreach key [dict keys [dict get $committed currents]] {
            if {abs($key - $current) <= 1e-6 * $current} {
                set match $key
            }
        }
        if {$match eq ""} {
            error "the committed table has no current [format %g $current]"
        }
        set reference [dict get $committed currents $match points]
        foreach point [dict get $entry points] {
            set found ""
            foreach candidate $reference {
                if {abs([dict get $candidate area] - [dict get $point area]) < 1e-6} {
                    set found $candidate
                }
            }
            if {$found eq ""} {
                error "the committed table has no area [dict get $point area] at [format %g $current] A"
            }
            foreach figure {didi dv} {
                set ratio [expr {[dict get $point ${figure}_sigma] / [dict get $found ${figure}_sigma]}]
                set ok [expr {$ratio >= $low && $ratio <= $high}]
                set pass [expr {$pass && $ok}]
                lappend rows [list [format %g $current] [dict get $point area] $figure $ratio $ok]
            }
        }
    }
    return [dict create pass $pass low $low high $high rows $rows]
}
