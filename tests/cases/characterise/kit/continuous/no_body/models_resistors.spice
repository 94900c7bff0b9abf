* res_xhigh_po without its body model
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.model reshead r tc1 = -5e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
