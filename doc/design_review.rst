Design review: cases from the second review of the plan
=========================================================

The cases below came from a second reading of the plan and the specification (no
simulation was behind them). Each is entered here, in the project's words, with the
rule it adds and where the project answers it. The state of each is also listed in
docs/review.md.

1. A fast start-up ramp can start a dead start-up circuit
---------------------------------------------------------

The specification's only start-up figure ramps the supply from 0 to 3.3 V in 10 us.
Large, matched core devices put about 1 pF on the mirror gate nodes, so the ramp alone
pushes C dV/dt = 1 pF x 0.33 V/us = 0.33 uA through the core, near its 0.4 uA branch
current: a missing or purely capacitive start-up circuit would pass that bench. A
supply that rises in 10 ms gives 0.33 nA, which leakage can swallow, and a supply dip
does not re-arm a capacitive starter.

Rule for the bias generator (not built yet): its start-up path conducts at DC until the
core carries current, and the project adds a bench at every corner with a supply ramp
of 10 ms or slower and a supply dip, held to the same 0.98 to 1.02 ratio as the locked
``startup`` row. State: not built yet; the case stands on signoff/pending under the
bias generator's start-up row.

2. Excess phase budgeted in fixed degrees lets high-Q chips miss Q or oscillate
---------------------------------------------------------------------------------

A lag phi (rad) around the two-integrator loop gives 1/Q_eff = 1/Q - phi. The plan's
own figure (5.6 degrees turning Q = 1 into 1.11) follows it. A fixed budget of a few
degrees is harmless at Q = 1 but not at Q = 5 (4 degrees give Q = 7.7 and a BP peak
3.7 dB high) or Q = 10 (5.6 degrees leave almost no damping).

The shortest simulation that shows it (tests/lag.test: the ideal macromodel biquad
with one first-order lag between x1 and p2, ngspice AC, 27 C): Q = 1 with 4 degrees
reads Q = 1.078 (formula 1.075); Q = 5 with 4 degrees reads Q = 7.69 with the BP peak
3.71 dB high (formula 7.68). The case holds.

Rule: the lag budget scales with 1/Q, and it holds both rows that the lag moves. The
BP peak rises about as Q does, so the +1 dB peak row (Qeff/Q <= 10^(1/20) = 1.122) is
tighter than the Q row (1.15): a budget from the Q row alone, 1.49 degrees at Q = 5,
simulated to Q x1.15 with a peak of +1.21 dB. The solve stage's budget is
phi <= (1 - 1/1.122)/Q rad: 6.23 degrees at Q = 1, 1.25 at Q = 5, 0.62 at Q = 10; it
refuses a chip whose assumed lag exceeds it, and the size stage holds its estimate of
the loop's lag (from the mirror poles in the gm/ID tables, at every corner, at the
chip's f0) against it and reports Q with that lag per corner. State: fixed in solve and
size. Still open: predict does not yet compute the real Q and peak gain of the biquad
at every corner (the biquad is not built), and the extracted chip at Q of about 5 is
not simulated; the size stage's lag estimate leaves out wiring, which the extracted
cell shows doubling the lag (docs/review.md, R4).
