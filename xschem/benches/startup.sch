v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup bench, typed out by xschem/benches/benches.tcl} 0 -120 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="dc \\\{vdd\\\} pwl(0 0 \\\{tramp\\\} \\\{vdd\\\})"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {banba.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 160 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 160 20 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vref}
C {code.sym} 0 120 0 0 {name=control only_toplevel=false value="
.param tramp=10u ns=1 tguess=0
.nodeset v(xdut.g)=\\\{ns*(vdd-1.6)\\\} v(xdut.x)=\\\{ns*(0.93 + -0.0011 * tguess)\\\} v(xdut.y)=\\\{ns*(0.935 + -0.0011 * tguess)\\\} v(xdut.a)=\\\{ns*(0.707 + -0.00197 * tguess)\\\} v(xdut.b)=\\\{ns*(0.707 + -0.00197 * tguess)\\\} v(xdut.at)=\\\{ns*(0.608 + -0.00168 * tguess)\\\} v(xdut.bt)=\\\{ns*(0.608 + -0.00168 * tguess)\\\} v(xdut.e2)=\\\{ns*(0.657 + -0.00213 * tguess)\\\} v(xdut.t)=\\\{ns*(1.63 + -0.0036 * tguess)\\\} v(xdut.s5)=\\\{ns*(0.017)\\\} v(xdut.tb)=\\\{ns*(vdd-1.0 + 0.0019 * tguess)\\\} v(xdut.nb)=\\\{ns*(0.778 + -0.0016 * tguess)\\\} v(xdut.sn)=\\\{ns*(1.4 + -0.0004 * tguess)\\\} v(xdut.sd)=\\\{ns*(0)\\\} v(xdut.su1)=\\\{ns*(vdd-0.8)\\\} v(xdut.su2)=\\\{ns*(vdd-0.4)\\\} v(xdut.sh)=\\\{ns*(1.4 + -0.0012 * tguess)\\\}
.option reltol=1e-5
.control
alterparam tguess = $temp
reset
set num_threads=1
optran 1 1 1 1e-12 1e-11 0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + (v(vref) lt 0.54) + (v(vref) gt 0.66) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
optran 0 1 1 1e-12 1e-11 0
option gmin=1e-15
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + (v(vref) lt 0.54) + (v(vref) gt 0.66) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
if out > 0
option gmin=1e-12 gminsteps=0
op
let out = 1
let out = (v(xdut.a) lt -0.1) + (v(xdut.a) gt v(vdd) + 0.1) + (v(xdut.b) lt -0.1) + (v(xdut.b) gt v(vdd) + 0.1) + (v(xdut.e2) lt -0.1) + (v(xdut.e2) gt v(vdd) + 0.1) + (v(xdut.at) lt -0.1) + (v(xdut.at) gt v(vdd) + 0.1) + (v(xdut.bt) lt -0.1) + (v(xdut.bt) gt v(vdd) + 0.1) + (v(xdut.g) lt -0.1) + (v(xdut.g) gt v(vdd) + 0.1) + (v(xdut.nb) lt -0.1) + (v(xdut.nb) gt v(vdd) + 0.1) + (v(xdut.tb) lt -0.1) + (v(xdut.tb) gt v(vdd) + 0.1) + (v(xdut.t) lt -0.1) + (v(xdut.t) gt v(vdd) + 0.1) + (v(xdut.y) lt -0.1) + (v(xdut.y) gt v(vdd) + 0.1) + (v(xdut.x) lt -0.1) + (v(xdut.x) gt v(vdd) + 0.1) + (v(xdut.s5) lt -0.1) + (v(xdut.s5) gt v(vdd) + 0.1) + (v(xdut.sn) lt -0.1) + (v(xdut.sn) gt v(vdd) + 0.1) + (v(xdut.su1) lt -0.1) + (v(xdut.su1) gt v(vdd) + 0.1) + (v(xdut.su2) lt -0.1) + (v(xdut.su2) gt v(vdd) + 0.1) + (v(xdut.sd) lt -0.1) + (v(xdut.sd) gt v(vdd) + 0.1) + (v(xdut.sh) lt -0.1) + (v(xdut.sh) gt v(vdd) + 0.1) + (v(vref) lt -0.1) + (v(vref) gt v(vdd) + 0.1) + (v(vref) lt 0.54) + (v(vref) gt 0.66) + ((v(xdut.b) - v(xdut.e2)) lt 8.959620109344263e-5 * ($temp + 273.15)) + (abs(v(xdut.at) - v(xdut.bt)) gt 0.02)
end
option gmin=1e-12 gminsteps=10
end
if out > 0
echo mirlaw: the operating point is outside the rails, 10 % from the design VREF or off the real state of the core
quit 1
end
let vdc = v(vref)
set vdc = \\\"$&vdc\\\"
alterparam ns = 0
reset
tran 0.1u 200u 0 0.1u uic
let outside = abs(v(vref) - $vdc) gt 0.01 * $vdc
let t_settle_us = maximum(time * outside) * 1e6
meas tran v100 find v(vref) at=100u
let zero_err_pct = abs(v100 / $vdc - 1) * 100
let vref_peak_v = maximum(v(vref))
echo mirlaw case ramp
print t_settle_us zero_err_pct vref_peak_v
alterparam tramp = 1e-7
alterparam ns = 0
reset
tran 0.1u 200u 0 0.1u uic
let outside = abs(v(vref) - $vdc) gt 0.01 * $vdc
let t_settle_us = maximum(time * outside) * 1e6
meas tran v100 find v(vref) at=100u
let zero_err_pct = abs(v100 / $vdc - 1) * 100
let vref_peak_v = maximum(v(vref))
echo mirlaw case zero
print t_settle_us zero_err_pct vref_peak_v
.endc
"}
