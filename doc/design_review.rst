Review table of distil-gm
=========================

This table holds every finding of the project's reviews, one row each: R1 to R28
from *Design review of the distil-gm plan*, S1 and S2 from a second reading of the
plan, and N1 onward from the project's own work. Severity is the finding's own, or
high where the case breaks a binding row. The *cell*, *bias* and *biquad sign-off*
are ``signoff run`` on each extracted layout by ``.ci/run`` on commit 73dd152,
each with SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 27 8

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
     - state
   * - R1
     - Tables without a body-bias axis put the core's current 41 to 46 % high.
     - high
     - Tables sweep VSB, each device read at its own.
     - tests/tables.test, the tables-op cases.
     - answered
   * - R2
     - The supply was budgeted at ss, not tt_hot, without the reference diodes.
     - high
     - The diodes are counted and the supply printed at every corner.
     - Biquad sign-off: isupply_ua at most 14.85 uA.
     - answered
   * - R3
     - No mismatch budget, with sigma(f0) of 3 to 4.6 % against 3 %.
     - high
     - A Pelgrom budget in the size stage (R17).
     - tests/pelgrom.test, the pelgrom-mirror gain cases.
     - answered
   * - R4
     - Mirror poles lag 5.6 deg, and the BP peak reaches +1.5 dB.
     - high
     - The loop's lag is held to the budget of S2.
     - tests/pole.test, the pole-mirror cases.
     - answered
   * - R5
     - ngspice gives res_xhigh_po no temperature coefficient, so no corner sees f0
       drift.
     - medium
     - A study runs the card's coefficients.
     - benches/tempco.tcl, commit 604d2ba.
     - answered, ss at -40 C listed
   * - R6
     - A p-to-z fault in CDTA2, or the gm1/gm2 swap at the reference chip, moves no
       row.
     - medium
     - The swap runs on C1 != C2 chips, p-to-z in CDTA1.
     - tests/solve.test, solve-table1-q-c1x2 under the swap patch.
     - answered, p-to-z in N11
   * - R7
     - Testbenches had fixed port positions while the dict reorders pins.
     - high
     - Every testbench connects its DUT by port name.
     - tests/biquad.test, biquad-circuit-order.
     - answered
   * - R8
     - The trim window is 3.125 to 3.2 % a step, not 1/31.6 to 1/31.
     - high
     - Corrected, with 93 identical half units.
     - tests/predict.test, predict-trim-window-edges.
     - answered
   * - R9
     - At ss, high R and C and -40 C, IB must pass code 31.
     - medium
     - The trim is centred at tt (N17).
     - benches/tempco.tcl, commit 604d2ba.
     - answered
   * - R10
     - The first cell's mirrors put sigma(f0) near 9 %.
     - high
     - Second design: no mirror in ap, degenerated mirrors elsewhere.
     - Biquad sign-off: f0_mismatch 1.30 %.
     - answered
   * - R11
     - One vref biased both cascode types, and the pfet one fell into triode.
     - medium
     - Own vcn and vcp from the bias generator.
     - Cell sign-off: vds_margin at least 137 mV over the corners and crossings.
     - answered, see R18
   * - R12
     - Tables at W = 5 um put a narrow device's VSG 94 mV off.
     - medium
     - The size stage checks its pick in each device's own op.
     - tests/opcheck.test, opcheck-narrow.
     - answered
   * - R13
     - An instance m= gives all copies one device's mismatch.
     - medium
     - Every parallel copy is a separate instance.
     - tests/sizing.test, sizing-devices-count.
     - answered
   * - R14
     - At power-up z can sit at a rail.
     - high
     - The ``powerup`` testbench ramps the supply in 10 us and 10 ms.
     - Biquad sign-off: z1 and z2 within 0.0001 mV.
     - answered
   * - R15
     - The first cell's extracted loop lagged 12 deg, Q 1.26.
     - high
     - No degeneration on loop nodes, and extracted wiring in the estimate.
     - tests/sizing.test, sizing-lag-extracted.
     - answered
   * - R16
     - CDTA1 drew 5.45 uA against the 5.0 uA row.
     - high
     - A budget of 0.96 x 5.0 uA a cell.
     - Cell sign-off: isupply_ua at most 4.471 uA.
     - answered
   * - R17
     - The trim DAC's mismatch had half weight in f0.
     - medium
     - DAC and core at full weight.
     - Bias sign-off: ib_mismatch 1.060 %.
     - answered
   * - R18
     - At ss, 125 C, 3.0 V code 31 reaches 147.1 kHz (-7.6 %), the tails in triode.
     - high
     - Tails at 1.68/20 um, vref a PTAT drop above a level diode, vcn from a
       replica of the n input.
     - Biquad sign-off: ss_hot_low rows, f0 160.15 kHz at code 26; headroom
       rows at least 124.8 mV.
     - answered
   * - R19
     - After size refuses a chip, later stages use another chip's outputs and exit
       0.
     - high
     - Planned with reuse: a digest of the dict on every made file.
     - None yet.
     - open
   * - R20
     - Solve refuses every gm outside 4.92 to 14.76 uS, though size can reach them.
     - high for reuse
     - Planned with reuse: solve exact for any targets.
     - None yet.
     - open
   * - R21
     - C1 and C2 are fixed at 8 units, so a 12 and 6 pF chip fails LVS.
     - high for reuse
     - Planned with reuse: unit counts from the dict.
     - None yet.
     - open
   * - R22
     - At ss, 125 C, 3.3 V, code 16 the op lands with z2 at 0.19 V.
     - medium
     - The guards refuse that op; the present design solves soundly there.
     - tests/biquad.test, biquad-op-false-ss-hot and biquad-ss-hot-start;
       crossing ss_hot in *Biquad testbenches*.
     - answered
   * - R23
     - Offset in x2 adds about 2.2 % to sigma(f0) at aa100k's IB2.
     - high at low gm
     - Planned with reuse: the x2 offset term in the sigma budget.
     - None yet.
     - open
   * - R24
     - CI takes 144 CPU-minutes, 110 of them the biquad.
     - high
     - 30 CPU-minutes a chip with every check kept. The biquad's sign-off now
       takes 117 CPU-minutes in ``.ci/run`` on commit 73dd152, the bias's 28 and
       the cell's 5, and the whole run 156 in 29 minutes on 8 cores.
     - ``.ci/run`` prints each stage's wall and CPU time.
     - open
   * - R25
     - aa100k's 3 : 1 rounded to 8 : 3 puts Q 6.1 % high.
     - medium
     - Planned with reuse: the IB ratio in whole units within 1 %.
     - None yet.
     - open
   * - R26
     - An n-to-z fault on W alone moves the LP gain by -0.6 dB at most.
     - medium
     - Planned with the layout for matching: W and the resistor scaled together.
     - None yet.
     - open
   * - R27
     - Headroom was checked at ideal bias voltages, and the vref bound refused a
       true op.
     - medium
     - Headroom in the biquad's own op at the generator's voltages. The vref bound
       refuses only the state near 0.6 V.
     - Biquad sign-off: headroom rows; tests/biquad.test, biquad-op-vref-hot
       and biquad-op-vref-second-state.
     - answered
   * - R28
     - At tt_hot CDTA1's xmng has 84 mV of VDS against 89 mV of VDSAT.
     - medium
     - vcn from a replica of the follower over a level diode.
     - Biquad sign-off: headroom 210 mV at tt_hot.
     - answered
   * - S1
     - A 10 us ramp starts the core even with a dead start-up.
     - high
     - The start-up conducts at DC until the core runs.
     - Bias sign-off: startup_dip 1.0000 to 1.0003.
     - answered
   * - S2
     - A lag budget in degrees fails high Q: 4 deg at Q = 5 gives Q 7.7.
     - high
     - The lag budget scales with 1/Q.
     - tests/lag.test, lag-3.
     - answered, no Q = 5 chip built
   * - N1
     - The core's op can latch with z2 near vss.
     - high
     - A false op starts again from a supply ramp.
     - tests/core.test, core-restart-seed-56.
     - answered
   * - N2
     - The kit's models break with narrow fingers at L = 20 um.
     - medium
     - Units are single-finger instances.
     - tests/sizing.test, sizing-devices.
     - answered
   * - N3
     - At the crossings gm_pred_err_pct reads 18 to 33 %.
     - medium
     - None. The tool predicts at the seven corners only.
     - ``signoff sim signoff/cdta.toml cell --schematic --at``, 2026-12-23.
     - open
   * - N4
     - The one-band layout fallback has 8 n-well overlap errors.
     - medium
     - None yet. The reference chip draws clean.
     - tests/layout.test, layout-magic-fixture, a listed miss.
     - open
   * - N5
     - vref follows the signal, and the BP peak read +5.3 dB.
     - high
     - A 10 pF MIM capacitor on vref.
     - Biquad sign-off: BP peak at most +0.598 dB.
     - answered
   * - N6
     - The bias op has a false solution with a node 0.7 V below vss.
     - high
     - Nodesets, and every testbench checks its op.
     - tests/bias.test, bias-op-far-node.
     - answered
   * - N7
     - The default reltol leaves noise on the trim steps.
     - high
     - The sweep solves at reltol 1e-6.
     - Bias sign-off: trim_step_pct at most 3.1728 %.
     - answered
   * - N8
     - Trapezoidal transients ring by 10 % at these currents.
     - medium
     - Gear integration, and IB1 averaged over 10 us.
     - Bias sign-off: startup 1.0000 to 1.0002.
     - answered
   * - N9
     - The biquad's AC followed a failed op.
     - high
     - A reset before every analysis, and checks of the log.
     - tests/biquad.test, biquad-log-parts.
     - answered
   * - N10
     - A simple start-up pull-up drew 0.1 to 0.4 uA.
     - medium
     - A diode chain sets it at a few nA.
     - Bias sign-off: isupply_ua at most 2.759 uA.
     - answered
   * - N11
     - The p-to-z fault fails no row, since mpg passes all of ip.
     - medium
     - None. The patch stays planted.
     - ``signoff run signoff/biquad.toml`` with it as faults, commit f667886.
     - open, listed
   * - N12
     - Extraction adds 0.57 pF on each z node, and the predicted codes fell 2 to 3
       low.
     - medium
     - The prediction adds the extracted load (N15).
     - Biquad sign-off: code_offset 0.
     - answered
   * - N13
     - The bias generator takes 145,592 of the biquad's 300,791 um2.
     - medium
     - None yet. It is sized for 1.2 % of IB mismatch.
     - Biquad sign-off: area_um2.
     - open, listed
   * - N14
     - The prediction put the trim units' drains at vdd - 2.0 V.
     - medium
     - The switch's VSG is looked up with its body on vdd.
     - tests/predict.test, predict-switch-vsg.
     - answered
   * - N15
     - The code prediction missed the BP peak by 3 %.
     - medium
     - gm from each cell's curve, and each z node's full load.
     - tests/predict.test, predict-code-gm-curve.
     - answered
   * - N16
     - At tt_cold codes 19, 21 and 22 failed Newton's method.
     - high
     - A false code settles for 1 ms from its neighbour's op.
     - tests/biquad.test, biquad-nearest-code.
     - answered
   * - N17
     - Centred on the cells' gm, the trim needed code 31 at ss.
     - high
     - The trim is centred on the predicted f0 at tt.
     - Biquad sign-off: best codes 8 to 26.
     - answered
   * - N18
     - vref reads 1.751 V at fs, 125 C, and the ac testbench refuses it.
     - medium
     - vref now lies near 1.34 V there, and the bound refuses only the state
       near 0.6 V.
     - Crossing fs_hot in *Biquad testbenches*.
     - answered
   * - N19
     - After a supply dip IB1 reads 0.89 of its op at sf on the extraction: gn
       keeps 0.57 V and the sense holds the kick off.
     - high
     - A chain of two long pfet diodes at half the supply, so the kick fires
       below a tenth of the core's current.
     - Bias sign-off: startup_dip 1.0003 at sf; dip crossings in *Bias generator*.
     - answered
   * - N20
     - The powerup ramp's op at 0 V supply solves to the resistor model's false
       solution at tt on the extraction.
     - high
     - Ramps start from every node at 0 V (uic).
     - tests/biquad.test, biquad-ramp-deck; biquad sign-off powerup rows.
     - answered
   * - N21
     - The headroom testbench read no flat extracted netlist, and its stacks are
       written in either order there.
     - high
     - Flat transistors by their own names, stacks oriented by their nets'
       voltages, switches known by dac.
     - tests/margins.test, margins-stacks-6 to 8; tests/biquad.test,
       biquad-headroom-flat.
     - answered
   * - N22
     - The start-up's rise time reads 0 us at tt_hot, from a spike at the first step.
     - low
     - The rise time is taken from the last crossing after which IB1 stays above
       half the op's.
     - tests/bias.test, bias-rise-time-spike; bias sign-off, startup at tt_hot.
     - answered
   * - N23
     - The 64 copies and the resistor of vcn and vref grow the bias generator by 73 %.
     - medium
     - Left for the compact floorplan.
     - Biquad sign-off: area_um2 481,793 um2.
     - open
   * - N24
     - The biquad guide gave no input current or output voltage limit, past which
       the gain rows fail.
     - medium
     - Its section Signal range gives both.
     - ngspice decks outside the testbenches, extraction of commit 6b8930d.
     - answered
