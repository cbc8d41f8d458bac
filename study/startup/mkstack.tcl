# Study helper: tclsh mkstack.tcl NAME TYPE N [WIDTH] types out a stack
# "NAME d g s b w=WIDTH" of N segments of 20 um (TYPE p or n).
lassign $argv name type n width
if {$width eq ""} { set width 1 }
set dev [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
set t ".subckt $name d g s b w=$width\n"
set node d
for {set i 1} {$i <= $n} {incr i} {
    set next [expr {$i == $n ? "s" : "m$i"}]
    append t "X$i $node g $next b $dev w=\{w\} l=20.0\n"
    set node $next
}
append t ".ends\n"
puts -nonewline $t
