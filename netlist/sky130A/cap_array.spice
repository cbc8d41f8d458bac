* cap_array, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt cap_array p n
XC1 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC2 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC3 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC4 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC5 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC6 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC7 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
XC8 p n sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79
.ends
