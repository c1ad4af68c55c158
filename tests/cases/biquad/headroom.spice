* headroom: a cell with a tail stack, a bias cell with a trim cell, a bit inverter, a start-up kick and a sink stack
.subckt cdta z ib vdd vss
xt1 t ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 m=1
xt2 cs ib t vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 m=1
xm1 vss z cs cs sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 m=1
.ends cdta
.subckt bias trim[0] ib vdd vss
xmu1_a us1 gp mu1_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=16 nf=1 m=1
xmu1_b mu1_s1 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=16 nf=1 m=1
xmw1 dac tn0 us1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 nf=1 m=1
xmin_0 tn0 trim[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 m=1
xmsk gp su vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 m=1
xmd1_1_a ib dac md1_1_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=16 nf=1 m=1
xmd1_1_b md1_1_s1 dac md1_1_s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=16 nf=1 m=1
xmd1_1_c md1_1_s2 dac vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=16 nf=1 m=1
.ends bias
.subckt biquad iin trim[0] vdd vss
xcdta1 z1 ib1 vdd vss cdta
xcdta2 z2 ib1 vdd vss cdta
xbias trim[0] ib1 vdd vss bias
.ends biquad
