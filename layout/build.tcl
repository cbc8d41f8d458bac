# Run by Magic: magic -dnull -noconsole -rcfile KIT.magicrc layout/build.tcl
# with MIRLAW_KIT, MIRLAW_CELL and MIRLAW_OUT in the environment.

set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]
source [file join $here $env(MIRLAW_KIT).tcl]

proc build {cellname folder} {
    set sizes $mirlaw::sizes
    switch $cellname {
        bjt_array {
            mirlaw::bjt_array bjt_array [dict get $sizes bjt_units] $folder
        }
        mirror {
            mirlaw::mirror mirror [dict get $sizes mirror_width] [dict get $sizes mirror_length] \
                [dict get $sizes mirror_fingers] [dict get $sizes mirror_segments] $folder \
                [dict get $sizes mirror_rows]
        }
        default {
            error "unknown cell $cellname"
        }
    }
}

# Magic exits 0 after a script error, so the error is turned into a status.
if {[catch {build $env(MIRLAW_CELL) $env(MIRLAW_OUT)} problem]} {
    puts stderr "build: $problem"
    exit 1
}
quit -noprompt
