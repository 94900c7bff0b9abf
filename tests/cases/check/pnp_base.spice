* Q2 of 4 units and Q1 of 8 with their bases on VB.
.subckt pnp_array E1 E2 VB VSS
XQ2_1 VSS VB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2_2 VSS VB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2_3 VSS VB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ2_4 VSS VB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_1 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_2 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_3 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_4 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_5 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_6 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_7 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQ1_8 VSS VB E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XQD_1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
.ends
