* no_fet: a cell of one resistor
.subckt nofet a vss
xr a vss vss sky130_fd_pr__res_xhigh_po_0p69 l=100 mult=1
.ends nofet
