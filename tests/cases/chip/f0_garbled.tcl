# Bad chip dict for tests/chip.test: f0 written 1O0k (a letter O for a zero, and a suffix).
# expect-key: targets.f0
# expect-reason: is not a number
name      caseref
kit       sky130A
supply    3.3
targets   {f0 1O0k Q 1 H0 1}
C1        10e-12
C2        10e-12
trim_bits 5
pins      {iin io1 io2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss}
