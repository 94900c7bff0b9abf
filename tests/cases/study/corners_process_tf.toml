[[corner]]
name = "tf_cold"
process = "tf"
vdd = 1.8
temp = -40
