* bjt_array, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt bjt_array E1 E2 VSS
XQ1_1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
