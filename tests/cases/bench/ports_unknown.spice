* test input of the cell bench: a cdta with a port the bench does not drive (foo)
.subckt cdta p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss foo
r1 foo vss 1k
.ends cdta
