v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist nstack w=@W_sky130"
template="name=X1 W_sky130=1 W_sg13g2=1u"}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 -10 -15 -10 15 {}
L 4 0 -20 0 20 {}
L 4 0 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 0 20 20 20 {}
L 4 20 20 20 30 {}
L 4 0 0 20 0 {}
L 4 3 -20 3 20 {}
T {stack} -30 18 0 0 0.15 0.15 {}
L 4 8 16 14 20 {}
L 4 8 24 14 20 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=inout}
T {@name} -30 -50 0 0 0.2 0.2 {}
T {w=@W_sky130} 25 -12 0 0 0.15 0.15 {}
