package ifneeded mirlaw 0.1 [list source [file join $dir mirlaw.tcl]]
