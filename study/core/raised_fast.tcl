title   {raised PNP bases, faster loop at 47 nA, tail of 2 bias units}
netlist raised_fast.sp
params {
    p_wp 40  p_lp 5  p_rdeg 5.319165e6  p_r1 550317.6  p_r3 8.4e6  p_rb 8e6
    p_wn 3  p_ln 16  p_lns 8  p_rsr 8.510623e6  p_wl 60  p_ll 15  p_rl 8.765941e6
}
devices {
    MP2  {kind pfet w p_wp l p_lp units 4 shift dvt_mp2 drain E2 source S2}
    MP1  {kind pfet w p_wp l p_lp units 4 shift dvt_mp1 drain T source S1}
    MP3  {kind pfet w p_wp l p_lp units 6 shift dvt_mp3 drain VREF source S3}
    MPB  {kind pfet w p_wp l p_lp units 1 shift dvt_mpb drain NB source SPB}
    MPT  {kind pfet w p_wp l p_lp units 2 shift dvt_mpt drain NT source SB}
    MPV  {kind pfet w p_wp l p_lp units 1 shift dvt_mpv drain VB source SB}
    MNS  {kind nfet w p_wn l p_lns units 17 shift dvt_mns drain E1 source SN}
    MNR  {kind nfet w p_wn l p_lns units 16 shift dvt_mnr drain NB source SR}
    MND  {kind nfet w p_wn l p_ln units 4 shift dvt_mnd drain NT source VSS}
    MNT  {kind nfet w p_wn l p_ln units 4 shift dvt_mnt drain TL source VSS}
    MLA  {kind pfet w p_wl l p_ll units 1 shift dvt_mla drain PG source SLA}
    MLB  {kind pfet w p_wl l p_ll units 1 shift dvt_mlb drain CB source SLB}
    QA   {kind npn units 1 drain PG source TL}
    QB   {kind npn units 1 drain CB source TL}
    RS2  {kind res w 0.35 r p_rdeg units 1}
    RS1  {kind res w 0.35 r p_rdeg units 1}
    RS3  {kind res w 0.35 r {p_rdeg*2/3} units 1}
    RSPB {kind res w 0.35 r {p_rdeg*4} units 1}
    RSB  {kind res w 0.35 r {p_rdeg*4/3} units 1}
    RB   {kind res w 0.35 r p_rb units 1}
    RSN  {kind res w 0.35 r {p_rsr*16/17} units 1}
    RSR  {kind res w 0.35 r p_rsr units 1}
    RLA  {kind res w 0.35 r p_rl units 1}
    RLB  {kind res w 0.35 r p_rl units 1}
    R1   {kind res w 1.41 r p_r1 units 1}
    R3   {kind res w 1.41 r p_r3 units 1}
    Q1   {kind pnp units 8}
    Q2   {kind pnp units 4}
    Q3   {kind pnp units 1}
}
start PG
mn6 {}
