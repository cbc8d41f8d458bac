v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bjt_array"
template="name=X1"}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
T {Q1 : Q2} -35 -25 0 0 0.2 0.2 {}
T {1 : 8} -20 0 0 0 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=E1 dir=inout}
T {E1} -16 -74 0 0 0.15 0.15 {}
B 5 17.5 -62.5 22.5 -57.5 {name=E2 dir=inout}
T {E2} 24 -74 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 4 46 0 0 0.15 0.15 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
