* Digest cases: two sections, one file read by both and one read by another file

.lib tt
.param corner_factor=1
.include models/parameters.spice
.include models/devices.spice
.endl tt

.lib ss
.param corner_factor=2
.lib "models/corner.spice" slow
.include models/devices.spice
.endl ss
