* Study variant v14b: while SD is high, X is tied through an nfet switch on
* SD to a replica of MN5 (5.5/4 um, no degeneration) fed by a copy of MPD
* and an X-gated pull-up chain through a pfet switch on SDB; tail boost of
* two 0.42/20 um nfets on SD; SD pulled up by an X-gated chain of forty
* 0.42/20 um pfets and a 20 x 20 um kick capacitor, and pulled down by a
* sense copy on G (eight segments) mirrored four times. The first variant
* that settled at all nine corners (70 to 132 us).
VSUP VDD VDDS 0
XMSU SD X VDDS VDD pchain40
XCSU VDDS SD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMSC SN G VDDS VDD pstack8 w=0.42
XMSN1 SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMSN SD SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=4
XMSIP SDB SD VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMSIN SDB SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XMSB TB SD SB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XMSB2 SB1 SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XMPR RP G VDDS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.53 l=2
XMSU2 RP X VDDS VDD pchain40
XMSRS XR SDB RP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMSR XR XR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=4
XMST X SD XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
*guess sd 0
*guess sdb vdd
*guess sn 0.6
*guess rp vdd
*guess xr 0
*guess sb1 0
