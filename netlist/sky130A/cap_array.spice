* cap_array, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt cap_array p n
XC1 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
XC2 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
XC3 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
XC4 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
XC5 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
XC6 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
XC7 p n sky130_fd_pr__cap_mim_m3_1 w=29.72 l=29.72
.ends
