* Two subcircuits, the second with its ports on a continuation line.
.subckt r_array T E1 VREF N2 N1 E3 VSS
XR1 T E1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=20 mult=1 m=1
.ends
.subckt trim E3 N1 N2
+ TRIM0 TRIM1 VDD VSS
XM1 N1 TRIM0 E3 E3 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
.ends
.end
