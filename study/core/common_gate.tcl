title   {common-gate NMOS pair on E2 and T, MN6 and matched cascode, self-cascoded PMOS legs}
netlist common_gate.sp
params {
    p_wp 7  p_lp 20  p_wpc 10  p_lpc 1
    p_wn 22  p_ln 10  p_wc 400  p_lc 1
    p_wf 5  p_lf 1  p_ws 1.5  p_ls 20  p_wcc 35  p_lcc 20
    p_r1 517e3  p_r3 8.1e6
}
devices {
    MP2   {kind pfet w p_wp l {7*p_lp} units 2 shift dvt_mp2 drain S2 source VDD}
    MPC2  {kind pfet w p_wpc l p_lpc units 2 shift dvt_mpc2 drain G source S2}
    MP1   {kind pfet w p_wp l {7*p_lp} units 2 shift dvt_mp1 drain S1 source VDD}
    MPC1  {kind pfet w p_wpc l p_lpc units 2 shift dvt_mpc1 drain D1 source S1}
    MP3   {kind pfet w p_wp l {7*p_lp} units 3 shift dvt_mp3 drain S3 source VDD}
    MPC3  {kind pfet w p_wpc l p_lpc units 3 shift dvt_mpc3 drain VREF source S3}
    MPR   {kind pfet w p_wp l {7*p_lp} units 1 shift dvt_mpr drain SR source VDD}
    MPCR  {kind pfet w p_wpc l p_lpc units 1 shift dvt_mpcr drain NB source SR}
    MCA   {kind nfet w p_wc l p_lc units 1 shift dvt_mca drain G source CA}
    MNA   {kind nfet w p_wn l p_ln units 8 shift dvt_mna drain CA source E2}
    MN6   {kind nfet w p_wc l p_lc units 1 shift dvt_mn6 drain D1 source CB}
    MNB   {kind nfet w p_wn l p_ln units 8 shift dvt_mnb drain CB source T}
    MNS   {kind nfet w p_ws l p_ls units 9 shift dvt_mns drain E1 source VSS}
    MNR   {kind nfet w p_ws l p_ls units 17 shift dvt_mnr}
    MNF   {kind nfet w p_wf l p_lf units 1 shift dvt_mnf}
    MNFS  {kind nfet w p_ws l p_ls units 10 shift dvt_mnfs drain PG source VSS}
    MCC   {kind nfet w p_wcc l p_lcc units 1 shift dvt_mcc}
    R1    {kind res w 1.41 r p_r1 units 1}
    R3    {kind res w 1.41 r p_r3 units 1}
    Q1    {kind pnp units 2}
    Q2    {kind pnp units 1}
    Q3    {kind pnp units 1}
}
start PG
mn6 {instance xmn6 drain D1 source CB}
