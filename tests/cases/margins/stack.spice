* stack: a two-device tail copying its diode stack, a cascoded mirror and a resistor
.subckt stack in out ib vc vdd vss
xd1 m1 ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 m=1
xd2 ib ib m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 m=1
xt1 vdd ib m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 m=1
xt2 m2 ib out vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 m=1
xa in in s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 m=1
xb c in s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 m=1
xc out vc c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 m=1
xr1 s1 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=100 mult=1
xr2 s2 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=100 mult=1
.ends stack
