v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cap_array"
template="name=X1"}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 20 -40 20 40 {}
L 4 20 40 -20 40 {}
L 4 -20 40 -20 -40 {}
L 7 40 -20 20 -20 {}
B 5 37.5 -22.5 42.5 -17.5 {name=p dir=inout}
T {p} 5 -32 0 0 0.2 0.2 {}
L 7 40 20 20 20 {}
B 5 37.5 17.5 42.5 22.5 {name=n dir=inout}
T {n} 5 8 0 0 0.2 0.2 {}
T {@name} -18 -56 0 0 0.25 0.25 {}
