# Filter core

The filter core is the signal path of the biquad without its bias generator: two
`cdta` cells, C1 on z1 and C2 on z2. It realises topology 1, case 1 of *Cascadable
current-mode filters using CDTAs* (section III.A, Table 1). The input current enters
p1. CDTA1's xp1 drives p2, CDTA2's xp1 feeds back into n1, and CDTA1's xm is tied
back to z1, where it acts as g1 = gm1. The second copies leave the core: CDTA1's xp2
is Io1 (band-pass) and CDTA2's xp2 is Io2 (low-pass). For the reference chip, f0 is
159 kHz, Q = 1 and H0 = 1 with gm = 10 uS and C1 = C2 = 10 pF.

You will find the generator in `lib/distil/core.tcl`, the testbenches in `benches/`
and the tests in `tests/core.test`.

## Design

C1 and C2 are arrays of identical square `cap_mim_m3_1` units, each a separate
instance. The count is C over 1.25 pF, rounded, and the side of a unit is solved
from the area and perimeter terms of the tables at tt. For the reference chip each
capacitor is 8 units of 24.85 um by 24.85 um, 10.0 pF in all. The kit's top plate
(c0) sits on z, the bottom plate on vss.

CDTA2's n input is unused and stays open, since the cell biases it. CDTA2's xm is
unused as well and needs a DC return. It goes to vss. There the output's nfet mirror
carries no current and the pfet drain takes its half of the tail to ground, which
loads nothing else. Tied to z2 it would add a damping term gm2, tied to n2 it would
add negative damping, and tied to vref it would push signal current into a bias
line that every transconductor shares. The figures do not move with the choice: at
tt, xm on vref instead of vss changes f0 by 0.009 % and Q by 0.01 %.

## Ports

The order of iin, io1 and io2 follows the chip dictionary's `pins`. The trim bits
arrive with the bias generator.

| port | direction | what |
|---|---|---|
| iin | current input | Iin, into CDTA1's p input (about 0.85 V DC) |
| io1 | current output | Io1, the band-pass output (CDTA1 xp2) |
| io2 | current output | Io2, the low-pass output (CDTA2 xp2) |
| ib1, ib2 | bias input | tail reference of CDTA1 and CDTA2; sink the sizing result's `ib_port_a` |
| ibc1, ibc2 | bias input | current-differencing bias of each CDTA; sink `ibc_port_a` |
| vcn | bias input | nfet cascode gates, `vcn_v` from vss |
| vcp | bias input | pfet cascode gates, `vcp_v` |
| vref | bias input | the pairs' reference input, `vref_v` |
| vdd | supply | 3.3 V |
| vss | ground | substrate and the capacitors' bottom plates |

## Running it

Build the tables, the sizing, the cell and the core, then run the testbenches:

    make core          # views, ac and tune at seven corners, powerup at five, the xm check
    make core-mc       # 40 mismatch samples at tt
    make core-report   # the results table below, from build/bench

`tclsh bin/distil-gm core chips/ref.tcl` writes `build/cells/core.spice`,
`build/xschem/core.sch` and `build/xschem/core.sym`. The schematic uses the `cdta`
symbol of `build/xschem`, so add that folder to xschem's library path when you open
it.

Each testbench runs on `build/cells/core.spice` with `build/cells/cdta.spice` at one
corner and prints `name = value` lines:

    tclsh benches/ac.tcl --corner tt
    tclsh benches/tune.tcl --corner ss
    tclsh benches/mc.tcl --corner tt --seed 7
    tclsh benches/powerup.tcl --corner tt_hot

`--netlist` and `--cdta` name other netlists and `--dir` another run folder (the
default is `build/bench/BENCH/CORNER`). Under signoff the testbenches read
SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST (one file that defines `core` and
`cdta`) and SIGNOFF_DIR instead. Any failure exits 1 with one line on stderr.

| testbench | what it does | figures |
|---|---|---|
| ac | bias from the sizing result, 1 A AC into iin, io1 and io2 held by 0 V sources at v(iin) of a first op, sweep 1 kHz to 10 MHz at 200 points a decade | bp_f0_khz, q, bp_peak_gain_db, lp_dc_gain_db (at f0/100), isupply_ua |
| tune | the ac sweep at the nominal ib and with ib1 and ib2 doubled | f0_khz, f0_2ib_khz, f0_ratio |
| mc | the ac sweep with the kit's mismatch and one seed; with `--samples 40` seeds 1 to 40 on every core | f0_khz, q, bp_peak_gain_db; the driver prints f0_sigma_pct and the mean and sigma of Q and the BP peak |
| powerup | supply ramps of 10 us and 10 ms from 0 V, then 200 us of settling; the end state against the op, and the op and AC again from the end state | z_settle_err_mv, node_settle_err_mv, moved_nodes, restart_* changes |

The isupply figure holds the core and the four bias sinks that the testbench draws
through the cells' diodes, not the bias generator.

## Power-up

