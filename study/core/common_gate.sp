* Common-gate NMOS pair sensing E2 and T, with MN6 and its matched cascode
.subckt core VDD VSS VREF E3

* E2 LEG
* Each PMOS leg is a stacked bottom device under a wide top device on the same
* gate, so every bottom drain sits at one voltage that does not follow VDD.
xmp2a1 S2A1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2a2 S2A2 PG S2A1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2a3 S2A3 PG S2A2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2a4 S2A4 PG S2A3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2a5 S2A5 PG S2A4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2a6 S2A6 PG S2A5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2a7 S2 PG S2A6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b1 S2B1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b2 S2B2 PG S2B1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b3 S2B3 PG S2B2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b4 S2B4 PG S2B3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b5 S2B5 PG S2B4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b6 S2B6 PG S2B5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmp2b7 S2 PG S2B6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp2}
xmpc2a G PG S2 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc2}
xmpc2b G PG S2 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc2}
* MCA and MN6 take their gates from G, which sets both pair drains at the
* difference of the pair and cascode gate voltages.
xmca G G CA CA nmv wd={p_wc} ld={p_lc} dvt={dvt_mca}
xmna1 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna2 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna3 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna4 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna5 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna6 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna7 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xmna8 CA G E2 E2 nmv wd={p_wn} ld={p_ln} dvt={dvt_mna}
xq2 VSS VSS E2 pnpu

* T LEG
xmp1a1 S1A1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1a2 S1A2 PG S1A1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1a3 S1A3 PG S1A2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1a4 S1A4 PG S1A3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1a5 S1A5 PG S1A4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1a6 S1A6 PG S1A5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1a7 S1 PG S1A6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b1 S1B1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b2 S1B2 PG S1B1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b3 S1B3 PG S1B2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b4 S1B4 PG S1B3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b5 S1B5 PG S1B4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b6 S1B6 PG S1B5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmp1b7 S1 PG S1B6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp1}
xmpc1a D1 PG S1 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc1}
xmpc1b D1 PG S1 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc1}
xmn6 D1 G CB CB nmv wd={p_wc} ld={p_lc} dvt={dvt_mn6}
xmnb1 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb2 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb3 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb4 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb5 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb6 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb7 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xmnb8 CB G T T nmv wd={p_wn} ld={p_ln} dvt={dvt_mnb}
xr1 T E1 VSS rxh r={p_r1} wr=1.41
xq1a VSS VSS E1 pnpu
xq1b VSS VSS E1 pnpu

* SINK, 9 UNITS AGAINST 17 IN THE REFERENCE
xmns1 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns2 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns3 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns4 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns5 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns6 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns7 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns8 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}
xmns9 E1 NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mns}

* SINK REFERENCE
xmpra1 SRA1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpra2 SRA2 PG SRA1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpra3 SRA3 PG SRA2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpra4 SRA4 PG SRA3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpra5 SRA5 PG SRA4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpra6 SRA6 PG SRA5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpra7 SR PG SRA6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mpr}
xmpcra NB PG SR VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpcr}
xmnr1 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr2 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr3 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr4 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr5 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr6 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr7 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr8 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr9 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr10 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr11 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr12 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr13 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr14 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr15 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr16 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}
xmnr17 NB NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnr}

* GATE DRIVE
xmnf VDD D1 PG PG nmv wd={p_wf} ld={p_lf} dvt={dvt_mnf}
* Gate capacitor on the high-impedance node, dominant pole of the loop.
xmcc VSS D1 VSS VSS nmv wd={p_wcc} ld={p_lcc} dvt={dvt_mcc}
xmnfs1 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs2 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs3 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs4 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs5 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs6 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs7 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs8 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs9 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}
xmnfs10 PG NB VSS VSS nmv wd={p_ws} ld={p_ls} dvt={dvt_mnfs}

* OUTPUT LEG
xmp3a1 S3A1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3a2 S3A2 PG S3A1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3a3 S3A3 PG S3A2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3a4 S3A4 PG S3A3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3a5 S3A5 PG S3A4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3a6 S3A6 PG S3A5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3a7 S3 PG S3A6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b1 S3B1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b2 S3B2 PG S3B1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b3 S3B3 PG S3B2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b4 S3B4 PG S3B3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b5 S3B5 PG S3B4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b6 S3B6 PG S3B5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3b7 S3 PG S3B6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c1 S3C1 PG VDD VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c2 S3C2 PG S3C1 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c3 S3C3 PG S3C2 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c4 S3C4 PG S3C3 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c5 S3C5 PG S3C4 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c6 S3C6 PG S3C5 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmp3c7 S3 PG S3C6 VDD pmv wd={p_wp} ld={p_lp} dvt={dvt_mp3}
xmpc3a VREF PG S3 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc3}
xmpc3b VREF PG S3 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc3}
xmpc3c VREF PG S3 VDD pmv wd={p_wpc} ld={p_lpc} dvt={dvt_mpc3}
xr3 VREF E3 VSS rxh r={p_r3} wr=1.41
xq3 VSS VSS E3 pnpu

* START-UP STAND-IN
* Ideal. It pulls PG and D1 down while less than 10 mV sits across R1, and is
* off by many decades at every running point (20 mV or more). Pulling PG
* alone is not enough, because the follower then holds PG up from D1.
bstartp PG VSS i={startup*100n}/(1+exp(min(max((v(T)-v(E1)-0.01)/0.0005,-50),50)))
bstartd D1 VSS i={startup*100n}/(1+exp(min(max((v(T)-v(E1)-0.01)/0.0005,-50),50)))
.ends
