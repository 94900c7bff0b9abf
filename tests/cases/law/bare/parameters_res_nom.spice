* The sheet parameter without the kit's variation term.
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0}
