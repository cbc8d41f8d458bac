v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sky130_fd_pr__cap_mim_m3_1 w=@W_sky130 l=@L_sky130"
template="name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u"}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 0 5 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
T {@name} -30 -50 0 0 0.2 0.2 {}
T {@W_sky130/@L_sky130} 25 -12 0 0 0.15 0.15 {}
