# Biquad testbenches

The biquad is the central block of distil-gm: two `cdta` cells, C1 on z1 and C2 on
z2 (8 MIM units each), a 10 pF MIM capacitor on vref and the bias generator with
its 5-bit trim. Its testbenches run the whole block, bias included, from its pins.
They are Tcl commands that sign-off runs at every corner: `ac` finds the trim code
that centres f0, `tune` checks that f0 doubles over the trim, `mc` takes f0 under
mismatch, `powerup` brings the block up from a supply ramp and `headroom` checks
that every transistor stays in saturation.

You will find the testbenches in `benches/biquad_*.tcl`, the circuit, the trim
search and the operating point checks in `lib/distil/biquad.tcl`, the code window
and the pick of the best code in `lib/distil/measure.tcl`, the tests in
`tests/biquad.test` and the sign-off rows in `signoff/biquad.toml`.

## Testbench circuit

Each testbench drives the biquad through its ports, connected by name in the order
of the chip dictionary.

| port | the testbench drives it with |
|---|---|
| iin | a current source, 1 A in AC, no DC |
| io1, io2 | 0 V AC holds at the DC of iin, so that the x outputs see the voltage of a CDTA input; Io1 and Io2 are their currents |
| trim[4] to trim[0] | each from its own node bit4 to bit0, at vdd for a 1 and at vss for a 0 |
| vdd | 3.3 V, or a ramp from 0 V in `powerup` |
| vss | ground |

The trim bits and the holds are parameters of the deck. A search over codes changes
them with `alterparam` and `reset`, so that every code of one mismatch sample is
solved in one ngspice run and keeps its sample. Every op and every AC sweep follows
its own `reset`: an analysis that follows another without one starts from the state
that the last one left and falls into a false solution of the bias.

## Signal range

The rows hold for a small input current and for outputs held at a CDTA input's
voltage, as the testbenches drive the block. In your chip the same two conditions
apply, and the filter fails outside them.

Keep the peak input current well below the bias of CDTA1's p input. iin enters the
common-gate nfet mpg, which carries the CDU branch current of 8 ibc. ibc copies the
bias core's current, which falls with temperature, so the bias is least when cold.
A peak near the bias cuts mpg off for part of each cycle, and Io1 and Io2 distort.

Hold io1 and io2 between 0.5 V and 1.8 V, as the input of a following CDTA does.
io1 and io2 are the xp2 outputs of the two CDTAs. Near vss the output's nfet copy mcb
falls into triode, and near 2 V the pair device m2b does, so the gain rows fail while
f0 and Q hardly move.

The figures below come from ngspice decks run outside the testbenches on the
extracted biquad that `.ci/run` left on commit 6b8930d, each corner at its best code
in that run's sign-off. The bias is mpg's drain current in an operating point of the
schematic, and the devices in triode are read from its operating point at tt_hot with
the outputs at 0.3 V and 2.0 V. THD is that of Io2 for a sine at f0/8 (19.9 kHz) with
the outputs held at the DC of iin, taken over the last two of six periods.

| corner | code | bias of the p input | THD at 50 nA peak | 100 nA | 200 nA | 300 nA | 400 nA |
|---|---|---|---|---|---|---|---|
| tt | 16 | 0.393 uA | -77.6 dB | -69.1 dB | -54.7 dB | -35.8 dB | -10.9 dB |
| tt_cold | 17 | 0.306 uA | -71.2 dB | -61.4 dB | -37.7 dB | -9.5 dB | -10.2 dB |
| ss, -40 C, 3.0 V | 28 | 0.243 uA | -66.4 dB | -56.8 dB | -21.4 dB | -8.9 dB | -12.0 dB |

Of the seven corners the bias is greatest at tt_hot, 0.520 uA. The outputs were held
together at 12 voltages from 0.2 V to 2.2 V at the seven corners and at ss, 125 C and
3.0 V. Between 0.5 V and 1.8 V f0 moves by under 0.01 % and Q by under 0.02 %, so the
gains set the range:

