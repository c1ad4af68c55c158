# The seven corners, tt_hot at 120 C instead of 125 C.
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "sf"
process = "sf"
vdd = 3.3
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 3.3
temp = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 3.3
temp = 120
