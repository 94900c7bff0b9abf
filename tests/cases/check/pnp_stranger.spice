* A port the bench has no node for.
.subckt pnp_array E1 E2 VB VSS SUB
XQ2 SUB VB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1 SUB VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.ends
