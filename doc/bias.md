# Bias generator

The bias generator sets both transconductances of the biquad, so f0 follows its
output current one to one. It is a constant-gm (beta-multiplier) core on
res_xhigh_po with a start-up circuit, a 5-bit binary trim of 93 identical half-unit
cells, and the distribution of IB1, IB2, the CDU bias ibc and the three bias voltages
to the two CDTAs. You will find its generator in lib/distil/bias.tcl, its prediction
in lib/distil/predict.tcl, the netlist in cells/bias.spice, the schematic and symbol
in xschem/, the layout script in layout/bias.tcl and its sign-off in
signoff/bias.toml.

## Ports

| port | direction | what it carries |
|---|---|---|
| `trim[4]` to `trim[0]` | input | the trim code, static, each bit at vdd (1) or vss (0) |
| `ib1`, `ib2` | output, sinking | the trimmed current of each CDTA's ib port, 0.1411 uA at code 16 and tt for the reference chip |
| `ibc1`, `ibc2` | output, sinking | each CDTA's ibc port, 0.05 uA, from the core |
| `vcn` | output | the gates of the cells' nfet common-gate input, follower and cascode, 1.98 V at tt |
| `vcp` | output | the gates of the cells' pfet cascodes, 1.6 V at tt (1.7 V below vdd) |
| `vref` | output | the pairs' reference input, 1.24 V at tt |
| `vdd`, `vss` | supply | 3.3 V and ground |

The outputs sink current from the cells' pfet reference diodes, so a testbench loads
each one with the same diode.

## How it works

The core is an nfet diode mc1 and a degenerated nfet mc2, 16 times wider, with four
segments of res_xhigh_po (1.41 um wide) from mc2's source to vss, and a pfet mirror
mc3 and mc4 on top. The loop settles where VGS1 = VGS2 + I R, which in weak inversion
gives I = n UT ln(16) / R. The gm of a device at a fixed current density then tracks
1/R, and with the kit's resistor model (no temperature coefficient) the cells' gm
holds within a few % from -40 C to 125 C at one code. mc2's body sits on vss, so it
sees VSB = I R and the prediction looks it up on the tables' body axis.

The start-up conducts at DC until the core runs. A chain of two pfet diodes, each a
stack of eight 0.42/20 um devices in its own well, splits the supply in half and sets
8 to 35 nA in a pull-up of the same stack that holds a sense node high. While the
core's nfet gate gn is low, the sense node keeps the kick device msk on, which pulls
the pfet gates down and starts the core. Once gn rises, the sense device mss (1/8 um)
pulls the node low and the kick lets go. At half the supply the chain's diodes run
above threshold, so at the operating point the sense carries 2.5 to 11 times the
pull-up's current over the corners, -40 to 125 C and 3.0 to 3.6 V. The kick therefore
fires again whenever the core runs below about a tenth of its current, for example
when gn keeps its charge through a supply dip. IB1 stays above half its operating
value from 7.9 to 8.8 us into a 10 us supply ramp at the seven corners, and from 8.2
to 30.5 us after the supply returns from a dip (the extracted layout in `.ci/run` on
commit 73dd152, the waveforms read again with the start-up testbench's present rise
time).

The trim takes its half units from the pfet mirror's gate. IB = I_half (31 + 2 code),
so code 0 gives 31/63 = 0.492 of code 16, each step 2/63 = 3.17 % and the full scale
95/63 = 1.508, inside the window of 3.125 % to 3.2 % that the trim rows leave. Each
half unit is a stack of two 0.84/16 um pfets with its own 0.84/1 um switch; the 31
base cells have their switches tied on, and bit k switches 2^(k+1) cells through an
inverter. mc3 and mc4 are 32 of the same cells, so every ratio is a count of units.

The trimmed current enters an nfet diode of stacks of three 0.84/16 um devices (29
for the reference chip), and each output copies it through 8 stacks under a cascode
on vcn. The ibc sinks copy the core's nfet diode.

