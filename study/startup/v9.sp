* Study variant v9: release when BT exceeds AT by about 6 mV (a PMOS
* comparator with a 1.2 width ratio, tail a copy on G), held after release
* by a mirror of the comparator's current; the rest as v6 with a 0.42/20
* pull-down. The amplifier saturated against the X charge and the core
* fell into the slow zone after release.
VSUP VDD VDDS 0
XMSU SD X VDDS VDD pchain40
XCSU VDDS SD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMCT CT G VDDS VDD pstack8 w=0.42
XMCA CD BT CT CT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10
XMCB CO AT CT CT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
XMCD CD CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10
XMCM CO CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10
XMSN SD CO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XMSIP SDB SD VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMSIN SDB SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XMSD G SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XMSB TB SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XMPR RP G VDDS VDD pstack w=0.72
XMSRS XF SDB RP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMSXD XF XF XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMSR XR XR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6.1
XMSXO XF SDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XMSX VDDS XF X VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
*guess sd 0
*guess sdb vdd
*guess ct 1.6
*guess cd 0.5
*guess co 1.5
*guess rp vdd
*guess xf 0
*guess xr 0
XMSL SD SDB HL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XMHM HL CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=10
*guess hl 0
