* Raised-node core: degenerated PMOS legs, raised E2 and T, NPN input pair
.subckt core VDD VSS VREF E3

* E2 LEG
xrs2 VDD S2 VSS rxh r={p_rdeg}
xmp2a D2 PG S2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b D2 PG S2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xrr2 D2 E2 VSS rxh r={p_rraise}
xq2 VSS VSS E2 pnpu

* T LEG
xrs1 VDD S1 VSS rxh r={p_rdeg}
xmp1a D1 PG S1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b D1 PG S1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xrr1 D1 T VSS rxh r={p_rraise}
xr1 T E1 VSS rxh r={p_r1} wr=1.41
xq1a VSS VSS E1 pnpu
xq1b VSS VSS E1 pnpu

* SINK, 9 UNITS AGAINST 17 IN THE REFERENCE
xmns1 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns2 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns3 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns4 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns5 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns6 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns7 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns8 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmns9 E1 NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}

* OUTPUT LEG
xrs3 VDD S3 VSS rxh r={p_rdeg*2/3}
xmp3a VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c VREF PG S3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xr3 VREF E3 VSS rxh r={p_r3} wr=1.41
xq3 VSS VSS E3 pnpu

* BIAS BRANCH
xrsb VDD SB VSS rxh r={p_rdeg*2}
xmpb NB PG SB VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpb}
xmnr1 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr2 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr3 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr4 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr5 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr6 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr7 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr8 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr9 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr10 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr11 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr12 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr13 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr14 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr15 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr16 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}
xmnr17 NB NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnr}

* NPN PAIR, DIODE LOAD ON THE T SIDE
xqa PG D2 TL VSS npnu
xqb CB D1 TL VSS npnu
xmnt1 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt2 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt3 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt4 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt5 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt6 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt7 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt8 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt9 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt10 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt11 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmnt12 TL NB VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mnt}
xmla PG CB VDD VDD pmv wd={p_wl} ld={p_ll} dvt={dvt_mla}
xmlb CB CB VDD VDD pmv wd={p_wl} ld={p_ll} dvt={dvt_mlb}

* START-UP STAND-IN
* Ideal. It pulls PG down only while the bias branch carries no current, and
* is off by many decades at every running point.
bstart PG VSS i={startup*20n}/(1+exp(min(max((v(VDD)-v(SB)-0.03)/0.005,-50),50)))
.ends
