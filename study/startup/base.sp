* The landed start-up, its supply pins through VSUP so that the dc bench
* copy of the study can read its idle current.
VSUP VDD VDDS 0
XMSH SH G VDDS VDD pstack w=0.45
XMSW SN SD SH VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XMSC SN G VDDS VDD pstack w=3.58
XRSU SN VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=710.308
XMSN SD SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XMSU3 SU2 VSS VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMSU2 SU1 VSS SU2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMSU1 SD VSS SU1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMSD G SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XMSX VDDS SD X VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
*guess sn 1.4
*guess sd 0
*guess su1 vdd-0.8
*guess su2 vdd-0.4
*guess sh 1.4
