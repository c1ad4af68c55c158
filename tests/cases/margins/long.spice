* long: a three-device sink, a diode stack between two inner nets and a lone cascode
.subckt long o g a b vc vdd vss
xa3 o g s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 nf=1 m=1
xb3 s1 g s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 nf=1 m=1
xc3 s2 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 nf=1 m=1
xp1 a a t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 m=1
xp2 t1 a b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 m=1
xk vdd vc o vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 m=1
.ends long
