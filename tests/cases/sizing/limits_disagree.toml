# kurtile runner case: two corners of one process with different passive corners
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.8
temp = 125
res = "high"
cap = "high"
