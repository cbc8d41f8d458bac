# THE LISTED MISSES
# tests/all.tcl fails on a mirlaw:miss row whose test did not run or passed.

source [file join $::root tests misses.tcl]

test misses-read {the miss rows of a pending text, without the locked wildcard} -body {
    mirlaw_misses "mirlaw:miss:*   each failing test\nmirlaw:miss:a-b  why\nbanba_sky130:drc  no layout\n mirlaw:miss:c  indented"
} -result a-b

test misses-stale-none {a listed test that ran and failed is not stale} -body {
    mirlaw_stale_misses {a b} {a b c} {b a}
} -result {}

test misses-stale-passed {a listed test that passed is stale} -body {
    mirlaw_stale_misses {a b} {a b} {a}
} -result b

test misses-stale-absent {a listed name that no test carries is stale, in either order} -body {
    list [mirlaw_stale_misses {a b} {b} {b}] [mirlaw_stale_misses {b a} {b} {b}]
} -result {a a}
