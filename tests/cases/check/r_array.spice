* R1 of 20 units of 25.87 kohm from T to E1, and a short R3.
.subckt r_array T E1 VREF N1 E3 VSS
XR1_1 T R1_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_6 R1_5 R1_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_7 R1_6 R1_7 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_8 R1_7 R1_8 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_9 R1_8 R1_9 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_10 R1_9 R1_10 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_11 R1_10 R1_11 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_12 R1_11 R1_12 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_13 R1_12 R1_13 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_14 R1_13 R1_14 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_15 R1_14 R1_15 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_16 R1_15 R1_16 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_17 R1_16 R1_17 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_18 R1_17 R1_18 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_19 R1_18 R1_19 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR1_20 R1_19 E1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XR3 VREF N1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
XS0 N1 E3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.48 mult=1 m=1
.ends
