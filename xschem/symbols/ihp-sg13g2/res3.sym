v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist rppd w=@W_sg13g2 l=@L_sg13g2"
template="name=X1 W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u"}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 -20 8 -16 {}
L 4 8 -16 -8 -8 {}
L 4 -8 -8 8 0 {}
L 4 8 0 -8 8 {}
L 4 -8 8 8 16 {}
L 4 8 16 0 20 {}
L 4 0 20 0 30 {}
L 4 -20 0 -12 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=b dir=inout}
T {@name} -30 -50 0 0 0.2 0.2 {}
T {@W_sg13g2/@L_sg13g2} 25 -12 0 0 0.15 0.15 {}
