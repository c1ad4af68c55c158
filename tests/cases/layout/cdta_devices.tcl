# Device list of one CDTA, in the form the views stage writes to
# build/views/cdta.devices.tcl (draft sizes of the first design, kept as a layout test input).
# Each device: kind (nfet|pfet), terminals d g s b, W and L in um, fingers nf, multiplier m.
ports {p n z xp1 xp2 xm ib ibc vref vdd vss}
devices {
  mrc   {kind pfet d ibc g ibc s vdd b vdd w 1   l 8 nf 1 m 1}
  mcp   {kind pfet d p   g ibc s vdd b vdd w 1   l 8 nf 1 m 8}
  mcn   {kind pfet d n   g ibc s vdd b vdd w 1   l 8 nf 1 m 8}
  mp1   {kind nfet d p1c g p   s vss b vss w 1   l 4 nf 1 m 1}
  mp1c  {kind nfet d p   g vref s p1c b vss w 4 l 1 nf 1 m 1}
  mp2   {kind nfet d p2c g p   s vss b vss w 1   l 4 nf 1 m 1}
  mp2c  {kind nfet d a   g vref s p2c b vss w 4 l 1 nf 1 m 1}
  mpa   {kind pfet d a1c g a   s vdd b vdd w 1   l 4 nf 1 m 1}
  mpac  {kind pfet d a   g vref s a1c b vdd w 4 l 1 nf 1 m 1}
  mpb   {kind pfet d b1c g a   s vdd b vdd w 1   l 4 nf 1 m 1}
  mpbc  {kind pfet d z   g vref s b1c b vdd w 4 l 1 nf 1 m 1}
  mn1   {kind nfet d n1c g n   s vss b vss w 1   l 4 nf 1 m 1}
  mn1c  {kind nfet d n   g vref s n1c b vss w 4 l 1 nf 1 m 1}
  mn2   {kind nfet d n2c g n   s vss b vss w 1   l 4 nf 1 m 1}
  mn2c  {kind nfet d z   g vref s n2c b vss w 4 l 1 nf 1 m 1}
  mrb   {kind pfet d ib  g ib  s vdd b vdd w 1   l 8 nf 1 m 1}
  mt    {kind pfet d cs  g ib  s vdd b vdd w 1   l 8 nf 1 m 8}
  m1    {kind pfet d d1  g z   s cs  b cs  w 60  l 1 nf 6 m 1}
  m2    {kind pfet d d2  g vref s cs b cs  w 60  l 1 nf 6 m 1}
  md1   {kind nfet d d1  g d1  s vss b vss w 0.5 l 6 nf 1 m 2}
  md2   {kind nfet d d2  g d2  s vss b vss w 0.5 l 6 nf 1 m 2}
  me1   {kind nfet d e1  g d1  s vss b vss w 0.5 l 6 nf 1 m 1}
  mf1   {kind pfet d e1  g e1  s vdd b vdd w 0.5 l 4 nf 1 m 1}
  me2   {kind nfet d e2  g d2  s vss b vss w 0.5 l 6 nf 1 m 2}
  mf2   {kind pfet d e2  g e2  s vdd b vdd w 0.5 l 4 nf 1 m 2}
  mx1p  {kind pfet d xp1 g e2  s vdd b vdd w 0.5 l 4 nf 1 m 2}
  mx1n  {kind nfet d xp1 g d1  s vss b vss w 0.5 l 6 nf 1 m 2}
  mx2p  {kind pfet d xp2 g e2  s vdd b vdd w 0.5 l 4 nf 1 m 2}
  mx2n  {kind nfet d xp2 g d1  s vss b vss w 0.5 l 6 nf 1 m 2}
  mxmp  {kind pfet d xm  g e1  s vdd b vdd w 0.5 l 4 nf 1 m 2}
  mxmn  {kind nfet d xm  g d2  s vss b vss w 0.5 l 6 nf 1 m 2}
}
