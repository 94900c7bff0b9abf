* A corner file read through a .lib line with a section name
.lib slow
.param sheet = 2300.0
.endl slow
