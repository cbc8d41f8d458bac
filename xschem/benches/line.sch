v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line bench, typed out by xschem/benches/benches.tcl} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\\\{vdd\\\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {banba.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 160 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 160 20 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vref}
C {code.sym} 0 120 0 0 {name=control only_toplevel=false value="
.nodeset v(xdut.g)=\\\{vdd-1.6\\\} v(xdut.x)=0.93 v(xdut.y)=0.935 v(xdut.a)=0.707 v(xdut.b)=0.707 v(xdut.at)=0.608 v(xdut.bt)=0.608 v(xdut.e2)=0.657 v(xdut.t)=1.63 v(xdut.s5)=0.017 v(xdut.tb)=\\\{vdd-1.0\\\} v(xdut.nb)=0.778 v(xdut.sn)=1.4 v(xdut.sd)=0 v(xdut.su1)=\\\{vdd-0.8\\\} v(xdut.su2)=\\\{vdd-0.4\\\} v(xdut.sh)=1.4
.option reltol=1e-5
.control
set num_threads=1
let vrefs = vector(17)
let index = 0
let bad = 0
while index < 17
let supply = 2.0 + 0.1 * index
alterparam vdd = $&supply
reset
set num_threads=1
optran 0 1 1 1e-12 1e-11 0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt supply + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt supply + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt supply + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt supply + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt supply + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt supply + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt supply + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt supply + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt supply + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt supply + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt supply + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt supply + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt supply + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt supply + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt supply + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt supply + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt supply + 0.1) + (v(vref) lt -0.1) + (v(vref) gt supply + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
optran 0 1 1 1e-12 1e-11 0
option gmin=1e-15
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt supply + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt supply + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt supply + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt supply + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt supply + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt supply + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt supply + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt supply + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt supply + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt supply + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt supply + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt supply + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt supply + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt supply + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt supply + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt supply + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt supply + 0.1) + (v(vref) lt -0.1) + (v(vref) gt supply + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
option gmin=1e-12 gminsteps=0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt supply + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt supply + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt supply + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt supply + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt supply + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt supply + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt supply + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt supply + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt supply + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt supply + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt supply + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt supply + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt supply + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt supply + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt supply + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt supply + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt supply + 0.1) + (v(vref) lt -0.1) + (v(vref) gt supply + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
end
option gmin=1e-12 gminsteps=10
end
if out > 0
let bad = bad + 1
echo mirlaw: outside the rails or off the real state of the core at $&supply V
else
let vrefs[index] = v(vref)
end
let index = index + 1
end
if bad > 0
quit 1
end
let reg_mv_per_v = (maximum(vrefs) - minimum(vrefs)) / 1.6 * 1e3
print reg_mv_per_v
.endc
"}
