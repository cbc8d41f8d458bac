* Study variant v28a: v26 with the 2 MOhm seed and a 6.5/4 um replica.
* 53 to 93 us at nine corners, 80 of 80 Monte Carlo values within 1 %
* (slowest 97.3 us); PSRR fell to 30 to 40 dB through the gates of the
* X-gated chain on X.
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
XMSR XR XR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=4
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
XRSX2 RV XR VSS sky130_fd_pr__res_xhigh_po w=0.35 l=350
*guess rv vdd
*guess rm vdd
