* Q2 of 1 unit and Q1 of 2 with their bases on VSS.
.subckt pnp_array E1 E2 VSS
XQ2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_2 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.ends
