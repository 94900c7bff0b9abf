[[corner]]
name = "cold"
process = "ss"
vdd = 1.8
temp = -40

[[corner]]
name = "cold"
process = "sf"
vdd = 1.8
temp = -40
