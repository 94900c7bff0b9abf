* PNP emitter-current ratio, 2 units to 1, tt
.options itl1=200 itl2=100 itl4=20
.lib @LIBRARY@ tt
.options reltol=1e-5 vntol=1e-9 abstol=1e-16 gmin=1e-15
IE2 0 e2 50e-9
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
IE1 0 e1 50e-9
XQ1_1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
option temp=-40
op
let dveb_0 = v(e2) - v(e1)
print dveb_0
option temp=27
op
let dveb_1 = v(e2) - v(e1)
print dveb_1
option temp=85
op
let dveb_2 = v(e2) - v(e1)
print dveb_2
echo run_complete
.endc
.end
