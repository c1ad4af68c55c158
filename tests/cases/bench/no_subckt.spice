* test input of the cell bench: a netlist that defines another cell only
.subckt cdta_x p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss
.ends cdta_x
