[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 105

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
