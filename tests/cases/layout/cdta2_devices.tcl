# Second-design device list
ports {p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss}
devices {
  mrc {kind pfet d ibc g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_1 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_2 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_3 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_4 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_5 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_6 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_7 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_8 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_9 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_10 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_11 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_12 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_13 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_14 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_15 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcz_16 {kind pfet d zs g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mczc {kind pfet d z g vcp s zs b vdd w 2.0 l 1.0 nf 1 m 1}
  mcn_1 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_2 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_3 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_4 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_5 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_6 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_7 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcn_8 {kind pfet d gns g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mcnc {kind pfet d gn g vcp s gns b vdd w 2.0 l 1.0 nf 1 m 1}
  mcr_1 {kind pfet d nr g ibc s vdd b vdd w 0.42 l 8.0 nf 1 m 1}
  mnr {kind nfet d nr g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_1 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_2 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_3 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_4 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_5 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_6 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_7 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mps_8 {kind nfet d p g nr s vss b vss w 0.42 l 8.0 nf 1 m 1}
  mpg {kind nfet d z g vcn s p b vss w 4.0 l 1.0 nf 1 m 1}
  mng {kind nfet d gn g vcn s n b vss w 4.0 l 1.0 nf 1 m 1}
  mn2 {kind nfet d n g gn s sn2 b vss w 0.5 l 2.0 nf 1 m 1}
  rn2 {kind res r0 sn2 r1 vss b vss w 0.69 l 237.75}
  mn3 {kind nfet d n3 g gn s sn3 b vss w 0.5 l 2.0 nf 1 m 1}
  rn3 {kind res r0 sn3 r1 vss b vss w 0.69 l 237.75}
  mn3c {kind nfet d z g vcn s n3 b vss w 4.0 l 1.0 nf 1 m 1}
  mrb1 {kind pfet d ibm g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mrb2 {kind pfet d ib g ib s ibm b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_1 {kind pfet d ta_1 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_1 {kind pfet d csa g ib s ta_1 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_2 {kind pfet d ta_2 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_2 {kind pfet d csa g ib s ta_2 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_3 {kind pfet d ta_3 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_3 {kind pfet d csa g ib s ta_3 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_4 {kind pfet d ta_4 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_4 {kind pfet d csa g ib s ta_4 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_5 {kind pfet d ta_5 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_5 {kind pfet d csa g ib s ta_5 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_6 {kind pfet d ta_6 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_6 {kind pfet d csa g ib s ta_6 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_7 {kind pfet d ta_7 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_7 {kind pfet d csa g ib s ta_7 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1a_8 {kind pfet d ta_8 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2a_8 {kind pfet d csa g ib s ta_8 b vdd w 0.84 l 20.0 nf 1 m 1}
  m1a {kind pfet d da g z s csa b csa w 34.64 l 1.0 nf 4 m 1}
  m2a {kind pfet d xp1 g vref s csa b csa w 34.64 l 1.0 nf 4 m 1}
  mda {kind nfet d da g da s sda b vss w 1.0 l 2.0 nf 1 m 1}
  rda {kind res r0 sda r1 vss b vss w 0.69 l 93.43}
  mca {kind nfet d xp1 g da s sca b vss w 1.0 l 2.0 nf 1 m 1}
  rca {kind res r0 sca r1 vss b vss w 0.69 l 93.43}
  mt1b_1 {kind pfet d tb_1 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_1 {kind pfet d csb g ib s tb_1 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_2 {kind pfet d tb_2 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_2 {kind pfet d csb g ib s tb_2 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_3 {kind pfet d tb_3 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_3 {kind pfet d csb g ib s tb_3 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_4 {kind pfet d tb_4 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_4 {kind pfet d csb g ib s tb_4 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_5 {kind pfet d tb_5 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_5 {kind pfet d csb g ib s tb_5 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_6 {kind pfet d tb_6 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_6 {kind pfet d csb g ib s tb_6 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_7 {kind pfet d tb_7 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_7 {kind pfet d csb g ib s tb_7 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1b_8 {kind pfet d tb_8 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2b_8 {kind pfet d csb g ib s tb_8 b vdd w 0.84 l 20.0 nf 1 m 1}
  m1b {kind pfet d db g z s csb b csb w 34.64 l 1.0 nf 4 m 1}
  m2b {kind pfet d xp2 g vref s csb b csb w 34.64 l 1.0 nf 4 m 1}
  mdb {kind nfet d db g db s sdb b vss w 1.0 l 2.0 nf 1 m 1}
  rdb {kind res r0 sdb r1 vss b vss w 0.69 l 93.43}
  mcb {kind nfet d xp2 g db s scb b vss w 1.0 l 2.0 nf 1 m 1}
  rcb {kind res r0 scb r1 vss b vss w 0.69 l 93.43}
  mt1m_1 {kind pfet d tm_1 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_1 {kind pfet d csm g ib s tm_1 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_2 {kind pfet d tm_2 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_2 {kind pfet d csm g ib s tm_2 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_3 {kind pfet d tm_3 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_3 {kind pfet d csm g ib s tm_3 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_4 {kind pfet d tm_4 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_4 {kind pfet d csm g ib s tm_4 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_5 {kind pfet d tm_5 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_5 {kind pfet d csm g ib s tm_5 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_6 {kind pfet d tm_6 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_6 {kind pfet d csm g ib s tm_6 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_7 {kind pfet d tm_7 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_7 {kind pfet d csm g ib s tm_7 b vdd w 0.84 l 20.0 nf 1 m 1}
  mt1m_8 {kind pfet d tm_8 g ib s vdd b vdd w 0.84 l 20.0 nf 1 m 1}
  mt2m_8 {kind pfet d csm g ib s tm_8 b vdd w 0.84 l 20.0 nf 1 m 1}
  m1m {kind pfet d dm g vref s csm b csm w 34.64 l 1.0 nf 4 m 1}
  m2m {kind pfet d xm g z s csm b csm w 34.64 l 1.0 nf 4 m 1}
  mdm {kind nfet d dm g dm s sdm b vss w 1.0 l 2.0 nf 1 m 1}
  rdm {kind res r0 sdm r1 vss b vss w 0.69 l 93.43}
  mcm {kind nfet d xm g dm s scm b vss w 1.0 l 2.0 nf 1 m 1}
  rcm {kind res r0 scm r1 vss b vss w 0.69 l 93.43}
}
