* Mirror ratio cases: the groups of the raised-base core, short device lines
.subckt vref VDD VSS VREF
xcore VDD VSS PG T core
.ends

.subckt core VDD VSS PG T
XMP1_1 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1
XMP1_2 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1
XMP1_3 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1
XMP1_4 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1
XMPB_1 NB PG SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1
XMPB_2 NB PG SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1
XMNS_1 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_2 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_3 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_4 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_5 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_6 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_7 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_8 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNS_9 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_1 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_2 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_3 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_4 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_5 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_6 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_7 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_8 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_9 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_10 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_11 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_12 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_13 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_14 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_15 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_16 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
XMNR_17 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3 nf=1 mult=1 m=1
.ends
