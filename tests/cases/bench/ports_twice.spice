* test input of the cell bench: a cdta whose port list names z twice
.subckt cdta p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss z
.ends cdta
