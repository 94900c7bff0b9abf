# Two corners among other tables
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
# cold slow corner with high passives
name = "ss_cold"
process = "ss"

vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "tc"
at = {vdd = [1.8, 3.3]}
