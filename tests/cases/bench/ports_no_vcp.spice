* test input of the cell bench: a cdta without its vcp port
.subckt cdta p n z xp1 xp2 xm ib ibc vcn vref vdd vss
.ends cdta
