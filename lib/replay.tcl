# REPLAYED SIMULATIONS
# size can replay results that an earlier run recorded, each keyed by the
# SHA-256 of all that the simulation reads: a deck's text with the kit's
# ngspice init file, or for a bench through signoff the bench, its corners
# and the text of every file of the tree and of the project that it reads.
# A simulation whose key is not in the record runs as usual. With -record,
# size writes every result of its run to a new record. The record holds
# one line per result, a Tcl list of the key and the result.

namespace eval mirlaw {
    variable replay [dict create entries {} record "" hits 0 runs 0 written {}]
}

# Reads a record for replay and, where record is given, starts a new one;
# "" leaves either off. A record with a line that is not a key and a value
# is refused.
proc mirlaw::replay_start {replay_path record_path} {
    variable replay
    set entries [dict create]
    if {$replay_path ne ""} {
        if {![file exists $replay_path]} {
            error "replay record $replay_path does not exist"
        }
        set handle [open $replay_path]
        set number 0
        while {[gets $handle line] >= 0} {
            incr number
            if {[string match "#*" $line] || [string trim $line] eq ""} {
                continue
            }
            if {[catch {llength $line} count] || $count != 2 || ![regexp {^[0-9a-f]{64}$} [lindex $line 0]]} {
                close $handle
                error "replay record $replay_path, line $number: not a key and a result"
            }
            dict set entries [lindex $line 0] [lindex $line 1]
        }
        close $handle
    }
    if {$record_path ne ""} {
        file mkdir [file dirname $record_path]
        set handle [open $record_path w]
        puts $handle "# Results of one size run, keyed by the SHA-256 of what each simulation reads;"
        puts $handle "# written by mirlaw size -record (lib/replay.tcl), replayed by -replay."
        close $handle
    }
    set replay [dict create entries $entries record $record_path hits 0 runs 0 written {}]
}

# Clears the replay, so that everything simulates and nothing is recorded
proc mirlaw::replay_stop {} {
    variable replay
    set counts [list [dict get $replay hits] [dict get $replay runs]]
    set replay [dict create entries {} record "" hits 0 runs 0 written {}]
    return $counts
}

# sha256sum of coreutils, about three hundred times faster than the Tcl
# package on a deck of 1 MB, hashes the UTF-8 bytes of the text. With no
# record to read or write, nothing is hashed and the key is empty.
proc mirlaw::replay_key {parts} {
    variable replay
    if {[dict size [dict get $replay entries]] == 0 && [dict get $replay record] eq ""} {
        return ""
    }
    if {[auto_execok sha256sum] eq ""} {
        error "sha256sum is not installed"
    }
    set text [encoding convertto utf-8 [join $parts \n\x1e\n]]
    set handle [open |[list sha256sum -] r+]
    fconfigure $handle -translation binary
    puts -nonewline $handle $text
    chan close $handle write
    set digest [lindex [read $handle] 0]
    close $handle
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "sha256sum gave '$digest'"
    }
    return $digest
}

# The recorded result of a key into the variable named by target: 1 if
# replayed, else 0, and the caller simulates.
proc mirlaw::replay_get {key target} {
    variable replay
    upvar 1 $target result
    if {$key ne "" && [dict exists $replay entries $key]} {
        set result [dict get $replay entries $key]
        dict incr replay hits
        return 1
    }
    dict incr replay runs
    return 0
}

# Keeps a result in the record being written, if any, once for each key
proc mirlaw::replay_put {key result} {
    variable replay
    set path [dict get $replay record]
    if {$key ne "" && $path ne "" && ![dict exists $replay written $key]} {
        dict set replay written $key 1
        set handle [open $path a]
        puts $handle [list $key $result]
        close $handle
    }
}

# A deck's output lines without ngspice's own chatter, which no reader of
# size parses: blank lines, notes, the circuit's title, scale and solver
# messages, analysis headers and the closing line
proc mirlaw::replay_lines {lines} {
    set pattern {^(\s*|Note: .*|Circuit: .*|option SCALE: .*|Doing analysis at .*|Using SPARSE .*|No\. of Data Rows : .*|\s*Reference value : .*|ngspice-[0-9]+ done)$}
    return [lsearch -all -inline -not -regexp $lines $pattern]
}

# The text of a file for a key, or a mark that it is missing
proc mirlaw::replay_file_text {path} {
    if {![file exists $path]} {
        return "missing $path"
    }
    set handle [open $path]
    fconfigure $handle -translation binary
    set text [read $handle]
    close $handle
    return $text
}
