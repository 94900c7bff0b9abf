title   {raised-base core, one-shot start-up, MIM output filter}
netlist raised_base_startup.sp
params {
    p_wcx 20  p_lcx 10  p_wms 1  p_lms 1  p_rsu 2e6  p_wmh 0.42  p_lmh 20  p_cf 22
}
devices {
    MCX  {kind pfet w p_wcx l p_lcx units 1 shift dvt_mcx}
    MNX  {kind nfet w p_wn l p_ln units 1 shift dvt_mnx}
    MS1  {kind nfet w p_wms l p_lms units 1 shift dvt_ms1}
    MS4  {kind nfet w p_wmh l p_lmh units 1 shift dvt_ms4}
    RSU  {kind res w 0.35 r p_rsu units 1}
}
start PG
mn6 {}
