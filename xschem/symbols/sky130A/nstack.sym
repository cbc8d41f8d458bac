v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist nstack w=@W_sky130"
template="name=X1 W_sky130=1 W_sg13g2=1u"}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 20 -40 20 40 {}
L 4 20 40 -20 40 {}
L 4 -20 40 -20 -40 {}
L 7 40 -20 20 -20 {}
B 5 37.5 -22.5 42.5 -17.5 {name=d dir=inout}
T {d} 5 -32 0 0 0.2 0.2 {}
L 7 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=g dir=inout}
T {g} -17 -12 0 0 0.2 0.2 {}
L 7 40 20 20 20 {}
B 5 37.5 17.5 42.5 22.5 {name=s dir=inout}
T {s} 5 8 0 0 0.2 0.2 {}
L 7 40 0 20 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
T {b} 5 -12 0 0 0.2 0.2 {}
T {@name} -18 -56 0 0 0.25 0.25 {}
