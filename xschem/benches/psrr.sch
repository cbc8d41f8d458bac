v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psrr bench, typed out by xschem/benches/benches.tcl} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\\\{vdd\\\} ac 1"}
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
optran 1 1 1 1e-12 1e-11 0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
optran 0 1 1 1e-12 1e-11 0
option gmin=1e-15
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
option gmin=1e-12 gminsteps=0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
end
end
if out > 0
echo mirlaw: the operating point stays outside the rails or off the real state
quit 1
end
ac lin 1 1e3 1e3
let psrr_1k_db = -db(v(vref))
if psrr_1k_db > -1e3
print psrr_1k_db
else
echo mirlaw: no supply rejection figure
quit 1
end
.endc
"}
