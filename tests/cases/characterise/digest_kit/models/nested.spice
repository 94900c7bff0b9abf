* Read by devices.spice only
.param width = 1.41
