* resbody of another resistor comes first
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
.model resbody r tc1 = 1e-3 tc2 = 0 tnom = 30
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w}
.model resbody r tc1 = {-1.0e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3e-6
+ tnom = 25
.model reshead r tc1 = -5e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
