* cap_array, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt cap_array p n
XC1A n p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC1B p n sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24
XC2A n p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC2B p n sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24
XC3A n p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC3B p n sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24
XC4A n p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC4B p n sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24
XC5A n p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XC5B p n sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24
.ends
