v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mirror"
template="name=X1"}
V {}
S {}
E {}
L 4 -20 -60 20 -60 {}
L 4 20 -60 20 60 {}
L 4 20 60 -20 60 {}
L 4 -20 60 -20 -60 {}
L 7 -40 -40 -20 -40 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=G dir=inout}
T {G} -17 -52 0 0 0.2 0.2 {}
L 7 40 -40 20 -40 {}
B 5 37.5 -42.5 42.5 -37.5 {name=A dir=inout}
T {A} 5 -52 0 0 0.2 0.2 {}
L 7 40 -20 20 -20 {}
B 5 37.5 -22.5 42.5 -17.5 {name=B dir=inout}
T {B} 5 -32 0 0 0.2 0.2 {}
L 7 40 0 20 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=VREF dir=inout}
T {VREF} 5 -12 0 0 0.2 0.2 {}
L 7 40 20 20 20 {}
B 5 37.5 17.5 42.5 22.5 {name=VDD dir=inout}
T {VDD} 5 8 0 0 0.2 0.2 {}
T {@name} -18 -76 0 0 0.25 0.25 {}
