* bias cell with its ports in another order
.subckt bias vdd vss trim[0] trim[1] trim[2] trim[3] trim[4] vref vcp vcn ibc2 ibc1 ib2 ib1
.ends bias
