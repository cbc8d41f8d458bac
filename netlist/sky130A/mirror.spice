* mirror, typed out by netlist/cells.tcl from layout/sky130A.tcl
.subckt mirror G A B VREF VDD
XMP1_1 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP1_2 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP1_3 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP1_4 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP2_1 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP2_2 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP2_3 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP2_4 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP3_1 VREF G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP3_2 VREF G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP3_3 VREF G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMP3_4 VREF G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMD_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
XMD_2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=20.0
.ends
