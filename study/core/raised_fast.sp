* Raised-node core, faster loop: the PNP bases sit on VB, degenerated PMOS legs, NPN input pair
.subckt core VDD VSS VREF E3

* E2 LEG, 4 UNITS
xrs2 VDD S2 VSS rxh r={p_rdeg} wr=0.35
xmp2a E2 PG S2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b E2 PG S2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2c E2 PG S2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2d E2 PG S2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xq2a VSS VB E2 pnpu
xq2b VSS VB E2 pnpu
xq2c VSS VB E2 pnpu
xq2d VSS VB E2 pnpu

* T LEG, 4 UNITS
xrs1 VDD S1 VSS rxh r={p_rdeg} wr=0.35
xmp1a T PG S1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b T PG S1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1c T PG S1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1d T PG S1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xr1 T E1 VSS rxh r={p_r1} wr=1.41
xq1a VSS VB E1 pnpu
xq1b VSS VB E1 pnpu
xq1c VSS VB E1 pnpu
xq1d VSS VB E1 pnpu
xq1e VSS VB E1 pnpu
xq1f VSS VB E1 pnpu
xq1g VSS VB E1 pnpu
xq1h VSS VB E1 pnpu

* SINK, 17 UNITS AGAINST 16 IN THE REFERENCE, DEGENERATED
xmns1 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns2 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns3 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns4 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns5 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns6 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns7 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns8 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns9 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns10 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns11 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns12 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns13 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns14 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns15 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns16 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xmns17 E1 NB SN VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mns}
xrsn SN VSS VSS rxh r={p_rsr*16/17} wr=0.35

* OUTPUT LEG, 6 UNITS
xrs3 VDD S3 VSS rxh r={p_rdeg*2/3} wr=0.35
xmp3a VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3d VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3e VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3f VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xr3 VREF E3 VSS rxh r={p_r3} wr=1.41
xq3 VSS VSS E3 pnpu

* SINK REFERENCE UNIT ON A SOURCE RESISTOR OF ITS OWN
xrspb VDD SPB VSS rxh r={p_rdeg*4} wr=0.35
xmpb NB PG SPB VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpb}

* TAIL AND VB UNITS ON ONE SOURCE: 2 FOR THE TAIL, 1 FOR VB
xrsb VDD SB VSS rxh r={p_rdeg*4/3} wr=0.35
xmpta NT PG SB VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpt}
xmptb NT PG SB VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpt}
xmpv VB PG SB VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpv}
xmnr1 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr2 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr3 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr4 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr5 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr6 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr7 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr8 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr9 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr10 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr11 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr12 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr13 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr14 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr15 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xmnr16 NB NB SR VSS nmv wd={p_wn} ld={p_lns} dvt={dvt_mnr}
xrsr SR VSS VSS rxh r={p_rsr} wr=0.35

* BASE NODE OF Q1 AND Q2, ONE BIAS UNIT AND THE BASE CURRENTS
xrb VB VSS VSS rxh r={p_rb} wr=0.35

* TAIL, 4 UNITS AGAINST A DIODE OF 4, FED BY 2 BIAS UNITS
xmnd1 NT NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnd}
xmnd2 NT NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnd}
xmnd3 NT NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnd}
xmnd4 NT NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnd}
xmnt1 TL NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt2 TL NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt3 TL NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt4 TL NT VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}

* NPN PAIR ON E2 AND T, DEGENERATED PMOS LOAD WITH THE DIODE ON THE T SIDE
xqa PG E2 TL VSS npnu
xqb CB T TL VSS npnu
xrla VDD SLA VSS rxh r={p_rl} wr=0.35
xrlb VDD SLB VSS rxh r={p_rl} wr=0.35
xmla PG CB SLA VDD pmv wd={p_wl} ld={p_ll} dvt={dvt_mla}
xmlb CB CB SLB VDD pmv wd={p_wl} ld={p_ll} dvt={dvt_mlb}

* START-UP STAND-IN
* Ideal. It pulls PG down only while the bias units carry no current, and
* is off by many decades at every running point.
bstart PG VSS i={startup*20n}/(1+exp(min(max((v(VDD)-v(SB)-0.03)/0.005,-50),50)))
.ends
