# Bad chip dict for tests/chip.test: six trim pins for a 5-bit trim.
# expect-key: pins
# expect-reason: is not a pin
name      caseref
kit       sky130A
supply    3.3
targets   {f0 159.155e3 Q 1 H0 1}
C1        10e-12
C2        10e-12
trim_bits 5
pins      {iin io1 io2 trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss}
