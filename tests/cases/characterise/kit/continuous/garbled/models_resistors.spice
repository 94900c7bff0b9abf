* body TC on a parameter that no section sets
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.model resbody r tc1 = {-1.0e-3-1e-6*sw_unknown_rs} tc2 = 3e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
