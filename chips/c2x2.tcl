# Chip with C2 = 2 C1
name      c2x2
kit       sky130A
supply    3.3
targets   {f0 159.155e3 Q 1 H0 1}
C1        6e-12
C2        12e-12
trim_bits 5
# The supplies come first, so the views must take the pins by name.
pins      {vdd vss iin io1 io2 trim[4] trim[3] trim[2] trim[1] trim[0]}