vcn and vref are each fed by 32 copies of the pfet mirror's unit. vcn is a replica of
the cells' n input: a copy of the follower mng (4/1 um) as a diode over a 1/4 um level
diode. vcn then follows the follower's VGS over temperature and corner, so the n input
keeps its VDS where a plain diode stack let it fall into triode at tt_hot. vref is a
drop across 368 um of res_xhigh_po (0.69 um wide, four segments) above a second level
diode. The core's current through a resistor of the core's own kind is a PTAT drop that
does not move with the resistor's corner, and it keeps vref, and with it the pairs'
tails, clear of vdd at 125 C and 3.0 V. vcp is a stack of four 0.42/16 um pfet diodes
over an nfet copy, so it follows vdd.

| output | -40 C | 27 C | 125 C | spread over the corners at 27 C |
|---|---|---|---|---|
| vcn | 2.12 V | 1.98 V | 1.78 V | 1.82 to 2.14 V (sf to fs) |
| vref | 1.21 V | 1.24 V | 1.28 V | 1.17 to 1.30 V (sf to fs) |

The table gives the schematic's operating point at tt and 3.0 V, code 16. A supply of
3.6 V raises vcn by 4 mV and vref by 9 mV.

## Sizing and prediction

`distil-gm bias CHIP` (or `make bias-views`) sizes the block for the chip and writes
its views. It sets the output counts at the chip's IB1/IB2 ratio and centres the
trim: IB1 at code 16 and tt is the current whose predicted f0 on the extracted
layout meets the chip's target, 1.109 times the cell's ib port current for the
reference chip, since the layout and the loop lower f0 by that much. The
distribution diode takes that ratio in whole units (32 / 1.109, so 29) and the
resistor's length the rest, which keeps the core's current, and with it vcn, vref
and vcp, where the diode stacks were set. It then sizes the ibc copies. `distil-gm predict CHIP` (`make predict`)
prints IB1 and IB2 at every code and corner, and for each corner the largest step,
the code whose f0 lies nearest the chip's target, and the bias supply.

The prediction solves the core's loop from the tables, with mc2 at its own VSB and
the pfet mirror's ratio from the drain voltages of mc3 and mc4, then carries the
current through the trim and the distribution by unit counts with their drain
corrections. Each half unit's drain sits one switch VSG above vss, and the tables give
that VSG with the switch's body on vdd. The prediction reads 0.96 % to 1.22 % below
ngspice at every corner on the schematic (`benches/sweep.tcl`, 2026-12-24). The rest
is spread over the core and the mirrors; the core's 127 mV across R turns each mV of
table error into 0.8 % of current, and the tables, drawn at 5 um, put the 0.84 um
pfet units' VSG 74 mV high. A test holds the core current at tt within 0.6x to 1.6x of
n UT ln(K) / R.

The code for a corner comes from the predicted IB1 and IB2 at every code. Each
cell's gm is read off a curve of the cell's gm against its ib port current, which
the size stage tabulates at every corner, so gm/ID falling at the high codes counts.
Each z node carries its MIM array at the corner, the cell's own pair gates and
junctions (0.118 pF at tt) and the 0.57 pF that extraction adds. The BP peak then
lies 3 % below sqrt(gm1 gm2 / (C1 C2)) / 2 pi, since the cell's transconductors give
1.4 % less gm than the tables and the loop's lag and finite output resistance take
the rest. The prediction carries that as a factor of 0.970, fitted on the schematic
at tt. The other corners read 0.969 to 0.977 and tt_hot 0.952, which moves the
predicted code by about half a step there.

## Testbenches

| bench | what it runs | figures |
|---|---|---|
| `benches/sweep.tcl` | one op at each of the 32 codes | ib_pred_err_pct, trim_step_pct, trim_min_step_pct, trim_low_ratio, trim_full_scale_ratio, isupply_ua |
| `benches/startup.tcl` | a 10 us supply ramp; `--ramp slow` 10 ms; `--ramp dip` 3.3 V to 0 V and back | ib_ratio (IB1 averaged over 100 to 110 us after the ramp over IB1 of the op), start_us |
| `benches/match.tcl` | one op at code 16, one sample a run | ib1_ua, ib2_ib1_err_pct |

Each bench checks its operating point before it reports. vcn, vref and vcp must lie
within 0.5 V of their values and IB1 within 0.5x to 2x of its prediction, or the run
fails: the kit's res_xhigh_po model has a false solution with a node below vss. The
sweep solves its ops with reltol 1e-6, since the default tolerance leaves 0.1 points
of noise on a step whose window is 0.075 points wide. The transients use Gear
integration and average IB1, because trapezoidal integration rings by 10 % at these
currents. Run a bench outside sign-off with `tclsh benches/sweep.tcl --corner ss`.

