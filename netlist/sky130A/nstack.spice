* nstack, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt nstack d g s b w=1
X1 d g m1 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=20.0
X2 m1 g m2 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=20.0
X3 m2 g m3 b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=20.0
X4 m3 g s b sky130_fd_pr__nfet_g5v0d10v5 w={w} l=20.0
.ends
