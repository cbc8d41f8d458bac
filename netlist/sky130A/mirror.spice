* mirror, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt mirror G A B VREF VDD
XMP1_1_1 A G MP1_1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_1_2 MP1_1_1 G MP1_1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_1_3 MP1_1_2 G MP1_1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_1_4 MP1_1_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_2_1 A G MP1_2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_2_2 MP1_2_1 G MP1_2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_2_3 MP1_2_2 G MP1_2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP1_2_4 MP1_2_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_1_1 B G MP2_1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_1_2 MP2_1_1 G MP2_1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_1_3 MP2_1_2 G MP2_1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_1_4 MP2_1_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_2_1 B G MP2_2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_2_2 MP2_2_1 G MP2_2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_2_3 MP2_2_2 G MP2_2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP2_2_4 MP2_2_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_1_1 VREF G MP3_1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_1_2 MP3_1_1 G MP3_1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_1_3 MP3_1_2 G MP3_1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_1_4 MP3_1_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_2_1 VREF G MP3_2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_2_2 MP3_2_1 G MP3_2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_2_3 MP3_2_2 G MP3_2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMP3_2_4 MP3_2_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMD_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
XMD_2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.11 l=20.0
.ends
