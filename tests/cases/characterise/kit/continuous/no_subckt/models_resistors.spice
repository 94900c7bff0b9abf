* only another resistor
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
.model resbody r tc1 = 1e-3 tc2 = 0 tnom = 30
.ends sky130_fd_pr__res_high_po
