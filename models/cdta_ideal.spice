* Ideal CDTA

* Tie every unused output to a node with a DC path, ground or a 0 V source, or the
* operating point has no solution. xm tied back to z gives g1 = gm (siemens).
.subckt cdta_ideal p n z xp1 xp2 xm gm=10u

* Hold p and n at 0 V
vp p 0 0
vn n 0 0

* Drive iz = ip - in out of z into its load
fzp 0 z vp 1
fzn z 0 vn 1

* Copy gm vz to xp1 and xp2, inverted to xm
gxp1 0 xp1 z 0 {gm}
gxp2 0 xp2 z 0 {gm}
gxm  xm 0 z 0 {gm}
.ends cdta_ideal