| io1 and io2 held at | worst LP gain | worst BP peak gain | rows that fail |
|---|---|---|---|
| 0.3 V | -3.32 dB (ss, 125 C, 3.0 V) | -2.75 dB (ss, 125 C, 3.0 V) | LP gain at ss, both gains at tt_hot and at ss, 125 C, 3.0 V |
| 0.4 V | -1.63 dB (ss, 125 C, 3.0 V) | -1.05 dB (ss, 125 C, 3.0 V) | both gains at ss, 125 C, 3.0 V |
| 0.5 V | -0.48 dB (ss, 125 C, 3.0 V) | +0.50 dB (tt_cold) | none |
| 1.8 V | +0.07 dB (ss, 125 C, 3.0 V) | +0.65 dB (ss) | none |
| 2.0 V | +1.90 dB (tt_hot) | +2.32 dB (tt_hot) | both gains at tt_hot |

## Testbenches and their figures

| testbench | script | what it prints |
|---|---|---|
| `ac` | `benches/biquad_ac.tcl` | bp_f0_khz, q, bp_peak_gain_db, lp_dc_gain_db and isupply_ua at the best code, with best_code, predicted_code and code_offset |
| `tune` | `benches/biquad_tune.tcl` | f0_khz at code 16, f0_code0_khz at code 0, and f0_ratio |
| `mc` | `benches/biquad_mc.tcl` | f0_khz, q and bp_peak_gain_db at code 16 for one mismatch sample |
| `powerup` | `benches/biquad_powerup.tcl` | z_settle_err_mv, node_settle_err_mv, moved_nodes, restart_z_err_mv, restart_f0_change_pct, restart_q_change_pct, restart_gain_change_db, and f0, Q and the gains at code 16 |
| `headroom` | `benches/biquad_headroom.tcl` | cdta_headroom_mv_code0, bias_headroom_mv_code0, cdta_headroom_mv_code31, bias_headroom_mv_code31 and headroom_mv, the least of them |

`ac` asks the bias prediction for the corner's code and sweeps that code and the
codes within three of it, clipped to 0 and 31. The best code is the one whose BP
peak lies nearest 159.155 kHz; of two equally near, the lower. The BP peak comes
from a parabola through the greatest sampled gain and its neighbours, Q from the
-3 dB band and the LP gain at f0/100, all from `lib/distil/measure.tcl`. The sweep
runs from 100 Hz to 10 MHz at 200 points a decade, since f0/100 at code 0 lies
near 600 Hz.

`powerup` ramps the supply in 10 us and in 10 ms with the trim bits following it
as at code 16, then lets the block settle for 1 ms. Every node starts at 0 V, as
on a chip before its supply comes up. The 10 pF on vref charges from the bias
generator in about 0.1 ms, so a shorter settling leaves vref short of its operating
point. The end state is compared with the operating point node by
node, and a second deck solves the op again from that end state and repeats the AC
sweep.

## Operating point checks

ngspice often lands the biquad in a false DC solution. The testbenches judge every
op and never report one that is false.

| false solution | what shows it |
|---|---|
| the kit's `res_xhigh_po` passes a fixed current with an inner node near 1.2 MV, which leaves z1, z2 and the bias in place and the AC response garbage | a node more than 0.5 V outside the supply |
| the core's loop latched, z2 near vss and CDTA1's follower gate at vdd | z1 or z2 more than 0.1 V off vref |
| the bias in a second state, vref near 0.6 V | vref more than 0.3 V under its design value, or more than 0.5 V over it |
| an op that did not converge | singular matrix, failed source stepping or a Newton step past the resistor model's power function in that analysis's part of the log |

