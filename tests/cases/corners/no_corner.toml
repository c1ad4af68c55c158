# A limits file with rows and no corner.
kind = "analog"

[[spec]]
name = "alpha_p"
min = 0.97
