* Study variant v6: release by a PMOS comparator on the drop across R0
* (B side three times as wide, body on its own tail, tail a copy on G);
* X-gated pull-up chain with a kick capacitor; G pull-down 0.42/5 and tail
* boost 0.42/20 on SD; X charged by a follower towards a short replica of
* the load fed by a copy on G. Released early and the core fell back.
VSUP VDD VDDS 0
XMSU SD X VDDS VDD pchain40
XCSU VDDS SD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMCT CT G VDDS VDD pstack8 w=0.42
XMCA CD B CT CT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10
XMCB CO E2 CT CT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10
XMCD CD CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10
XMCM CO CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10
XMSN SD CO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XMSIP SDB SD VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMSIN SDB SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XMSD G SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5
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
