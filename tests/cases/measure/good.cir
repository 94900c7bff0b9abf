* divider in a subcircuit, temperature sweep
.subckt core top out
r1 top e3 1k tc1=1e-3
r2 e3 out 1k
r3 out 0 1k
.ends
v1 vdd 0 1.2
xcore vdd out core
.control
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
wrdata good.txt v(out) v(xcore.e3) i(v1)
.endc
.end
