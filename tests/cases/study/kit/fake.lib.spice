* Fake kit library: three sections and one that calls out
.lib tt
.param mc_mm_switch=0
* passives
.include continuous/parameters_res_nom.spice
.include "continuous/parameters_cap_nom.spice"
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib tt_mm
.param mc_mm_switch=1
.include continuous/parameters_res_nom.spice
.endl tt_mm

.lib ss
.param mc_mm_switch=0
.include corners/ss.spice
.endl ss

.lib ff
.lib corners/other.lib.spice ff
.endl ff