vref, vcn and vcp must also agree within 10 mV over the codes of a search, since
no trim bit moves them. A code whose op is false is solved again alone, with the
same header and so the same mismatch sample. First a 1 ms transient at that code
starts from the op of the nearest sound code, so the block moves by one trim step
as a chip would, and the op is solved from where it settles. If that fails too, the
op is solved from the end of a 10 us supply ramp at that code. A code that is false
again stops the testbench with one line. A ramp starts from every node at 0 V rather
than from an op at 0 V supply, which on the extracted layout at tt solves to the
resistor model's false solution with a degeneration node at 1.24 MV. A ramp that
still ends with a node far outside the supply runs again with half the time step,
twice at most.

Newton's method fails now and then at one code even when its neighbours solve, and
the ramp can end in the false solution at every step size. On the schematic at
tt_cold codes 19, 21 and 22 needed the settling. In sign-off `ac` settled code 17 at
tt and codes 15, 17 and 18 at tt_cold, and `tune` settled code 16 at ff from code 0
and code 0 at tt_cold from code 16.

## Headroom

`headroom` solves the biquad's own operating point at codes 0 and 31 with the bias
generator's vref, vcn and vcp, and reads VDS - VDSAT of every transistor from
ngspice. A row holds the least of them at 100 mV. The devices below the drain end of
a series stack run in triode by design and are left out, as are the bias
generator's start-up, its trim switches and its bit inverters, which are known by
their nets. A transistor that carries under 1 nA is off and left out too. The
testbench reads the schematic netlist by cell and the flat extracted one by its
devices, whose nets carry the bias instance's name in front.

## Running it

Build the views and the layout, then run the testbenches on the schematic or on
the extracted layout:

    make
    signoff sim signoff/biquad.toml ac --schematic --corner tt
    signoff sim signoff/biquad.toml mc --schematic --corner tt --samples 40
    signoff sim signoff/biquad.toml powerup      # every corner, extracted

Each testbench also runs outside sign-off with `--corner NAME`, from
`build/cells/biquad.spice` into `build/bench/biquad_ac/NAME` and so on. `mc` takes
`--seed N` there. `make biquad-codes` runs `ac` over all 32 codes at every corner
on the extraction that the last `signoff run signoff/biquad.toml` left, and prints
the best code against the prediction; the prediction must lie within one code of it.

## Results

These figures come from `signoff run signoff/biquad.toml` on the extracted layout at
the seven corners, run on the tree of commit 604d2ba on 2026-12-24 (1315 s, 120.5
CPU-minutes). Every spec row that is measured and both C2 faults pass there, but the
four headroom rows gave no value, since the headroom testbench could not yet read
the flat extracted netlist. Their figures come from `signoff sim signoff/biquad.toml
headroom` on the same extraction with the testbench of commit 02707ba.

| row | worst | where | limit |
|---|---|---|---|
| bp_f0_khz | 162.16 kHz | ff | 154.23 to 163.77 kHz |
| q | 1.0590 | ss | 0.85 to 1.15 |
| lp_dc_gain_db | +0.007 dB | tt_hot | -1 to +1 dB |
| bp_peak_gain_db | +0.598 dB | ss | -1 to +1 dB |
| f0_doubling | 1.9614 | tt_hot | 1.8 to 2.2 |
| isupply_ua | 14.85 uA | tt_hot | at most 20 uA |
| f0_mismatch, 40 samples at tt | 1.30 % | tt | at most 3 % |
| code_offset (own) | 0 | every corner | -2 to +2 |
| ss_hot_low_bp_f0_khz (own) | 160.15 kHz | ss, 125 C, 3.0 V | 154.23 to 163.77 kHz |
| ss_hot_low_q (own) | 1.0504 | ss, 125 C, 3.0 V | 0.85 to 1.15 |
| ss_hot_low_lp_dc_gain_db (own) | +0.010 dB | ss, 125 C, 3.0 V | -1 to +1 dB |
| ss_hot_low_bp_peak_gain_db (own) | +0.545 dB | ss, 125 C, 3.0 V | -1 to +1 dB |
| headroom (own) | 159.0 mV | tt_cold | at least 100 mV |
| headroom_slow_low (own) | 148.9 mV | ss, -40 C, 3.0 V | at least 100 mV |
| headroom_fast_high (own) | 124.8 mV | ff, -40 C, 3.6 V | at least 100 mV |
| headroom_skewed_hot (own) | 143.1 mV | sf, 125 C | at least 100 mV |
| powerup z1, z2 against the op (own) | 0.0001 mV | sf | at most 10 mV |
| area_um2 (stretch) | 481,793 um2 | | at most 40,000 um2, missed |

