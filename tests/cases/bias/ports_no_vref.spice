* bias cell without vref
.subckt bias trim[4] trim[3] trim[2] trim[1] trim[0] ib1 ib2 ibc1 ibc2 vcn vcp vdd vss
.ends bias
