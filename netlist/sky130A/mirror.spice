* mirror, typed out by netlist/cells.tcl from layout/sky130A_sizes.tcl
.subckt mirror G A B VREF VDD
XMP1_1_1 A G MP1_1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_1_2 MP1_1_1 G MP1_1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_1_3 MP1_1_2 G MP1_1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_1_4 MP1_1_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_2_1 A G MP1_2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_2_2 MP1_2_1 G MP1_2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_2_3 MP1_2_2 G MP1_2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_2_4 MP1_2_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_3_1 A G MP1_3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_3_2 MP1_3_1 G MP1_3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_3_3 MP1_3_2 G MP1_3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_3_4 MP1_3_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_4_1 A G MP1_4_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_4_2 MP1_4_1 G MP1_4_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_4_3 MP1_4_2 G MP1_4_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP1_4_4 MP1_4_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_1_1 B G MP2_1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_1_2 MP2_1_1 G MP2_1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_1_3 MP2_1_2 G MP2_1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_1_4 MP2_1_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_2_1 B G MP2_2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_2_2 MP2_2_1 G MP2_2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_2_3 MP2_2_2 G MP2_2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_2_4 MP2_2_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_3_1 B G MP2_3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_3_2 MP2_3_1 G MP2_3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_3_3 MP2_3_2 G MP2_3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_3_4 MP2_3_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_4_1 B G MP2_4_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_4_2 MP2_4_1 G MP2_4_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_4_3 MP2_4_2 G MP2_4_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP2_4_4 MP2_4_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_1_1 VREF G MP3_1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_1_2 MP3_1_1 G MP3_1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_1_3 MP3_1_2 G MP3_1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_1_4 MP3_1_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_2_1 VREF G MP3_2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_2_2 MP3_2_1 G MP3_2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_2_3 MP3_2_2 G MP3_2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_2_4 MP3_2_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_3_1 VREF G MP3_3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_3_2 MP3_3_1 G MP3_3_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_3_3 MP3_3_2 G MP3_3_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_3_4 MP3_3_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_4_1 VREF G MP3_4_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_4_2 MP3_4_1 G MP3_4_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_4_3 MP3_4_2 G MP3_4_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMP3_4_4 MP3_4_3 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_4 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_5 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_6 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_7 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_8 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_9 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_10 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_11 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
XMD_12 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.58 l=20.0
.ends
