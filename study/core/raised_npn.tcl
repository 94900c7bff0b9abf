title   {raised nodes, degenerated PMOS legs, NPN input pair}
netlist raised_npn.sp
params {
    p_wp 2  p_lp 20  p_rdeg 2e6  p_rraise 4e6  p_r1 517e3  p_r3 7.9e6
    p_wn 1.5  p_ln 16  p_wl 2  p_ll 20
}
devices {
    MP2  {kind pfet w p_wp l p_lp units 2 shift dvt_mp2 drain D2 source S2}
    MP1  {kind pfet w p_wp l p_lp units 2 shift dvt_mp1 drain D1 source S1}
    MP3  {kind pfet w p_wp l p_lp units 3 shift dvt_mp3 drain VREF source S3}
    MPB  {kind pfet w p_wp l p_lp units 1 shift dvt_mpb drain NB source SB}
    MNS  {kind nfet w p_wn l p_ln units 9 shift dvt_mns drain E1 source VSS}
    MNR  {kind nfet w p_wn l p_ln units 17 shift dvt_mnr}
    MNT  {kind nfet w p_wn l p_ln units 12 shift dvt_mnt drain TL source VSS}
    MLA  {kind pfet w p_wl l p_ll units 1 shift dvt_mla drain PG source VDD}
    MLB  {kind pfet w p_wl l p_ll units 1 shift dvt_mlb}
    QA   {kind npn units 1 drain PG source TL}
    QB   {kind npn units 1 drain CB source TL}
    RS2  {kind res w 0.69 r p_rdeg units 1}
    RS1  {kind res w 0.69 r p_rdeg units 1}
    RS3  {kind res w 0.69 r {p_rdeg*2/3} units 1}
    RSB  {kind res w 0.69 r {p_rdeg*2} units 1}
    RR2  {kind res w 0.69 r p_rraise units 1}
    RR1  {kind res w 0.69 r p_rraise units 1}
    R1   {kind res w 1.41 r p_r1 units 1}
    R3   {kind res w 1.41 r p_r3 units 1}
    Q1   {kind pnp units 2}
    Q2   {kind pnp units 1}
    Q3   {kind pnp units 1}
}
start PG
mn6 {}
