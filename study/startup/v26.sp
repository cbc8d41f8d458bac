* Study variant v26: v14b with the replica fed from the switched supply by
* the copy of MPD through 500 kOhm and by 2 MOhm alone, a skewed inverter
* (SDB) and a second inverter (SDL) driving the tie, the boost on SD. All
* nine corners within 100 us (55 to 95 us); peaks up to 1.99 V.
VSUP VDD VDDS 0
XMSU SD X VDDS VDD pchain40
XCSU VDDS SD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMSC SN G VDDS VDD pstack8 w=0.42
XMSN1 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMSN SD SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=4
XMSIP SDB SD VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10
XMSIN SDB SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMSB TB SD SB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XMSB2 SB1 SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XMSR XR XR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=4
XMST X SDL XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
*guess sd 0
*guess sdb vdd
*guess sn 0.6
*guess xr 0
*guess sb1 0
XMSLP SDL SDB VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMSLN SDL SDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
*guess sdl 0
XMSRS RV SDB VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XMPR RM G RV VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.53 l=2
XRSX1 RM XR VSS sky130_fd_pr__res_xhigh_po w=0.35 l=87
XRSX2 RV XR VSS sky130_fd_pr__res_xhigh_po w=0.35 l=525
*guess rv vdd
*guess rm vdd
