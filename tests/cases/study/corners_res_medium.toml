[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "medium"
