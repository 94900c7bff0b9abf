* Output branch of vref under a DC meter and a capacitive load
* Q3 and R3 are kit devices at the design point; the 75 nA source stands in for the output leg.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param rload=1e15 cload=5p
.option reltol=1e-5 abstol=1e-15

* OUTPUT BRANCH
i3   0 vref dc 75n pulse(0 75n 1u 1n 1n 10 20)
xr3  vref e3 0 sky130_fd_pr__res_xhigh_po w=1.41 l=5416
xq3  0 0 e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
cf   vref 0 {cload}
rm   vref 0 {rload}

.control
set num_threads=1
op
alterparam rload=1e9
reset
op
alterparam rload=10e6
reset
op
let v_open = op1.v(vref)
let v_1g = op2.v(vref)
let v_10meg = op3.v(vref)
let rout_mohm = (v_open - v_1g) / (v_1g / 1e9) / 1e6
let error_1g_pct = (v_open - v_1g) / v_open * 100
print v_open v_1g v_10meg rout_mohm error_1g_pct

alterparam rload=1e15
reset
tran 0.5u 2m uic
let target = 0.995 * op1.v(vref)
meas tran settle_5p when v(vref)=target rise=1
alterparam cload=15p
reset
tran 0.5u 2m uic
let target = 0.995 * op1.v(vref)
meas tran settle_15p when v(vref)=target rise=1
echo run_complete
.endc
.end
