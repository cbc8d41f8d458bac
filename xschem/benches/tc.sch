v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tc bench, typed out by xschem/benches/benches.tcl} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\\\{vdd\\\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {banba.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 160 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 160 20 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vref}
C {code.sym} 0 120 0 0 {name=control only_toplevel=false value="
.param tguess=0
.nodeset v(xdut.g)=\\\{vdd-1.6\\\} v(xdut.x)=\\\{0.93 + -0.0011 * tguess\\\} v(xdut.y)=\\\{0.935 + -0.0011 * tguess\\\} v(xdut.a)=\\\{0.707 + -0.00197 * tguess\\\} v(xdut.b)=\\\{0.707 + -0.00197 * tguess\\\} v(xdut.at)=\\\{0.608 + -0.00168 * tguess\\\} v(xdut.bt)=\\\{0.608 + -0.00168 * tguess\\\} v(xdut.e2)=\\\{0.657 + -0.00213 * tguess\\\} v(xdut.t)=\\\{1.63 + -0.0036 * tguess\\\} v(xdut.s5)=0.017 v(xdut.tb)=\\\{vdd-1.0 + 0.0019 * tguess\\\} v(xdut.nb)=\\\{0.778 + -0.0016 * tguess\\\} v(xdut.sn)=\\\{1.4 + -0.0004 * tguess\\\} v(xdut.sd)=0 v(xdut.su1)=\\\{vdd-0.8\\\} v(xdut.su2)=\\\{vdd-0.4\\\} v(xdut.sh)=\\\{1.4 + -0.0012 * tguess\\\}
.option reltol=1e-5
.control
set num_threads=1
let vrefs = vector(34)
let index = 0
let bad = 0
foreach temperature -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
alterparam tguess = $temperature
reset
set num_threads=1
optran 1 1 1 1e-12 1e-11 0
option temp = $temperature
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temperature + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
optran 0 1 1 1e-12 1e-11 0
option gmin=1e-15
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temperature + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
option gmin=1e-12 gminsteps=0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temperature + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
end
option gmin=1e-12 gminsteps=10
end
if out > 0
let bad = bad + 1
echo mirlaw: outside the rails or off the real state of the core at $temperature C
else
let vrefs[index] = v(vref)
end
let index = index + 1
end
if bad > 0
quit 1
end
let tc_ppm = (maximum(vrefs) - minimum(vrefs)) / mean(vrefs) / 165 * 1e6
print tc_ppm
.endc
"}
