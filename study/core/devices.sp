* Study devices: kit parts, with a gate source on every MOS for threshold shifts
.subckt pmv d g s b wd=1 ld=1 dvt=0
vdvt gi g {dvt}
xm d gi s b sky130_fd_pr__pfet_g5v0d10v5 w={wd} l={ld}
.ends

.subckt nmv d g s b wd=1 ld=1 dvt=0
vdvt g gi {dvt}
xm d gi s b sky130_fd_pr__nfet_g5v0d10v5 w={wd} l={ld}
.ends

* drawn length from the wanted value at the kit's 2000 ohm/sq, with the kit's
* narrowing below 0.69 um; heads left out
.subckt rxh a b sub r=1e6 wr=0.69
xr a b sub sky130_fd_pr__res_xhigh_po w={wr} l={r*(wr-0.056-0.0672*max(0.69-wr,0))/2000+0.0592}
.ends

.subckt pnpu c b e
xq c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends

.subckt npnu c b e s
xq c b e s sky130_fd_pr__npn_05v5_W1p00L1p00
.ends