At each corner the ac testbench reads:

| corner | best code (predicted) | f0, kHz | Q | BP peak, dB | LP, dB | supply, uA |
|---|---|---|---|---|---|---|
| tt | 16 (16) | 159.09 | 1.053 | +0.528 | +0.005 | 11.10 |
| ss | 26 (26) | 158.26 | 1.059 | +0.598 | +0.007 | 11.40 |
| ff | 8 (8) | 162.16 | 1.046 | +0.469 | +0.005 | 11.24 |
| sf | 16 (16) | 158.19 | 1.052 | +0.521 | +0.005 | 11.16 |
| fs | 16 (16) | 159.95 | 1.054 | +0.534 | +0.005 | 11.05 |
| tt_cold | 17 (17) | 159.00 | 1.059 | +0.572 | +0.007 | 8.66 |
| tt_hot | 15 (15) | 158.65 | 1.046 | +0.480 | +0.007 | 14.85 |

The least VDS - VDSAT lies in a CDTA at every corner; the bias generator keeps 590 mV
or more. The LP gain reads +0.010 dB at most, so it keeps 0.99 dB of the 1 dB row.
The earlier design read +0.21 dB at tt_hot and +0.55 dB at sf and 125 C, because its
vcn came from a stack of diodes that rose 349 mV from 27 C to 125 C while the
follower's drain gn rose 37 mV. CDTA1's n-input follower then left saturation (84 mV
of VDS against 89 mV of VDSAT at tt_hot). The LP gain follows CDTA1's n-to-z copy,
which a follower in triode no longer holds accurate. That cause is read from the
headroom figures and the LP gains of the two designs; no run isolated it. The replica
that now sets vcn keeps the follower's VDS at every corner and crossing.

The trim is centred on the predicted f0 at tt, so code 16 is the best code at tt,
sf and fs and the seven corners use codes 8 to 26. The next paragraph comes from the
earlier design, with the tail at 0.84 um and vcn and vref from diode stacks, and was
not run again. On the schematic of commit 692c4a4 (`tclsh benches/biquad_ac.tcl
--corner C`, 2026-12-24) Q reads 1.000 to 1.006 and the BP peak +0.09 to +0.19 dB.
The layout adds about 0.05 to Q and 0.4 dB to the BP peak, and lowers f0 by 6.2 %
(144.18 against 153.75 kHz at tt and code 16 on that commit), mostly through the
0.57 pF that Magic extracts on each z node beyond C and the cells' transistors. The
code prediction takes that load into account.

The run of all 32 codes on the extraction that `.ci/run` left on commit 73dd152
(`make biquad-codes CODES_NETLIST=...`, 80 CPU-minutes) finds the predicted code
best at every corner:

| corner | predicted code | best code | f0 at the best, kHz |
|---|---|---|---|
| tt | 16 | 16 | 159.09 |
| ss | 26 | 26 | 158.26 |
| ff | 8 | 8 | 162.16 |
| sf | 16 | 16 | 158.19 |
| fs | 16 | 16 | 159.95 |
| tt_cold | 17 | 17 | 159.00 |
| tt_hot | 15 | 15 | 158.65 |

Of its 224 operating points, 6 first landed away from vref on z1 or z2 and reached
the sound op by the settling from the neighbouring code's op.

## Corner crossings

The ac and headroom testbenches ran once on the extraction of the sign-off above at
the crossings that the seven corners leave out, with `tclsh benches/crossings.tcl
--bench biquad_ac --netlist ...` and `--bench biquad_headroom` on the tree of
commit 02707ba. The two passive crossings ran again with `--codes all`, since their
best codes lie far from their corner's prediction. Every binding row holds:

