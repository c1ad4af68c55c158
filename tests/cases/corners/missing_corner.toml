# Six of the seven corners: tt_hot is missing.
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
