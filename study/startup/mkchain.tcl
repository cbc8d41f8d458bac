# tclsh mkchain.tcl NAME N : a pfet chain subckt "NAME d g s b" of N 0.42/20 segments
lassign $argv name n
set t ".subckt $name d g s b\n"
set node s
for {set i 1} {$i <= $n} {incr i} {
    set next [expr {$i == $n ? "d" : "c$i"}]
    append t "X$i $next g $node b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20\n"
    set node $next
}
append t ".ends\n"
puts -nonewline $t
