v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mirror"
template="name=X1"}
V {}
S {}
E {}
L 4 -180 -60 180 -60 {}
L 4 180 -60 180 60 {}
L 4 180 60 -180 60 {}
L 4 -180 60 -180 -60 {}
L 4 0 -80 0 -60 {}
L 4 -200 0 -180 0 {}
L 4 -160 60 -160 80 {}
L 4 0 60 0 80 {}
L 4 160 60 160 80 {}
T {MP1} -175 30 0 0 0.2 0.2 {}
T {MP2} -15 30 0 0 0.2 0.2 {}
T {MP3} 145 30 0 0 0.2 0.2 {}
T {mirror row} -40 -20 0 0 0.25 0.25 {}
B 5 -202.5 -2.5 -197.5 2.5 {name=G dir=inout}
T {G} -196 -14 0 0 0.15 0.15 {}
B 5 -162.5 77.5 -157.5 82.5 {name=A dir=inout}
T {A} -156 66 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=B dir=inout}
T {B} 4 66 0 0 0.15 0.15 {}
B 5 157.5 77.5 162.5 82.5 {name=VREF dir=inout}
T {VREF} 164 66 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 4 -94 0 0 0.15 0.15 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
