* test input of the cell bench: a cdta whose second device names a model the kit
* lacks, so ngspice fails and the bench must exit non-zero
.subckt cdta p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss
xm0 p p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 m=1
xm1 n n vss vss sky130_fd_pr__nfet_nosuchmodel w=1 l=4 nf=1 m=1
.ends cdta
