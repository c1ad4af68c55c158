* short_line: a transistor with three nodes
.subckt short a b vdd vss
xa a b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
.ends short
