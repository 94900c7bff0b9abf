.subckt core VDD VSS VREF E3
* SINK AND ITS CASCODE
xmns1 E1 NB SN VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mns}
xmn6b SN NC VSS VSS nmv wd={p_wn} ld={p_ln} dvt={dvt_mn6}
xr1 T E1 VSS rxh r={p_r1} wr=1.41
.ends