In the ramp the supply rises linearly from 0 V, and every bias follows v(vdd) in
proportion: vref, vcn, vcp and the io1, io2 holds are B-source voltages, and each
current sink is a B-source of its current times v(vdd)/3.3. Each sink also falls to
zero as its node nears vss (a tanh over 50 mV), as a transistor output would, so
that it never pulls a pfet diode below ground while the supply is low. The
testbench stores the last microsecond of the transient and takes its last point as
the end state. It compares v(z1), v(z2) and every other node with the operating
point at full supply and lists each node that is off by more than 10 mV. It then
starts a second deck from the end state, with a `.nodeset` on every node, and
repeats the op and the AC figures. A latched core would keep its state in that op.

## Results

All figures come from the schematic (`build/cells/core.spice` on
`build/cells/cdta.spice`, sizing of chips/ref.tcl). The corner figures were made by
`make core` on 2026-12-24 between 00:30 and 00:35 UTC, the mismatch figures by
`make core-mc` at 00:35 UTC, and the table by `make core-report`.

| figure | worst | corner | target | met |
|---|---|---|---|---|
| ac.q | 1.006 | tt_cold | 1 +/- 15 % (aim 1 +/- 8 %) | met, aim met |
| ac.bp_peak_gain_db | 0.116 dB | sf | 0 +/- 1 dB (aim +/- 0.5 dB) | met, aim met |
| ac.lp_dc_gain_db | 0.010 dB | tt_hot | 0 +/- 1 dB (aim +/- 0.5 dB) | met, aim met |
| tune.f0_ratio | 1.900 | tt_cold | 2.0 +/- 10 % | met |
| powerup.z_settle_err_mv | 0.021 mV | ss | at most 10 mV | met |
| powerup.moved_nodes | 0 | every corner run | no node off the op by 10 mV | met |
| mc sigma(f0)/mean, 40 samples | 0.90 % | tt | at most 2.0 % | met |
| mc Q, mean and sigma (worst sample) | 1.004, 0.010 (1.022) | tt | 1 +/- 15 % | met |
| mc BP peak, mean and sigma (worst sample) | 0.061 dB, 0.072 dB (0.179 dB) | tt | 0 +/- 1 dB | met |
| ac.bp_f0_khz | 117.6 to 192.1 kHz | tt_hot to tt_cold | printed, the trim takes it out | not judged |
| ac.isupply_ua | 8.92 uA | tt_hot | printed | not judged |

The figures of each corner, from the same run:

| corner | bp_f0_khz | q | bp_peak_gain_db | lp_dc_gain_db | isupply_ua | f0_ratio | z_settle_err_mv |
|---|---|---|---|---|---|---|---|
| tt | 153.6 | 1.0033 | 0.087 | 0.003 | 8.87 | 1.917 | 0.018 |
| ss | 136.6 | 1.0018 | 0.071 | 0.002 | 8.85 | 1.900 | 0.021 |
| ff | 173.5 | 1.0042 | 0.115 | 0.004 | 8.89 | 1.930 | 0.020 |
| sf | 153.3 | 1.0054 | 0.116 | 0.006 | 8.85 | 1.909 | not run |
| fs | 153.7 | 1.0019 | 0.069 | 0.002 | 8.89 | 1.913 | not run |
| tt_cold | 192.1 | 1.0063 | 0.109 | 0.001 | 8.82 | 1.900 | 0.019 |
| tt_hot | 117.6 | 1.0001 | 0.074 | 0.010 | 8.92 | 1.928 | 0.020 |

With the extracted cell in place of the schematic (`tclsh benches/ac.tcl --cdta
build/signoff/cdta/netlists/cdta.spice`, 2026-12-24), the wiring of the cells
raises Q to 1.04 to 1.06 and the BP peak to +0.42 to +0.57 dB at the seven corners,
while the wiring between the cells and to the capacitors is still left out.

## A false DC solution

ngspice's operating point can land the core in a state with z2 near vss (0.14 to
0.15 V) and CDTA1's follower gate at vdd. It is a solution of the models only: in it
the source of CDTA2's xp1 load copy stands at about 1.2 MV, where the kit's
voltage-dependent res_xhigh_po model passes a fixed current. Supply ramps of 10 us
and 10 ms, and input steps of +/-2 and +/-5 uA for 30 us, all settle to the normal
point. The testbenches therefore solve the op by source stepping, which ramps every
source together as a power-up does, check that z1 and z2 sit within 0.1 V of vref,
and start a false op again from the end of a 10 us supply ramp. In the run above, 3
of the 40 mismatch samples (seeds 15, 18 and 32) needed that restart. Each testbench
says so in its `.figures` file.

f0 moves with the bias currents held fixed by the testbench: gm follows UT at a fixed
tail current, so the cold corner is fast and the hot one slow, and ss and ff carry
the capacitor corners. The constant-gm bias and the trim take this out.

## Limits of these results

- The figures are of the schematic. Wiring capacitance on the loop nets adds lag,
  which raises Q and the BP peak, so the extracted core will read higher.
- The bias is ideal: fixed currents and voltages in ac, tune and mc, and currents that
  follow the supply in powerup. The power-up of the real bias generator, with its
  start-up circuit, is a test of the biquad.
- f0_ratio doubles the ib port currents exactly. The trim steps from code 0 to code 16
  by 63/31, which gives a slightly higher ratio.
