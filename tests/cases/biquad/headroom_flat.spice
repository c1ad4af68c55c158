* headroom: the same biquad flat, as the extraction writes it, with renamed devices and prefixed nets
.subckt biquad iin trim[0] vdd vss
X0 xcdta1_t ib1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.94 as=0.49 ps=3.94 w=1.68 l=20
X1 xcdta1_cs ib1 xcdta1_t vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.49 pd=3.94 as=0.49 ps=3.94 w=1.68 l=20
X2 vss z1 xcdta1_cs xcdta1_cs sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X3 xbias_us1 xbias_gp xbias_mu1_s1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=16
X4 xbias_mu1_s1 xbias_gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=16
X5 xbias_dac xbias_tn0 xbias_us1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=1
X6 xbias_tn0 trim[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5
X7 xbias_gp xbias_su vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 ib1 xbias_dac xbias_md1_1_s1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=16
X9 xbias_md1_1_s1 xbias_dac xbias_md1_1_s2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=16
X10 xbias_md1_1_s2 xbias_dac vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=16
C0 xcdta1_t vss 1.2e-15
.ends
