v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=GND}
C {banba.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 160 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 160 20 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vref}
C {code_shown.sym} 0 120 0 0 {name=control only_toplevel=false value="
.nodeset v(xdut.g)=\\\{vdd-1.5\\\} v(xdut.x)=0.9 v(xdut.y)=0.75 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.at)=0.53 v(xdut.bt)=0.53 v(xdut.e2)=0.54 v(xdut.t)=1.6 v(xdut.s5)=0.15 v(xdut.tb)=\\\{vdd-0.9\\\} v(xdut.nb)=0.75 v(xdut.sn)=1.1 v(xdut.sd)=0
.control
set num_threads=1
let vrefs = vector(34)
let index = 0
let bad = 0
foreach temperature -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
option temp = $temperature
op
let worst = abs(v(xdut.a)) + abs(v(xdut.b)) + abs(v(xdut.at)) + abs(v(xdut.bt)) + abs(v(xdut.e2)) + abs(v(xdut.s5)) + abs(v(xdut.x)) + abs(v(xdut.y)) + abs(v(xdut.g)) + abs(v(xdut.t)) + abs(v(xdut.sn)) + abs(v(xdut.tb)) + abs(v(xdut.nb))
if worst > 100
option gminsteps=0
op
let worst = abs(v(xdut.a)) + abs(v(xdut.b)) + abs(v(xdut.at)) + abs(v(xdut.bt)) + abs(v(xdut.e2)) + abs(v(xdut.s5)) + abs(v(xdut.x)) + abs(v(xdut.y)) + abs(v(xdut.g)) + abs(v(xdut.t)) + abs(v(xdut.sn)) + abs(v(xdut.tb)) + abs(v(xdut.nb))
option gminsteps=1
end
if worst > 100
option gminsteps=0 srcsteps=0
op
let worst = abs(v(xdut.a)) + abs(v(xdut.b)) + abs(v(xdut.at)) + abs(v(xdut.bt)) + abs(v(xdut.e2)) + abs(v(xdut.s5)) + abs(v(xdut.x)) + abs(v(xdut.y)) + abs(v(xdut.g)) + abs(v(xdut.t)) + abs(v(xdut.sn)) + abs(v(xdut.tb)) + abs(v(xdut.nb))
option gminsteps=1 srcsteps=1
end
if worst > 100
let bad = bad + 1
else
let vrefs[index] = v(vref)
end
let index = index + 1
end
let vmax = maximum(vrefs)
let vmin = minimum(vrefs)
let tc_ppm = (vmax - vmin) / mean(vrefs) / 165 * 1e6
if bad < 0.5
print tc_ppm
end
.endc
"}
