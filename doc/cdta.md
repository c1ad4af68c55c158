# The CDTA cell: a user guide

## The design

`cdta` is one current-differencing transconductance amplifier of the biquad, on the
5 V devices of SKY130 (`sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5`)
at 3.3 V. Its current-differencing unit (CDU) takes two input currents at p and n and
delivers iz = ip - in at z; its transconductor turns the z voltage into three output
currents, xp1 = xp2 = +gm vz and xm = -gm vz. The reference chip sizes it for
gm = 10 uS. The size stage (lib/distil/size.tcl) makes the device list and
`distil-gm views` writes cells/cdta.spice from it; the table below is that netlist.
Connections are drain, gate, source, body; sizes are W and L in um, fingers nf and
multiplier m.

| device | type | role | d g s b | W / L, nf, m |
|---|---|---|---|---|
| mrc | pfet | diode of the ibc port; reference of the two CDU sources (1:8) | ibc ibc vdd vdd | 0.42 / 8, 1, 1 |
| mcp | pfet | source of the p input's bias current ibc | p ibc vdd vdd | 0.42 / 8, 1, 8 |
| mcn | pfet | source of the n input's bias current ibc | n ibc vdd vdd | 0.42 / 8, 1, 8 |
| mp1 | nfet | p input diode (through its cascode) | p1c p vss vss | 0.61 / 4, 1, 1 |
| mp1c | nfet | cascode of mp1, gate on vref | p vref p1c vss | 0.85 / 1, 1, 1 |
| mp2 | nfet | copy of p into the pfet diode at a | p2c p vss vss | 0.61 / 4, 1, 1 |
| mp2c | nfet | cascode of mp2 | a vref p2c vss | 0.85 / 1, 1, 1 |
| mpa | pfet | pfet diode at a (through its cascode) | a1c a vdd vdd | 1.53 / 4, 1, 1 |
| mpac | pfet | cascode of mpa | a vref a1c vdd | 2.18 / 1, 1, 1 |
| mpb | pfet | copy of a: sources the p current into z | b1c a vdd vdd | 1.53 / 4, 1, 1 |
| mpbc | pfet | cascode of mpb | z vref b1c vdd | 2.18 / 1, 1, 1 |
| mn1 | nfet | n input diode (through its cascode) | n1c n vss vss | 0.61 / 4, 1, 1 |
| mn1c | nfet | cascode of mn1 | n vref n1c vss | 0.85 / 1, 1, 1 |
| mn2 | nfet | copy of n: sinks the n current out of z | n2c n vss vss | 0.61 / 4, 1, 1 |
| mn2c | nfet | cascode of mn2 | z vref n2c vss | 0.85 / 1, 1, 1 |
| mrb | pfet | diode of the ib port; reference of the tail (1:8) | ib ib vdd vdd | 1.01 / 8, 1, 1 |
| mt | pfet | tail of the pair, IB | cs ib vdd vdd | 1.01 / 8, 1, 8 |
| m1 | pfet | pair input, gate on z, in its own n-well tied to cs | d1 z cs cs | 34.64 / 1, 4, 1 |
| m2 | pfet | pair input, gate on vref, same well | d2 vref cs cs | 34.64 / 1, 4, 1 |
| md1 | nfet | diode of the drain current I1 | d1 d1 vss vss | 0.62 / 4, 1, 2 |
| md2 | nfet | diode of the drain current I2 | d2 d2 vss vss | 0.62 / 4, 1, 2 |
| me1 | nfet | copy of I1 at half current, folded to e1 | e1 d1 vss vss | 0.62 / 4, 1, 1 |
| mf1 | pfet | pfet diode at e1 (I1 / 2) | e1 e1 vdd vdd | 1.54 / 4, 1, 1 |
| me2 | nfet | copy of I2, folded to e2 | e2 d2 vss vss | 0.62 / 4, 1, 2 |
| mf2 | pfet | pfet diode at e2 (I2) | e2 e2 vdd vdd | 1.54 / 4, 1, 2 |
| mx1p | pfet | sources I2 into xp1 | xp1 e2 vdd vdd | 1.54 / 4, 1, 2 |
| mx1n | nfet | sinks I1 out of xp1 | xp1 d1 vss vss | 0.62 / 4, 1, 2 |
| mx2p | pfet | sources I2 into xp2 | xp2 e2 vdd vdd | 1.54 / 4, 1, 2 |
| mx2n | nfet | sinks I1 out of xp2 | xp2 d1 vss vss | 0.62 / 4, 1, 2 |
| mxmp | pfet | sources I1 into xm | xm e1 vdd vdd | 1.54 / 4, 1, 2 |
| mxmn | nfet | sinks I2 out of xm | xm d2 vss vss | 0.62 / 4, 1, 2 |

Every cascode gate sits on vref, so each nfet diode and its copies see the same
VDS = vref - VGS(cascode), near 0.7 V, and the pfet mirrors about 0.8 V. The CDU is
class A: a signal current must stay below its branch current ibc.

## Ports

In the order of `.subckt cdta` in cells/cdta.spice. The nominal bias is the one in
the netlist's header line (gm = 10 uS).

