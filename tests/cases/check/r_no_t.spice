* R1 without its top port.
.subckt r_array E1 VREF VSS
XR1 R1_TOP E1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
.ends
