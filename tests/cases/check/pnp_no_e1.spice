* Q1's emitters are not brought out.
.subckt pnp_array E2 VB VSS
XQ2 VSS VB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1 VSS VB Q1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.ends