## Results

These figures come from `signoff run signoff/bias.toml` on the extracted layout at
the seven corners, run on the tree of commit 604d2ba on 2026-12-24. It ends SIGNOFF
PASS: drc, lvs, pex, lef, rebuilt, lock and all 10 spec rows pass, the spec in 358 s.

| row | worst | where | limit |
|---|---|---|---|
| ib_prediction_pct | 2.23 % | tt_hot | at most 5 % |
| trim_step_pct | 3.1728 % | ff | at most 3.2 % |
| trim_min_step_pct | 3.170 % | tt_hot | at least 0 % |
| trim_low_ratio | 0.4926 | tt_hot | at most 0.5 |
| trim_full_scale_ratio | 1.5073 | tt_hot | at least 1.5 |
| startup (10 us ramp) | 1.0002 | ss | 0.98 to 1.02 |
| startup_slow (own, 10 ms ramp) | 1.0000 | every corner | 0.98 to 1.02 |
| startup_dip (own) | 1.0003 | sf | 0.98 to 1.02 |
| ib_mismatch, 40 samples at tt | 1.060 % | tt | at most 1.5 % |
| ib_match_3sigma_pct (stretch) | +1.81 % (low end -1.64 %) | tt | at most 3 % |
| isupply_ua (stretch) | 2.759 uA | tt_hot | at most 3.5 uA |

The layout is 642.66 um by 392.40 um (252,177 um2). The 64 copies that feed vcn and
vref and their resistor made it 73 % larger than the generator with diode stacks.
Its extraction holds 18,388 fF of capacitance in all. On the extracted layout the
prediction differs from ngspice by 0.87 % to 1.15 % at six corners and by 2.23 % at
tt_hot.

The first run of this design, with a chain of three pfet diodes of two devices each,
read 0.890 after the dip at sf. On the extracted layout gn kept 0.57 V through the
dip and rose to 0.74 V with the supply, so the sense device held the kick off while
the core crept up from 3 % of its current. The chain of two long diodes is the mend.

## Corner crossings

The sweep, the fast start-up and the start-up after a dip ran once on the extraction
of the sign-off above at the crossings that the seven corners leave out, with
`tclsh benches/crossings.tcl --bench sweep --netlist ...`, `--bench startup` and
`--bench startup --ramp dip`. The script hands each bench its corner's header with
the temperature, the supply or the passives' corner changed, as signoff does. Every
trim figure and every start-up holds:

| crossing | largest step | least step | low end | full scale | bias supply | start-up | after a dip |
|---|---|---|---|---|---|---|---|
| ss, -40 C | 3.1719 % | 3.1713 % | 0.49252 | 1.5074 | 1.332 uA | 1.0000 | 1.0002 |
| ss, -40 C, 3.0 V | 3.1722 % | 3.1715 % | 0.49249 | 1.5075 | 1.300 uA | 1.0000 | 1.0002 |
| ss, 125 C | 3.1719 % | 3.1701 % | 0.49258 | 1.5073 | 2.333 uA | 1.0002 | 1.0002 |
| ss, 125 C, 3.0 V | 3.1720 % | 3.1702 % | 0.49256 | 1.5073 | 2.304 uA | 1.0002 | 1.0002 |
| ff, 125 C, 3.0 V | 3.1722 % | 3.1693 % | 0.49257 | 1.5072 | 3.325 uA | 1.0000 | 1.0000 |
| ff, 125 C, 3.6 V | 3.1720 % | 3.1693 % | 0.49261 | 1.5072 | 3.408 uA | 1.0000 | 1.0000 |
| ff, -40 C, 3.6 V | 3.1723 % | 3.1714 % | 0.49247 | 1.5074 | 1.945 uA | 1.0000 | 1.0000 |
| sf, -40 C | 3.1722 % | 3.1713 % | 0.49250 | 1.5074 | 1.561 uA | 1.0000 | 1.0008 |
| sf, 125 C | 3.1721 % | 3.1696 % | 0.49257 | 1.5072 | 2.758 uA | 1.0001 | 1.0001 |
| fs, -40 C | 3.1723 % | 3.1715 % | 0.49247 | 1.5075 | 1.575 uA | 1.0000 | 1.0001 |
| fs, 125 C | 3.1711 % | 3.1682 % | 0.49271 | 1.5071 | 2.768 uA | 1.0001 | 1.0001 |
| ss with low R and C | 3.1729 % | 3.1719 % | 0.49239 | 1.5075 | 2.436 uA | 1.0000 | 1.0000 |
| ff with high R and C | 3.1722 % | 3.1709 % | 0.49251 | 1.5074 | 1.755 uA | 1.0001 | 1.0001 |
The bias supply passes its 3.5 uA stretch limit nowhere; it comes closest at ff,
125 C and 3.6 V.