| port | direction | what it carries | nominal |
|---|---|---|---|
| p | current input | the non-inverting input current ip, into a biased nfet diode | ibc = 0.25 uA of bias in the diode |
| n | current input | the inverting input current in | ibc = 0.25 uA of bias in the diode |
| z | current output | iz = ip - in; its voltage drives the pair (m1) | held at vref by the bench for the alpha rows |
| xp1 | current output | +gm vz | gm = 10 uS |
| xp2 | current output | a second copy of +gm vz | gm = 10 uS |
| xm | current output | the inverted copy, -gm vz (tied back to z in CDTA1 for g1) | gm = 10 uS |
| ib | bias input | current drawn out of the pfet diode mrb; sets the tail IB at 8 times | 0.1272 uA (IB = 1.018 uA) |
| ibc | bias input | current drawn out of the pfet diode mrc; sets each CDU branch at 8 times | 0.03125 uA (ibc = 0.25 uA) |
| vref | bias voltage | gate of every cascode and of m2, the pair's reference input | 1.5 V |
| vdd | supply | positive supply | 3.3 V |
| vss | supply | ground, body of the nfets | 0 V |

## Build and check

    make                          # tables, sizing, cells/cdta.spice and xschem views, layout, all into build/
    make bench                    # the cell bench on the schematic at the seven corners (build/bench/cell/CORNER/)
    signoff run signoff/cdta.toml # DRC, LVS, extraction, the bench on the extracted cell, rebuilt views, the fault

`make` writes the generated views into build/; `make update-views` copies them over
the committed cells/cdta.spice and xschem/cdta.sch, cdta.sym, which sign-off holds
equal to a fresh build. The last line of `signoff run` reads `SIGNOFF PASS` only when
the cell is signed off. Run `make test` for the tool's own tests.

## Results at the worst corners

From the sign-off of 2026-12-23, `signoff run signoff/cdta.toml` on the extracted
cell at the seven corners (tt, ss, ff, sf, fs at 27 C; tt_cold at -40 C and tt_hot at
125 C, all at 3.3 V): SIGNOFF PASS. Each figure is the worst of the seven corners;
the limits are those of signoff/cdta.limits.toml.

| row | figure | worst corner | limit | state |
|---|---|---|---|---|
| alpha_p | 0.9887 | ff | 0.97 to 1.03 | met |
| alpha_n | 0.9885 | ff | 0.97 to 1.03 | met |
| gm_prediction_pct | 0.73 % | ff | at most 5.0 % | met |
| gm_doubling | 1.934 | tt_cold | 1.8 to 2.2 | met |
| x_copy_pct | 0.18 % | ff | at most 2.0 % | met |
| rz_mohm | 8701 MOhm | fs | at least 10 MOhm | met |
| isupply_ua | 4.59 uA | ff | at most 5.0 uA | met |

Stretch rows, printed and gating nothing:

| row | figure | worst corner | limit | state |
|---|---|---|---|---|
| zin_p_kohm | 502 kOhm | tt_hot | at most 10 kOhm | missed: the p input is a diode at 0.25 uA, about 1/gm; 10 kOhm needs a regulated input |
| zout_x_mohm | 62 MOhm | sf | at least 10 MOhm | met |
| gm_phase_deg | 2.86 deg | tt_hot | at most 1 deg | missed: the schematic reads 1.23 deg (`make bench`); the layout's wiring doubles it |
| alpha_phase_deg | 3.07 deg | tt_hot | at most 1 deg | missed: the schematic reads 0.96 deg (`make bench`); the layout's wiring more than triples it |

The three misses stand on signoff/pending as `distil:stretch:cdta:ROW` rows. Their
reasons start with `tool:`, because signoff drops a stretch row under which nothing
fails and its lock admits no other new row. The layout of the same run: 340.8 um x 26.6 um, 9055 um2, with 787 fF of wiring capacitance.

## What the budgets say about the next design

This cell meets every binding row, but not the biquad's budgets behind them. Its
mirrors are too small to match: the size stage (`distil-gm size chips/ref.tcl`,
2026-12-23) gives sigma(f0)/f0 of 9.7 % from the cells against a budget of 2 %. Yet
they are already too slow: the extracted cell lags 2.86 and 3.07 deg at 159 kHz, and
the loop's budget is 6.23 deg in all at Q = 1.

By the Pelgrom formula (arithmetic, with A_VT of 13 to 18 mV um from the tables), a
mirror of sigma about 1 % at gm/ID 5 to 10 needs 50 to 200 um2 of gate. At 0.25 uA that gate puts the
mirror's pole near 1 MHz, about 10 deg a pole at 159 kHz. Larger mirrors alone cannot
meet both f0_mismatch and the Q and BP peak rows.

The next cell keeps the topology and changes the devices and the phase budget, as
the review of this cell asks (Review table of distil-gm, R10 and R15): mirrors
source-degenerated with res_xhigh_po, whose ratio is set by resistors that add no
gate capacitance; more current in each branch, within the 5.0 uA cell row (R16); and
a stated phase compensation, for example a series res_xhigh_po with C2.
