v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=label
format="*.alias @lab"
template="name=l1 lab=VDD"}
V {}
S {}
E {}
L 4 0 0 0 -10 {}
L 4 -10 -10 10 -10 {}
T {@lab} -10 -28 0 0 0.2 0.2 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
