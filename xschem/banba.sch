v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror.sym} 0 0 0 0 {name=XMIR}
C {lab_pin.sym} -40.0 -40.0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 40.0 -40.0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 40.0 -20.0 0 0 {name=l3 lab=B}
C {lab_pin.sym} 40.0 0.0 0 0 {name=l4 lab=VREF}
C {lab_pin.sym} 40.0 20.0 0 0 {name=l5 lab=VDD}
C {pstack.sym} 240 0 0 0 {name=XMPD W_sky130=7.11 W_sg13g2=1u}
C {lab_pin.sym} 280.0 -20.0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 200.0 0.0 0 0 {name=l7 lab=G}
C {lab_pin.sym} 280.0 20.0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 280.0 0.0 0 0 {name=l9 lab=VDD}
C {bjt_array.sym} 480 0 0 0 {name=XQ}
C {lab_pin.sym} 440.0 -20.0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 440.0 0.0 0 0 {name=l11 lab=E2}
C {lab_pin.sym} 440.0 20.0 0 0 {name=l12 lab=VSS}
C {res3.sym} 720 0 0 0 {name=XR0 W_sky130=2.85 L_sky130=193.447 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 760.0 -20.0 0 0 {name=l13 lab=B}
C {lab_pin.sym} 760.0 20.0 0 0 {name=l14 lab=E2}
C {lab_pin.sym} 680.0 0.0 0 0 {name=l15 lab=VSS}
C {res3.sym} 960 0 0 0 {name=XRAT W_sky130=2.85 L_sky130=201.880 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1000.0 -20.0 0 0 {name=l16 lab=A}
C {lab_pin.sym} 1000.0 20.0 0 0 {name=l17 lab=AT}
C {lab_pin.sym} 920.0 0.0 0 0 {name=l18 lab=VSS}
C {res3.sym} 1200 0 0 0 {name=XRAB W_sky130=1.41 L_sky130=880.498 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1240.0 -20.0 0 0 {name=l19 lab=AT}
C {lab_pin.sym} 1240.0 20.0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1160.0 0.0 0 0 {name=l21 lab=VSS}
C {res3.sym} 0 200 0 0 {name=XRBT W_sky130=2.85 L_sky130=201.880 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 40.0 180.0 0 0 {name=l22 lab=B}
C {lab_pin.sym} 40.0 220.0 0 0 {name=l23 lab=BT}
C {lab_pin.sym} -40.0 200.0 0 0 {name=l24 lab=VSS}
C {res3.sym} 240 200 0 0 {name=XRBB W_sky130=1.41 L_sky130=880.498 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 280.0 180.0 0 0 {name=l25 lab=BT}
C {lab_pin.sym} 280.0 220.0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 200.0 200.0 0 0 {name=l27 lab=VSS}
C {res3.sym} 480 200 0 0 {name=XR3 W_sky130=1.41 L_sky130=474.717 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 520.0 180.0 0 0 {name=l28 lab=VREF}
C {lab_pin.sym} 520.0 220.0 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 440.0 200.0 0 0 {name=l30 lab=VSS}
C {pstack.sym} 720 200 0 0 {name=XMPL W_sky130=0.71 W_sg13g2=1u}
C {lab_pin.sym} 760.0 180.0 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 680.0 200.0 0 0 {name=l32 lab=G}
C {lab_pin.sym} 760.0 220.0 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 760.0 200.0 0 0 {name=l34 lab=VDD}
C {nmos4.sym} 960 200 0 0 {name=XMNB W_sky130=4 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1000.0 180.0 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 920.0 200.0 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 1000.0 220.0 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1000.0 200.0 0 0 {name=l38 lab=VSS}
C {nmos4.sym} 1200 200 0 0 {name=XMNB2 W_sky130=4 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1240.0 180.0 0 0 {name=l39 lab=TB}
C {lab_pin.sym} 1160.0 200.0 0 0 {name=l40 lab=NB}
C {lab_pin.sym} 1240.0 220.0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1240.0 200.0 0 0 {name=l42 lab=VSS}
C {pmos4.sym} 0 400 0 0 {name=XMTB W_sky130=20 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 40.0 380.0 0 0 {name=l43 lab=TB}
C {lab_pin.sym} -40.0 400.0 0 0 {name=l44 lab=TB}
C {lab_pin.sym} 40.0 420.0 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 40.0 400.0 0 0 {name=l46 lab=VDD}
C {pmos4.sym} 240 400 0 0 {name=XMT W_sky130=20.00 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 280.0 380.0 0 0 {name=l47 lab=T}
C {lab_pin.sym} 200.0 400.0 0 0 {name=l48 lab=TB}
C {lab_pin.sym} 280.0 420.0 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 280.0 400.0 0 0 {name=l50 lab=VDD}
C {pmos4.sym} 480 400 0 0 {name=XM1 W_sky130=90.80 L_sky130=20.0 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 520.0 380.0 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 440.0 400.0 0 0 {name=l52 lab=AT}
C {lab_pin.sym} 520.0 420.0 0 0 {name=l53 lab=T}
C {lab_pin.sym} 520.0 400.0 0 0 {name=l54 lab=T}
C {pmos4.sym} 720 400 0 0 {name=XM2 W_sky130=90.80 L_sky130=20.0 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 760.0 380.0 0 0 {name=l55 lab=X}
C {lab_pin.sym} 680.0 400.0 0 0 {name=l56 lab=BT}
C {lab_pin.sym} 760.0 420.0 0 0 {name=l57 lab=T}
C {lab_pin.sym} 760.0 400.0 0 0 {name=l58 lab=T}
C {nstack.sym} 960 400 0 0 {name=XMN3 W_sky130=4.52 W_sg13g2=1u}
C {lab_pin.sym} 1000.0 380.0 0 0 {name=l59 lab=Y}
C {lab_pin.sym} 920.0 400.0 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 1000.0 420.0 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1000.0 400.0 0 0 {name=l62 lab=VSS}
C {nstack.sym} 1200 400 0 0 {name=XMN4 W_sky130=4.52 W_sg13g2=1u}
C {lab_pin.sym} 1240.0 380.0 0 0 {name=l63 lab=X}
C {lab_pin.sym} 1160.0 400.0 0 0 {name=l64 lab=Y}
C {lab_pin.sym} 1240.0 420.0 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1240.0 400.0 0 0 {name=l66 lab=VSS}
C {nmos4.sym} 0 600 0 0 {name=XMN5 W_sky130=67.3 L_sky130=4 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 40.0 580.0 0 0 {name=l67 lab=G}
C {lab_pin.sym} -40.0 600.0 0 0 {name=l68 lab=X}
C {lab_pin.sym} 40.0 620.0 0 0 {name=l69 lab=S5}
C {lab_pin.sym} 40.0 600.0 0 0 {name=l70 lab=VSS}
C {resd.sym} 240 600 0 0 {name=XRS5 W_sky130=0.35 L_sky130=53.252 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 280.0 580.0 0 0 {name=l71 lab=S5}
C {lab_pin.sym} 280.0 620.0 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 200.0 600.0 0 0 {name=l73 lab=VSS}
C {cap_array.sym} 480 600 0 0 {name=XCX}
C {lab_pin.sym} 520.0 580.0 0 0 {name=l74 lab=X}
C {lab_pin.sym} 520.0 620.0 0 0 {name=l75 lab=VSS}
C {pstack.sym} 720 600 0 0 {name=XMSC W_sky130=3.56 W_sg13g2=1u}
C {lab_pin.sym} 760.0 580.0 0 0 {name=l76 lab=SN}
C {lab_pin.sym} 680.0 600.0 0 0 {name=l77 lab=G}
C {lab_pin.sym} 760.0 620.0 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 760.0 600.0 0 0 {name=l79 lab=VDD}
C {res3.sym} 960 600 0 0 {name=XRSU W_sky130=0.35 L_sky130=710.308 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1000.0 580.0 0 0 {name=l80 lab=SN}
C {lab_pin.sym} 1000.0 620.0 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 920.0 600.0 0 0 {name=l82 lab=VSS}
C {pmos4.sym} 1200 600 0 0 {name=XMSU1 W_sky130=0.42 L_sky130=20 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1240.0 580.0 0 0 {name=l83 lab=SD}
C {lab_pin.sym} 1160.0 600.0 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1240.0 620.0 0 0 {name=l85 lab=SU1}
C {lab_pin.sym} 1240.0 600.0 0 0 {name=l86 lab=VDD}
C {pmos4.sym} 0 800 0 0 {name=XMSU2 W_sky130=0.42 L_sky130=20 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 40.0 780.0 0 0 {name=l87 lab=SU1}
C {lab_pin.sym} -40.0 800.0 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 40.0 820.0 0 0 {name=l89 lab=SU2}
C {lab_pin.sym} 40.0 800.0 0 0 {name=l90 lab=VDD}
C {pmos4.sym} 240 800 0 0 {name=XMSU3 W_sky130=0.42 L_sky130=20 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 280.0 780.0 0 0 {name=l91 lab=SU2}
C {lab_pin.sym} 200.0 800.0 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 280.0 820.0 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 280.0 800.0 0 0 {name=l94 lab=VDD}
C {nmos4.sym} 480 800 0 0 {name=XMSN W_sky130=2 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 520.0 780.0 0 0 {name=l95 lab=SD}
C {lab_pin.sym} 440.0 800.0 0 0 {name=l96 lab=SN}
C {lab_pin.sym} 520.0 820.0 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 520.0 800.0 0 0 {name=l98 lab=VSS}
C {nmos4.sym} 720 800 0 0 {name=XMSD W_sky130=1 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 760.0 780.0 0 0 {name=l99 lab=G}
C {lab_pin.sym} 680.0 800.0 0 0 {name=l100 lab=SD}
C {lab_pin.sym} 760.0 820.0 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 760.0 800.0 0 0 {name=l102 lab=VSS}
C {pstack.sym} 960 800 0 0 {name=XMSH W_sky130=0.44 W_sg13g2=1u}
C {lab_pin.sym} 1000.0 780.0 0 0 {name=l103 lab=SH}
C {lab_pin.sym} 920.0 800.0 0 0 {name=l104 lab=G}
C {lab_pin.sym} 1000.0 820.0 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1000.0 800.0 0 0 {name=l106 lab=VDD}
C {pmos4.sym} 1200 800 0 0 {name=XMSW W_sky130=2 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 1240.0 780.0 0 0 {name=l107 lab=SN}
C {lab_pin.sym} 1160.0 800.0 0 0 {name=l108 lab=SD}
C {lab_pin.sym} 1240.0 820.0 0 0 {name=l109 lab=SH}
C {lab_pin.sym} 1240.0 800.0 0 0 {name=l110 lab=VDD}
C {nmos4.sym} 0 1000 0 0 {name=XMSX W_sky130=2 L_sky130=1 W_sg13g2=1u L_sg13g2=1u}
C {lab_pin.sym} 40.0 980.0 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} -40.0 1000.0 0 0 {name=l112 lab=SD}
C {lab_pin.sym} 40.0 1020.0 0 0 {name=l113 lab=X}
C {lab_pin.sym} 40.0 1000.0 0 0 {name=l114 lab=VSS}
C {iopin.sym} 0 1200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 120 1200 0 0 {name=p_VSS lab=VSS}
C {opin.sym} 240 1200 0 0 {name=p_VREF lab=VREF}
