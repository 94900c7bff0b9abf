* The resistor's subckt without a head model.
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
rbody t1 t2 resbody r = {1000}
.model resbody r tc1 = -2e-3 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
