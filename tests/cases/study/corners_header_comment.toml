[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]] # hot fast corner
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