An earlier start-up, with a four-device chain and a 1/1 um sense device, read 0.956
at sf and -40 C and 0.643 after the dip at tt_hot, since a gate charge left on gn
kept the sense device on. A 1/8 um sense device mended that on the diode-stack
design, and the chain of two long diodes mends the dip at sf on this one.

## The resistor's temperature coefficient

The kit's ngspice model gives the body of res_xhigh_po no temperature coefficient,
so sign-off sees IB follow UT alone and the cells' gm stay nearly flat from -40 C to
125 C. In silicon the card's tc1 = -2.47e-3/K and tc2 = 2.7e-6/K2 move R by +17 %
at -40 C and -22 % at 125 C, and IB and gm with it. The study bench
benches/tempco.tcl runs the biquad schematic at a corner and temperature, with every
res_xhigh_po either as the kit draws it or as a plain resistor of its 27 C value with
the card's coefficients, and finds the code whose BP peak is nearest 159.155 kHz over
all 32 codes. Run it with `tclsh benches/tempco.tcl --corner ss --temp -40 --resistor
card`. The table holds its runs on the tree of commit 604d2ba (f0 is read on a grid
of 0.58 %):

| corner, temperature | kit: code | kit: f0 error | kit: supply | card: code | card: f0 error | card: supply |
|---|---|---|---|---|---|---|
| tt, -40 C | 15 | +0.11 % | 8.31 uA | 21 | +0.11 % | 7.86 uA |
| tt, 125 C | 14 | +1.27 % | 14.33 uA | 6 | +0.69 % | 15.84 uA |
| ss, -40 C | 25 | +0.11 % | 8.58 uA | 31 | -3.84 % | 7.96 uA |
| ss, 125 C | 23 | -1.04 % | 14.49 uA | 13 | -0.46 % | 15.76 uA |
| ff, -40 C | 7 | +1.27 % | 8.37 uA | 11 | -1.04 % | 7.70 uA |
| ff, 125 C | 5 | -2.17 % | 14.06 uA | 0 | +1.27 % | 16.45 uA |

One code fell into a false DC point and is left out of its run (code 22 at ss and
125 C with the kit's models); the study keeps its own search, without the
settling of the biquad's testbenches. With the card's coefficients the trim centres
f0 within 1.3 % everywhere but at ss and -40 C, where code 31 reaches only 153.0 kHz
(-3.8 %): high R and C and the cold resistor ask for more than the 1.48 times IB(16)
of code 31. At ff and 125 C the card needs code 0, the bottom of the trim. Both lie
outside the seven corners of the specification, and the cold ss reach is listed on
signoff/pending. The biquad's supply at the chosen code stays at most 16.5 uA,
against 20 uA; at code 16 it would reach 25.1 uA at ff and 125 C, which only a
trimmed part avoids.

## Where the trim centres f0

For the datasheet, the code that centres f0 moves with the corner and temperature as
the table above shows. The trim is centred on the predicted f0 at tt on the
extracted layout, where the best code is 16; the schematic asks for about two codes
less (14 at tt). With the kit's models the schematic's codes span 5 (ff, 125 C) to
25 (ss, -40 C), with the card's coefficients 0 (ff, 125 C) to beyond 31 (ss,
-40 C). A part held at code 16 at tt reads a BP peak of 164.9 kHz at -40 C and
171.7 kHz at 125 C on the schematic with the kit's models, and 138.0 kHz and 230.3
kHz with the card's coefficients: in silicon the resistor's drift
dominates, which the f0_drift_pct stretch row, run on the kit's models, cannot show.
