v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 420 -480 0 0 0.4 0.4 {}
T {ERROR AMPLIFIER} 940 -480 0 0 0.4 0.4 {}
T {CORE} 1560 -480 0 0 0.4 0.4 {}
T {START-UP} 220 240 0 0 0.4 0.4 {}
T {W and L are written by mirlaw size.} 40 720 0 0 0.3 0.3 {}
C {iopin.sym} 40 -440 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 40 -400 0 0 {name=p_VSS lab=VSS}
C {opin.sym} 2100 -40 0 0 {name=p_VREF lab=VREF}
C {pstack.sym} 440 -340 0 0 {name=XMPL W_sky130=0.72 W_sg13g2=1u}
N 460 -370 460 -390 {}
C {supply_vdd.sym} 460 -390 0 0 {name=l1 lab=VDD}
N 460 -340 460 -370 {}
C {lab_pin.sym} 420 -340 0 0 {name=l2 lab=G}
N 460 -310 460 -250 {}
N 460 -250 460 -230 {}
C {lab_pin.sym} 460 -250 0 0 {name=l3 lab=NB}
C {nmos4.sym} 480 -200 0 1 {name=XMNB W_sky130=4 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
N 460 -250 520 -250 {}
N 520 -250 520 -200 {}
N 500 -200 520 -200 {}
N 520 -200 640 -200 {}
N 460 -200 460 -170 {}
N 460 -170 460 -150 {}
C {supply_vss.sym} 460 -150 0 0 {name=l4 lab=VSS}
C {nmos4.sym} 660 -200 0 0 {name=XMNB2 W_sky130=4 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
N 680 -200 680 -170 {}
N 680 -170 680 -150 {}
C {supply_vss.sym} 680 -150 0 0 {name=l5 lab=VSS}
C {pmos4.sym} 700 -340 0 1 {name=XMTB W_sky130=20 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
N 680 -370 680 -390 {}
C {supply_vdd.sym} 680 -390 0 0 {name=l6 lab=VDD}
N 680 -340 680 -370 {}
N 680 -310 680 -280 {}
N 680 -280 680 -230 {}
N 680 -280 740 -280 {}
N 740 -280 740 -340 {}
N 720 -340 740 -340 {}
N 740 -340 1060 -340 {}
C {lab_pin.sym} 680 -280 0 0 {name=l7 lab=TB}
C {pmos4.sym} 1080 -340 0 0 {name=XMT W_sky130=60.00 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
N 1100 -370 1100 -390 {}
C {supply_vdd.sym} 1100 -390 0 0 {name=l8 lab=VDD}
N 1100 -340 1100 -370 {}
N 1100 -310 1100 -280 {}
N 1000 -280 1100 -280 {}
N 1100 -280 1200 -280 {}
C {lab_pin.sym} 1100 -280 0 1 {name=l9 lab=T}
C {pmos4.sym} 980 -220 0 0 {name=XM1 W_sky130=95.65 L_sky130=20.0 W_sg13g2=1u L_sg13g2=1u}
N 1000 -250 1000 -280 {}
N 1000 -220 1000 -250 {}
C {pmos4.sym} 1220 -220 0 1 {name=XM2 W_sky130=95.65 L_sky130=20.0 W_sg13g2=1u L_sg13g2=1u}
N 1200 -250 1200 -280 {}
N 1200 -220 1200 -250 {}
N 1000 -190 1000 -100 {}
N 1000 -100 1000 -70 {}
C {lab_pin.sym} 1000 -100 0 0 {name=l10 lab=Y}
C {nstack.sym} 1020 -40 0 1 {name=XMN3 W_sky130=8.25 W_sg13g2=1u}
N 1000 -100 1040 -100 {}
N 1040 -100 1040 -40 {}
N 1040 -40 1160 -40 {}
N 1000 -40 1000 -10 {}
N 1000 -10 1000 10 {}
C {supply_vss.sym} 1000 10 0 0 {name=l11 lab=VSS}
C {nstack.sym} 1180 -40 0 0 {name=XMN4 W_sky130=8.25 W_sg13g2=1u}
N 1200 -40 1200 -10 {}
N 1200 -10 1200 10 {}
C {supply_vss.sym} 1200 10 0 0 {name=l12 lab=VSS}
N 1200 -190 1200 -100 {}
N 1200 -100 1200 -70 {}
N 1200 -100 1280 -100 {}
N 1280 -100 1340 -100 {}
C {lab_pin.sym} 1200 -100 0 0 {name=l13 lab=X}
C {cap_array.sym} 1280 -40 0 0 {name=XCX}
N 1280 -100 1280 -70 {}
N 1280 -10 1280 10 {}
C {supply_vss.sym} 1280 10 0 0 {name=l14 lab=VSS}
C {nmos4.sym} 1360 -100 0 0 {name=XMN5 W_sky130=12.1 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1380 -100 0 1 {name=l15 lab=VSS}
N 1380 -130 1380 -200 {}
N 1380 -200 1440 -200 {}
N 1380 -70 1380 -40 {}
C {lab_pin.sym} 1380 -40 0 1 {name=l16 lab=S5}
C {resd.sym} 1380 -10 0 0 {name=XRS5 W_sky130=0.69 L_sky130=16.828 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1360 -10 0 0 {name=l17 lab=VSS}
N 1380 20 1380 40 {}
C {supply_vss.sym} 1380 40 0 0 {name=l18 lab=VSS}
C {mirror.sym} 1800 -200 0 0 {name=XMIR}
N 1800 -280 1800 -300 {}
C {supply_vdd.sym} 1800 -300 0 0 {name=l19 lab=VDD}
C {pmos4.sym} 1500 -260 0 0 {name=XMPD W_sky130=0.53 L_sky130=2 W_sg13g2=1u L_sg13g2=1u}
N 1520 -290 1520 -310 {}
C {supply_vdd.sym} 1520 -310 0 0 {name=l20 lab=VDD}
N 1520 -260 1520 -290 {}
N 1480 -260 1480 -200 {}
N 1520 -230 1520 -200 {}
N 1440 -200 1480 -200 {}
N 1480 -200 1520 -200 {}
N 1520 -200 1600 -200 {}
C {lab_pin.sym} 1440 -200 0 0 {name=l21 lab=G}
N 1640 -120 1640 -40 {}
N 1640 -40 1640 220 {}
N 1640 220 1680 220 {}
N 1680 220 1680 300 {}
C {lab_pin.sym} 1640 -40 0 1 {name=l22 lab=A}
C {bjt_array.sym} 1700 360 0 0 {name=XQ}
N 1700 420 1700 440 {}
C {supply_vss.sym} 1700 440 0 0 {name=l23 lab=VSS}
C {res3.sym} 1580 40 0 0 {name=XRAT W_sky130=2.85 L_sky130=282.632 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1560 40 0 0 {name=l24 lab=VSS}
N 1640 -40 1580 -40 {}
N 1580 -40 1580 10 {}
N 1580 70 1580 100 {}
N 1580 100 1580 130 {}
C {lab_pin.sym} 1580 100 0 0 {name=l25 lab=AT}
C {res3.sym} 1580 160 0 0 {name=XRAB W_sky130=1.41 L_sky130=841.364 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1560 160 0 0 {name=l26 lab=VSS}
N 1580 190 1580 210 {}
C {supply_vss.sym} 1580 210 0 0 {name=l27 lab=VSS}
N 1580 100 920 100 {}
N 920 100 920 -220 {}
N 920 -220 960 -220 {}
N 1800 -120 1800 -40 {}
N 1800 -40 1800 130 {}
C {lab_pin.sym} 1800 -40 0 1 {name=l28 lab=B}
C {res3.sym} 1800 160 0 0 {name=XR0 W_sky130=2.85 L_sky130=188.751 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1780 160 0 0 {name=l29 lab=VSS}
N 1800 190 1800 260 {}
N 1800 260 1720 260 {}
N 1720 260 1720 300 {}
C {lab_pin.sym} 1800 260 0 1 {name=l30 lab=E2}
C {res3.sym} 1740 60 0 0 {name=XRBT W_sky130=2.85 L_sky130=282.632 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1720 60 0 0 {name=l31 lab=VSS}
N 1800 -40 1740 -40 {}
N 1740 -40 1740 30 {}
N 1740 90 1740 120 {}
N 1740 120 1740 150 {}
C {lab_pin.sym} 1740 120 0 1 {name=l32 lab=BT}
C {res3.sym} 1740 180 0 0 {name=XRBB W_sky130=1.41 L_sky130=841.364 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1720 180 0 0 {name=l33 lab=VSS}
N 1740 210 1740 230 {}
C {supply_vss.sym} 1740 230 0 0 {name=l34 lab=VSS}
N 1740 120 1700 120 {}
N 1700 120 1700 80 {}
N 1700 80 1260 80 {}
N 1260 80 1260 -220 {}
N 1260 -220 1240 -220 {}
N 1960 -120 1960 -40 {}
N 1960 -40 1960 130 {}
N 1960 -40 2100 -40 {}
C {res3.sym} 1960 160 0 0 {name=XR3 W_sky130=1.41 L_sky130=473.908 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1940 160 0 0 {name=l35 lab=VSS}
N 1960 190 1960 210 {}
C {supply_vss.sym} 1960 210 0 0 {name=l36 lab=VSS}
C {pstack.sym} 260 360 0 0 {name=XMSH W_sky130=0.45 W_sg13g2=1u}
N 280 330 280 310 {}
C {supply_vdd.sym} 280 310 0 0 {name=l37 lab=VDD}
N 280 360 280 330 {}
C {lab_pin.sym} 240 360 0 0 {name=l38 lab=G}
N 280 390 280 420 {}
N 280 420 280 450 {}
C {lab_pin.sym} 280 420 0 1 {name=l39 lab=SH}
C {pmos4.sym} 260 480 0 0 {name=XMSW W_sky130=2 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 280 480 0 1 {name=l40 lab=VDD}
N 280 510 280 580 {}
N 280 580 400 580 {}
N 400 580 400 430 {}
N 400 430 460 430 {}
N 240 480 220 480 {}
N 220 480 220 620 {}
N 220 620 660 620 {}
C {pstack.sym} 440 360 0 0 {name=XMSC W_sky130=3.58 W_sg13g2=1u}
N 460 330 460 310 {}
C {supply_vdd.sym} 460 310 0 0 {name=l41 lab=VDD}
N 460 360 460 330 {}
C {lab_pin.sym} 420 360 0 0 {name=l42 lab=G}
N 460 390 460 430 {}
N 460 430 460 470 {}
N 460 430 560 430 {}
C {lab_pin.sym} 460 430 0 1 {name=l43 lab=SN}
C {res3.sym} 460 500 0 0 {name=XRSU W_sky130=0.35 L_sky130=710.308 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 440 500 0 0 {name=l44 lab=VSS}
N 460 530 460 550 {}
C {supply_vss.sym} 460 550 0 0 {name=l45 lab=VSS}
C {nmos4.sym} 600 500 0 0 {name=XMSN W_sky130=2 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
N 560 430 560 500 {}
N 560 500 580 500 {}
N 620 500 620 530 {}
N 620 530 620 550 {}
C {supply_vss.sym} 620 550 0 0 {name=l46 lab=VSS}
N 620 470 660 470 {}
N 660 470 660 620 {}
N 660 620 800 620 {}
N 800 620 900 620 {}
N 900 620 1060 620 {}
C {lab_pin.sym} 660 620 0 0 {name=l47 lab=SD}
C {pmos4.sym} 780 360 0 0 {name=XMSU3 W_sky130=0.42 L_sky130=20 W_sg13g2=1u L_sg13g2=1u}
N 800 330 800 310 {}
C {supply_vdd.sym} 800 310 0 0 {name=l48 lab=VDD}
N 800 360 800 330 {}
C {lab_pin.sym} 760 360 0 0 {name=l49 lab=VSS}
N 800 390 800 420 {}
C {lab_pin.sym} 800 390 0 1 {name=l50 lab=SU2}
C {pmos4.sym} 780 450 0 0 {name=XMSU2 W_sky130=0.42 L_sky130=20 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 760 450 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 800 450 0 1 {name=l52 lab=VDD}
N 800 480 800 510 {}
C {lab_pin.sym} 800 480 0 1 {name=l53 lab=SU1}
C {pmos4.sym} 780 540 0 0 {name=XMSU1 W_sky130=0.42 L_sky130=20 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 760 540 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 800 540 0 1 {name=l55 lab=VDD}
N 800 570 800 620 {}
C {nmos4.sym} 960 500 0 0 {name=XMSD W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
N 900 620 900 500 {}
N 900 500 940 500 {}
C {lab_pin.sym} 980 470 0 1 {name=l56 lab=G}
N 980 500 980 530 {}
N 980 530 980 550 {}
C {supply_vss.sym} 980 550 0 0 {name=l57 lab=VSS}
C {nmos4.sym} 1100 500 0 0 {name=XMSX W_sky130=2 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
N 1060 620 1060 500 {}
N 1060 500 1080 500 {}
N 1120 470 1120 450 {}
C {supply_vdd.sym} 1120 450 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1120 500 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 530 0 1 {name=l60 lab=X}
