v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cap_array"
template="name=X1"}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 0 5 0 30 {}
T {array} 18 -6 0 0 0.15 0.15 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=n dir=inout}
T {@name} -30 -50 0 0 0.2 0.2 {}
