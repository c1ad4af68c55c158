* test input of the cell bench: the first design's port list, without vcn and vcp
.subckt cdta p n z xp1 xp2 xm ib ibc vref vdd vss
.ends cdta