| crossing | best code (corner's prediction) | f0, kHz | Q | BP peak, dB | LP, dB | supply, uA | least VDS - VDSAT, mV |
|---|---|---|---|---|---|---|---|
| ss, -40 C | 28 (26) | 160.82 | 1.067 | +0.661 | +0.009 | 9.03 | 138.7 |
| ss, -40 C, 3.0 V | 28 (26) | 158.38 | 1.066 | +0.649 | +0.008 | 8.87 | 149.0 |
| ss, 125 C | 25 (26) | 158.11 | 1.050 | +0.539 | +0.009 | 15.27 | 272.5 |
| ss, 125 C, 3.0 V | 26 (26) | 160.15 | 1.050 | +0.545 | +0.010 | 15.39 | 266.4 |
| ff, 125 C, 3.0 V | 7 (8) | 159.85 | 1.041 | +0.422 | +0.006 | 14.86 | 148.5 |
| ff, 125 C, 3.6 V | 7 (8) | 162.03 | 1.039 | +0.430 | +0.004 | 15.17 | 194.9 |
| ff, -40 C, 3.6 V | 8 (8) | 158.03 | 1.046 | +0.512 | +0.009 | 8.73 | 124.8 |
| sf, -40 C | 17 (16) | 157.83 | 1.057 | +0.562 | +0.008 | 8.73 | 149.1 |
| sf, 125 C | 15 (16) | 157.97 | 1.046 | +0.478 | +0.008 | 14.89 | 143.2 |
| fs, -40 C | 17 (16) | 160.16 | 1.060 | +0.580 | +0.007 | 8.61 | 169.6 |
| fs, 125 C | 15 (16) | 159.27 | 1.046 | +0.480 | +0.007 | 14.82 | 274.0 |
| ss with low R and C | 8 (26) | 162.26 | 1.049 | +0.492 | +0.004 | 10.96 | 254.9 |
| ff with high R and C | 26 (8) | 158.46 | 1.057 | +0.571 | +0.007 | 11.65 | 214.1 |

The last column is the least VDS - VDSAT that the headroom testbench finds in the
CDTAs and the bias generator at codes 0 and 31. The run of the whole list stopped at
ss with low R and C, because a second run had been started in the same run folder,
so the two passive crossings ran on their own afterwards. The one with high R and C
ran on the extraction that `.ci/run` left on commit 73dd152, whose layout is the same.
At ss with low R and C and code 29, and at ff with high R and C and code 30, the
operating point first landed in the false state with z2 near 0.2 V, and the settling
from the neighbouring code's op reached the sound one.

The prediction takes the named corner at 27 C and 3.3 V, so at the crossings the
best code lies up to two codes from it. The LP gain reads +0.010 dB at most, and
fs at 125 C, which the earlier design's vref bound refused, solves soundly with
vref near 1.34 V.

## Faults

| fault | patch | in sign-off | fails |
|---|---|---|---|
| `c2_half_lvs` | `tests/faults/c2_half.patch` | yes | `lvs` |
| `c2_half_f0` | `tests/faults/c2_half.patch` | yes | `spec:bp_f0_khz` |
| `p_to_z_mirror_30pct` | `tests/faults/p_to_z_mirror_30pct.patch` | no, listed on signoff/pending | no row |

The C2 patch draws 4 of C2's 8 units in `layout/biquad.tcl` alone. The p-to-z
patch gives CDTA1 its own cell `cdta1` with the common-gate device mpg 30 % wide,
through the size stage, the views, the netlist and both layouts. mpg passes the
whole p current into z whatever its width, so this fault moves the BP gain by
0.002 dB and the LP gain by 0.001 dB, and no row catches it. An uncaught fault fails
sign-off's faults check, so signoff/biquad.toml holds no entry for it and the patch
stays in tests/faults/.
