* Ideal CDTA, equation (1) of "Cascadable current-mode filters using CDTAs":
*   vp = vn = 0,  iz = ip - in,  ix = gm vz
* p and n are zero-volt sources to ground, so their currents ip, in (flowing into
* the terminals) are the branch currents of vp and vn. iz leaves z into the external
* Zz. xp1 and xp2 are two copies of +gm vz (current out of the terminal into its
* load); xm is the inverted copy -gm vz, which tied back to z realises g1 = gm.
* Every unused output must go to a node with a DC path (ground, or a 0 V source).
* gm in siemens.
.subckt cdta_ideal p n z xp1 xp2 xm gm=10u
vp p 0 0
vn n 0 0
* F n+ n- vctrl k: k*I(vctrl) flows from n+ through the element to n-.
fzp 0 z vp 1
fzn z 0 vn 1
* G n+ n- c+ c- g: g*(v(c+) - v(c-)) flows from n+ through the element to n-.
gxp1 0 xp1 z 0 {gm}
gxp2 0 xp2 z 0 {gm}
gxm  xm 0 z 0 {gm}
.ends cdta_ideal
