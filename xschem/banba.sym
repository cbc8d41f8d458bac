v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist banba"
template="name=xdut"}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 20 -40 20 40 {}
L 4 20 40 -20 40 {}
L 4 -20 40 -20 -40 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 40 0 20 0 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VDD dir=inout}
T {VDD} -36 -34 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VSS dir=inout}
T {VSS} -36 6 0 0 0.15 0.15 {}
B 5 37.5 -2.5 42.5 2.5 {name=VREF dir=inout}
T {VREF} 44 -14 0 0 0.15 0.15 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
