* test input of the cell bench: a cdta without its vss port
.subckt cdta p n z xp1 xp2 xm ib ibc vcn vcp vref vdd
.ends cdta
