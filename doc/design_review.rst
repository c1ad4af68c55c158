Review table of distil-gm
=========================

Every finding of the project's reviews, one row each: read here what failed, how
bad it is, what was done and which test or run shows it. R1 to R9 and R10 to R17
(its section "Review of the first cell and the revised CDTA plan") come from *Design
review of the distil-gm plan* (../shared/design-review.md); S1 and S2 from a second
reading of the plan, with no simulation behind it. A failing case gives the
reviewers' own figures (tt, 27 C unless stated); a figure of this repository names
its run. *Sign-off of 2026-12-23* is ``signoff run signoff/cdta.toml`` on the
extracted CDTA at the seven corners, SIGNOFF PASS, on the tree of commit 4d83f85
(cells/cdta.spice and layout/ unchanged since) and by ``.ci/run`` on a clean clone
the same day; its figures are in build/signoff/cdta/spec/table.md of that run.

Severity is the finding's own where it gives one; otherwise high where the fault
breaks a binding row and medium where it does not, with the reason. N1 to N4 are
findings of the second CDTA's own work. *Sign-off of 2026-12-24* is ``signoff run
signoff/cdta.toml`` on the second design's extracted cell, SIGNOFF PASS, by ``.ci/run``
on a clean clone; ``make core`` and ``make core-mc`` ran the filter core on its
schematic the same day. N5 to N18 are findings of the bias generator's and the
biquad's work. *Sign-off of the bias generator* is ``signoff run signoff/bias.toml``
on its extracted layout at the seven corners, and *the biquad's run* is ``signoff run
signoff/biquad.toml`` on its extracted layout, both by ``.ci/run`` on a clean clone
of commit a56c68f, 2026-12-24: SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 12 24 8 20 22 10

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - state
   * - R1
     - gm/ID tables had no body-bias axis
     - A beta-multiplier core with its degenerated device's body on vss: 0.59 to
       0.80 uA simulated against 0.84 to 1.17 uA from a VSB = 0 solve; a pfet pair
       with its well on vdd 7 to 9 % off in gm/ID; predicted f0 about 25 % off.
     - high (judged: no trim code near the prediction passes)
     - The tables sweep VSB (0, 0.35, 0.7, 1.2, 1.8 V). The pair sits in its own
       n-well tied to its common source (cells/cdta.spice, body cs).
     - tests/tables.test: a lookup between grid points against a direct ngspice
       operating point at VSB = 0 and 0.7 V, within 2 % (under 0.5 % seen).
       Sign-off of 2026-12-23: gm_pred_err_pct 0.43 to 0.73 % over the seven corners
       (worst ff). *Sign-off of the bias generator*: ib_prediction_pct 0.81 to 2.25 %
       against at most 5 % on the extracted layout (worst tt_hot). tests/bias.test and
       tests/predict.test: the predicted core current at tt 1.07 and 0.83 times
       n UT ln(K) / R (two readings of n).
     - answered; the predicted code is the best of all 32 on the extracted layout at
       every corner (N15)
   * - R2
     - supply budget worked at the wrong corner, reference branches left out
     - tt_hot, not ss, is worst (core currents x1.33 at 125 C): 13.9 uA becomes 20 to
       21 uA; the cell without its ib and ibc reference diodes drew 7.9 uA against a
       6 uA row.
     - high (judged: breaks the supply rows)
     - ibc port added; ib and ibc enter through pfet reference diodes at 1:8, counted
       in the cell's supply. The size stage prints the supply at nominal currents and
       at every corner with currents that follow a constant-gm core.
     - Sign-off of 2026-12-23: isupply_ua 4.52 to 4.59 uA (worst ff) against at most
       5.0. ``distil-gm size chips/ref.tcl``, 2026-12-23: 4.47 uA nominal, 5.93 uA at
       tt_hot with core-following currents.
     - answered for the cell; open for the biquad's tt_hot figure under 20 uA
       (biquad not built)
   * - R3
     - no mismatch budget; the plan claimed the trim removes absolute errors
     - ``mc`` holds code 16, so f0 follows the core's IB: sigma(IB)/IB 2.0 to 2.7 %
       (30 samples), R's own 1.6 %; sigma(f0)/f0 about 3 to 4.6 % against the 3 %
       row.
     - high (judged: breaks f0_mismatch)
     - A Pelgrom budget in the size stage, 2 % in all, with A_VT from the tables'
       40-pair mismatch run (nfet 13.2, pfet 18.4 mV um).
     - tests/pelgrom.test: one CDU nfet mirror (W = 0.61 um, L = 4 um, 0.25 uA, tt)
       8.5 % estimated against 7.7 % in 40 mismatch samples.
       ``distil-gm size chips/ref.tcl``, 2026-12-23: sigma(alpha_p) 11.3 %,
       sigma(alpha_n) 8.5 %, sigma(x copy) 5.0 %, sigma(f0)/f0 from the cells 9.7 %
       against 2 %. *The biquad's run*: sigma(f0)/mean 1.35 % over 40
       samples at code 16 against at most 3 %.
     - answered
   * - R4
     - excess phase of the loop's mirrors raises Q and the BP peak
     - Six mirror poles at 0.3 uA, L = 8 um: 5.6 deg at 159 kHz gave Q = 1.113 and
       +0.89 dB on an ideal biquad; with alpha_p and the x copies at their cell
       limits the BP peak reaches +1.5 dB.
     - high (judged: breaks the +1 dB BP peak row)
     - The size stage estimates each mirror pole from the tables' Cgg and the loop's
       lag at every corner and holds it to the solver's Q-scaled budget (S2); the cell
       bench prints gm_phase_deg and alpha_phase_deg.
     - tests/pole.test: one mirror's pole from the tables against ngspice's AC phase
       at 159 kHz, within 10 % (2.8 to 7.2 % seen). Sign-off of 2026-12-23
       (extracted): gm_phase_deg 1.94 to 2.86 deg, alpha_phase_deg 2.20 to 3.07 deg
       (worst tt_hot). ``make bench`` (schematic): 0.86 to 1.23 and 0.71 to 0.96 deg.
       ``distil-gm size chips/ref.tcl``, 2026-12-23: 0.93 and 0.88 deg at tt_hot. *The biquad's run*: Q 1.042 to 1.055, BP peak +0.45 to
       +0.61 dB at the seven corners.
     - answered
   * - R5
     - ngspice puts no temperature coefficient on res_xhigh_po
     - 37.83 kOhm at -40 C, 37.83 at 27 C, 37.80 at 125 C, where the card's
       tc1 = -2.47e-3, tc2 = 2.7e-6 give 44.5 and 29.6 kOhm; tt_cold and tt_hot never
       see the -15 %/+27 % f0 shift.
     - medium (judged: sign-off keeps the kit's model; the row that reads near zero,
       f0_drift_pct, is a stretch row)
     - Written into the plan and the f0_drift row's text; an own study with the
       card's tempco at -40 and 125 C for trim reach and supply.
     - benches/tempco.tcl, 2026-12-24 (the bias generator's guide, "The resistor's
       temperature coefficient", on commit a56c68f): with the card's tc1 and tc2 the
       trim centres f0 within 2.2 % at tt, ss and ff at -40 C and 125 C but ss at
       -40 C, where code 31 reaches 152.2 kHz (-4.4 %), and ff at 125 C needs code 0;
       the biquad's supply at the chosen code is at most 15.6 uA. At code 16 at tt the
       schematic's BP peak reads 138.0 and 207.7 kHz at -40 C and 125 C against 164.0
       and 170.7 kHz with the kit's model.
     - answered; the cold ss reach is open (signoff/pending
       distil:study:resistor_tempco), outside the seven corners
   * - R6
     - faults could be planted where the rows can't see them
     - In CDTA2 alpha_p2 sits only in the loop term: H0 rows stay at 0 dB, Q goes to
       1.14; a patch to a generated netlist leaves the extracted layout unchanged; the
       gm1/gm2 swap is invisible at the reference chip.
     - medium (judged: no row breaks; a fault would go unseen)
     - The swap fault runs on the chips with C1 != C2, planted as
       ``[[fault]] q_formula_swapped`` in signoff/cdta.toml; the p-to-z fault goes in
       CDTA1 through the sizing.
     - tests/solve.test ``solve-table1-q-c1x2`` and ``solve-table1-q-c2x2``: under
       tests/faults/q_formula_swapped.patch Q reads 2 and 0.5, while
       ``solve-table1-q-ref`` still passes. Sign-off of 2026-12-23: q_formula_swapped
       caught ("FAILED: solve-table1-q-c1x2"). *The biquad's run*: c2_half_lvs and c2_half_f0 caught;
       the p-to-z fault in CDTA1 is not (N11).
     - answered for the swap and C2; open for the p-to-z fault (N11)
   * - R7
     - benches had fixed port positions while the dict reorders pins
     - A chip ordered ``vdd vss iin io1 io2 trim`` puts the AC source on vdd and the
       supply on a trim pin.
     - high (judged: every row of such a chip is measured on the wrong pins)
     - The cell bench writes its DUT line from the netlist's ``.subckt`` port list
       by name and refuses bad port lists.
     - tests/bench.test ``bench-dut-line-order`` and ``bench-run-reordered-ports``
       (ports in another order give the same figures); ``make test``, 2026-12-23.
     - answered for the cell bench; open for the biquad's benches from the chip
       dict's pin order
   * - R8
     - trim window arithmetic was wrong
     - The low end and full scale each need a step >= 1/32 and the step row
       <= 1/31.25: a window of 3.125 to 3.2 %, not 1/31.6 to 1/31; at 2/63 a 0.1 %
       error in the largest bit fails the step row.
     - high (judged: breaks trim_step_pct)
     - Corrected in the plan; base and bits from one half-unit cell with its own
       switch, common-centroid; predict reports the largest step per corner.
     - tests/bias.test and tests/predict.test: steps just past 3.2 % and on and just
       past 3.125 %. *Sign-off of the bias generator*: trim_step_pct 3.1717 to 3.1728 %,
       trim_low_ratio at most 0.4926, trim_full_scale_ratio at least 1.5073,
       trim_min_step_pct at least 3.170 % on the extracted layout; the eight corner
       crossings of the bias generator's guide hold them too (largest step 3.1729 %,
       ss with low R and C).
     - answered
   * - R9
     - trim centring outside the seven corners
     - At ss with high R and C and -40 C (not a corner of the specification) the
       needed IB is 1.55x, past code 31 (1.476x).
     - medium (advisory, as the finding says)
     - The trim is centred on the predicted f0 at tt on the extracted layout (N17),
       which leaves 5 codes above ss and 8 below ff.
     - benches/tempco.tcl on commit a56c68f, 2026-12-24: on the schematic the codes
       that centre f0 span 6 (ff, 125 C) to 25 (ss, -40 C) with the kit's model and
       0 to beyond 31 with the card's coefficients (the bias generator's guide,
       "Where the trim centres f0").
     - answered; the datasheet is not written (signoff/pending distil:reuse:views)
   * - R10
     - the first cell's mirrors cannot meet the f0 mismatch row
     - Mirrors of 2.4 um2 (nfet) and 6.1 um2 (pfet) at 0.25 uA: sigma(alpha_p) 5.2 %,
       alpha_n 4.5 %, gm 4.2 %, 33 of 40 samples outside 0.97 to 1.03; sigma(f0)/f0
       about 9 % against 3 %. The first cell's size stage gave 9.7 %.
     - high (judged: breaks f0_mismatch)
     - Second design: the p input is a common-gate nfet (no mirror in ap), the n
       input a follower over a res_xhigh_po-degenerated mirror, each output its own
       transconductor with a degenerated load mirror and a tail of stacked L = 20 um
       units. The size stage's budget is w0^2 = an1 ap2 k1 k2 gm1 gm2 / (C1 C2), with
       a share a term (alpha_n 1.0 %, alpha_p 0.3 %, gm 1.2 %).
     - Sign-off of 2026-12-24 (``.ci/run``, clean clone), 40 samples at tt on the
       extracted cell: sigma alpha_n 0.49 %, alpha_p 0.0006 %, gm of xp1, xp2, xm
       0.88, 0.86, 0.79 %. ``make core-mc``, 2026-12-24: the filter core's
       sigma(f0)/mean 0.90 % over 40 samples against 2.0 %.
     - answered
   * - R11
     - one vss-referenced vref biases both cascode types
     - pfet cascode at -6 mV of saturation at fs, 125 C, and in triode (-160 mV) at
       ff, 125 C, 3.6 V.
     - medium (judged: seen at corner crossings outside the seven corners)
     - Own cascode biases vcn (1.85 V from vss) and vcp (1.6 V); the cell bench prints
       the least VDS - VDSAT over every transistor, the upper devices of the tail
       stacks left out. vcn 1.9 V left the follower mng at 80 mV at sf, 125 C.
     - Sign-off of 2026-12-24: vds_margin rows at least 100 mV, read 203 mV at the
       seven corners, 181 mV at ss, -40 C, 135 mV at ff, 125 C, 3.0 V (144 mV at
       3.6 V), 119 mV at sf, 125 C.
     - answered; the bias generator gives vcn, vcp and vref, and the biquad's rows
       hold on them
   * - R12
     - tables swept at W = 5 um miss the narrow-device model bins
     - A 0.6 um device: VSG 62 to 94 mV off the tables, gds 2.5x (nfet cascode 10.2
       against 25.9 nS); gm within 0.6 %. The second design's mirrors are 0.5 and
       1.0 um wide.
     - medium (judged: gm, which the binding rows use, holds; the estimates use the
       narrow devices)
     - The size stage checks its pick with an operating point of each device the
       budgets use, at its own width and fingers at every corner, takes the budgets
       again on those points and refuses a pick that then misses one. The tables'
       gm/ID and VGS of the n mirror's 0.5 um device read 10.18 /V and 1.074 V, the
       device itself 10.12 /V and 1.066 V at tt.
     - tests/opcheck.test; ``distil-gm size chips/ref.tcl``, 2026-12-24: loop lag
       4.28 deg and sigma(f0) 0.750 % on the operating points, 4.28 deg and 0.747 %
       on the tables.
     - answered
   * - R13
     - an instance m= leaves the kit's mult at 1
     - An m=8 device on the schematic draws one device's mismatch: x_copy error 4.0 %
       mean with m= against 3.1 % with separate instances.
     - medium (judged: misstates the schematic's mismatch)
     - Every parallel copy is a separate instance (mcz_1 to mcz_16 and so on), as the
       layout draws them; no m= in cells/cdta.spice. nf > 1 is left to the wide pair:
       at L = 20 um, 16 fingers of 0.42 um carried half the current of 16 separate
       devices, and 4 fingers stopped ngspice (Vsat not positive).
     - tests/sizing.test (every device's count, W, L and nf against the design
       table); the cell_match rows of sign-off of 2026-12-24 on the extraction.
     - answered
   * - R14
     - the x outputs saturate at about 1 uA while an input is class A at ibc
     - At power-up z can sit at a rail: x1 sinks 1.04 uA from p2's 0.265 uA diode and
       the p node collapses; recovery was unverified.
     - high (judged: a loop held at a rail fails every binding row of the biquad)
     - The filter core's ``powerup`` bench: supply ramps of 10 us and 10 ms with every
       bias following the supply. See N1 for a false DC solution that no ramp
       reaches.
     - ``make core``, 2026-12-24: z1 and z2 within 0.02 mV of the op after both ramps
       at tt, ss, ff, tt_cold and tt_hot, no node off by 10 mV, the AC figures
       unchanged to 0.01 %; sf and fs not run. *The biquad's run*: after a 10 us and a 10 ms ramp and
       1 ms, z1 and z2 within 0.0061 mV of the op, no node off by 10 mV, and the AC
       from the op found again moves f0 by at most 0.0004 %.
     - answered
   * - R15
     - the loop's excess phase breaks the BP peak row
     - About 12 deg in the first cell's extracted loop: Q 1.26, +2 dB; two extracted
       first cells with ideal 10 pF read Q 1.19 to 1.23 and +1.5 to +1.8 dB.
     - high
     - Second design: no degeneration on p, n or the pairs' output drains; the lag
       estimate takes each node as C (R + 1/gm) with bootstrapped gates, junctions and
       wiring fitted to the extracted cell. The loop estimate is 3.5 to 4.3 deg
       against 6.23 deg, so no compensation is added.
     - Sign-off of 2026-12-24: gm_phase_deg at most 0.89 deg, alpha_phase_deg at most
       1.93 deg (extracted). ``tclsh benches/ac.tcl --cdta`` the extracted cell,
       2026-12-24: Q 1.04 to 1.06 and BP peak +0.42 to +0.57 dB at the seven
       corners. The biquad's own extraction is open. *The biquad's run*: Q 1.042 to 1.055 and BP peak +0.45
       to +0.61 dB, no phase compensation.
     - answered
   * - R16
     - CDTA1 at 0.5 uA a branch exceeds the cell supply row
     - 4 x 0.5 + 1.0 + 0.75 + 3 x 0.5 + 0.2 = 5.45 uA against at most 5.0 uA.
     - high
     - The size stage holds 0.96 x 5.0 uA a cell as a budget. The second design's CDU
       needs 3 ibc from vdd instead of 4, and the three transconductors 3 IB with no
       folding branches: 4.48 uA by formula at ibc = 0.4 uA.
     - Sign-off of 2026-12-24: isupply_ua at most 4.457 uA (tt_hot); ``distil-gm
       size``: the biquad 14.54 uA at tt_hot with core-following currents.
     - answered
   * - R17
     - the trim DAC's mismatch was given half weight in f0
     - One DAC feeds IB1 and IB2, so its error enters w0 whole: with core 0.6 %, DAC
       1.0 %, mirrors 0.6 % the bias term is 1.24 %, not 0.89 %, and the total passes
       2.1 %. Current cell: no figure (the trim DAC is not built).
     - medium
     - DAC and core at weight 1, distribution mirrors at half. The bias generator's
       core (mc2 32 units of 5/32 um, K = 16), its 32-unit pfet mirror, 93 half units of
       0.84/32 um and 8 output stacks of three from a 32-stack diode.
     - *Sign-off of the bias generator*: sigma(IB1)/mean 1.185 % against at most 1.5 %,
       3 sigma of IB2/IB1 - 1 +2.48 % (low end -2.13 %) against at most 3 % over 40
       samples on the extracted layout. *The biquad's run*: sigma(f0)/mean 1.35 %
       against at most 3 %.
     - answered
   * - S1
     - a fast start-up ramp can start a dead start-up circuit
     - The specification's ramp of 0 to 3.3 V in 10 us pushes 1 pF x 0.33 V/us =
       0.33 uA through the core, near its 0.4 uA branch current, so a missing or
       purely capacitive starter passes; a 10 ms ramp gives 0.33 nA, and a supply dip
       does not re-arm a capacitive starter (hand arithmetic).
     - high (judged: the startup row's bench would pass a dead start-up)
     - The start-up conducts at DC: a chain of three pfet diodes, each in its own
       well, sets a few nA in a pull-up that holds a sense node high and a kick device
       on until the core's gate rises. The first design (a four-device chain, a 1/1 um
       sense device) missed the dip at tt_hot (0.643) and read 0.956 at sf, -40 C; the
       chain of two devices a diode and a 1/8 um sense device mend both.
     - Rows startup_slow and startup_dip of signoff/bias.toml. *Sign-off of the bias
       generator*: startup 0.99997 to 1.0000, startup_slow 1.0000, startup_dip 0.9936
       to 1.0001 (an earlier run at the op's tolerances stalled the 10 ms transient;
       the transients now run at reltol 1e-4).
       Crossings on the schematic, 2026-12-24: 0.9999 at ss and sf at -40 C, 0.9997 at
       tt, -40 C and 3.0 V, 1.0000 at ff, 125 C and 3.0 V.
     - answered
   * - S2
     - excess phase budgeted in fixed degrees lets high-Q chips miss Q or oscillate
     - A lag phi gives 1/Q_eff = 1/Q - phi: harmless at Q = 1, but 4 deg at Q = 5
       give Q = 7.7 and a BP peak 3.7 dB high, and 5.6 deg at Q = 10 leave almost no
       damping.
     - high (judged: breaks the Q and BP peak rows)
     - The lag budget scales with 1/Q and holds both rows: phi <= (1 - 1/1.122)/Q rad,
       6.23 deg at Q = 1, 1.25 at Q = 5, 0.62 at Q = 10. Solve refuses a chip whose
       assumed lag exceeds it; size holds its per-corner estimate to it and reports Q
       with that lag.
     - tests/lag.test (ideal biquad, one first-order lag between x1 and p2, ngspice
       AC, 27 C): Q = 1 with 4 deg reads 1.078 (formula 1.075); Q = 5 with 4 deg reads
       7.69 and +3.71 dB (formula 7.68); a budget from the Q row alone, 1.49 deg at
       Q = 5, gave Q x1.15 and +1.21 dB, so lag-3 holds the budget to both rows.
     - answered in solve and size; open: predict's Q and peak of the biquad at every
       corner, the extracted chip at Q about 5 (biquad not built), wiring in the
       estimate (R15)
   * - N1
     - ngspice's op can land the filter core in a false DC solution
     - z2 near vss (0.14 to 0.15 V) and CDTA1's follower gate at vdd, at io holds of
       0.813 V and in 3 of 40 mismatch samples (seeds 15, 18, 32) even by source
       stepping; a transient started there stays. In it CDTA2's xp1 load resistor
       stands at 1.2 MV, where the kit's voltage-dependent res_xhigh_po passes a fixed
       current, so no circuit reaches it. Supply ramps of 10 us and 10 ms, and input
       steps of +/-2 and +/-5 uA for 30 us, all settle to the normal point.
     - high (judged: a bench that measures it reports a broken filter)
     - The core benches solve the op by source stepping, check z1 and z2 against vref,
       and start a false op again from the end of a 10 us supply ramp. The biquad's
       benches need the same guard.
     - tests/core.test core-restart-seed-15; ``make core-mc``, 2026-12-24, 3 restarts
       of 40; a transient from the false state with ammeters in place, 2026-12-24.
     - answered for the core benches
   * - N2
     - the kit's g5v0d10v5 models break with narrow fingers at L = 20 um
     - pfet W 6.72 nf 16 L 20 carries 0.515 uA where 16 single 0.42 um devices carry
       1.0 uA at the same bias; W 1.68 nf 4 L 20 stops ngspice (Vsat not positive).
     - medium (judged: a unit count written as nf would misstate every ratio)
     - Every unit is a separate single-finger instance; only the pair uses nf, at 8.66
       um a finger.
     - tests/sizing.test (nf of every device against the design table)
     - answered
   * - N3
     - the gm prediction is for the named corner only
     - At the crossings the cell bench reads gm_pred_err_pct 18 to 33 %, since it takes
       the prediction of the named corner while the crossing moves the temperature.
     - medium (judged: the row holds at the seven corners it is written for)
     - None: the tables hold the seven corners, and the tool predicts there only.
     - ``signoff sim signoff/cdta.toml cell --schematic --at``, 2026-12-23
     - open
   * - N4
     - the layout script's single-band fallback is not DRC clean
     - A device list whose groups differ from the second design's is drawn in one
       band, and there Magic finds 8 n-well overlap errors (diff/tap.19).
     - medium (judged: the reference chip's list draws clean)
     - None yet.
     - tests/layout.test layout-magic-fixture, a listed miss
     - open
   * - N5
     - vref follows the signal
     - The pairs' sources follow z, and their Cgs pull vref, a diode stack of about
       2 MOhm, with them: on the schematic at tt the BP peak read +5.3 dB at 129 kHz
       with the bias generator's own vref.
     - high (breaks bp_peak_gain_db and bp_f0_khz)
     - A 10 pF MIM capacitor from vref to vss in the biquad (8 units in its array).
     - The biquad schematic at tt, code 16, 2026-12-24: BP peak +0.12 dB at 158.5 kHz
       with it. *The biquad's run*: bp_peak_gain_db +0.45 to +0.61 dB.
     - answered
   * - N6
     - the bias op has a false solution
     - The kit's res_xhigh_po model lets ngspice's op settle with a node 0.7 V below
       vss and 176 uA of supply.
     - high (judged: a bench would report it)
     - Nodesets on vcn, vref and vcp; every bias bench checks its op (the nodes within
       0.5 V, vcp counted down from vdd, IB1 within 0.5x to 2x of its prediction) and
       fails otherwise. The biquad's benches check z1, z2, vref and the log and solve a
       false code again from a supply ramp.
     - tests/bias.test and tests/biquad.test, the op checks just past their limits.
     - answered
   * - N7
     - the trim steps drown in the op's tolerance
     - ngspice's default reltol leaves 0.1 points of noise on the steps, and the window
       is 3.125 % to 3.2 %.
     - high (judged: trim_step_pct would read at random)
     - The sweep solves its ops at reltol 1e-6, abstol 1e-16, vntol 1e-9.
     - *Sign-off of the bias generator*: largest steps 3.1717 to 3.1728 %.
     - answered
   * - N8
     - transients ring at nA currents
     - With trapezoidal integration a single sample of IB1 read 116 to 147 nA where the
       op gives 127.2 nA; the average over 10 us is 127.18 nA.
     - medium (the startup rows read a sample)
     - Gear integration and IB1 averaged over 10 us in the start-up bench.
     - *Sign-off of the bias generator*: startup 0.99997 to 1.0000.
     - answered
   * - N9
     - the biquad's AC can follow a failed op
     - With gmin stepping off, source stepping failed on the AC's own op at low codes,
       and the sweep that followed read an LP gain of 4e-3.
     - high (judged: a bench would report it)
     - The biquad's benches reset before every analysis and check the log for failed
       stepping; the tempco study keeps gmin stepping and nodesets on the signal nets.
     - tests/biquad.test, the log checks.
     - answered
   * - N10
     - a simple start-up pull-up costs supply
     - A pfet pull-up with its gate on vss drew 0.1 to 0.4 uA through the sense device
       (16 to 4 series devices of 0.42/20 um).
     - medium (the bias supply row is a stretch row)
     - The chain of pfet diodes splits the supply and the pull-up mirrors it: a few nA.
     - *Sign-off of the bias generator*: isupply_ua at most 2.217 uA (tt_hot).
     - answered
   * - N11
     - the p-to-z fault cannot fail a gain row
     - The second CDTA's p input is the common-gate mpg: it passes the whole p current
       into z whatever its width, and BP H0 and LP H0 share only ap1.
     - medium (judged: the design is robust to the fault, not blind to a real one)
     - None; the design is not weakened. The fault stays planted as a patch.
     - ``signoff run signoff/biquad.toml`` with it as [[fault]] entries, 2026-12-24, on
       the tree of commit f667886: neither gain row went from pass to fail (BP +0.5022 against +0.5002 dB, LP +0.0050 against +0.0042 dB at tt).
     - open (signoff/pending distil:fault:p_to_z_mirror_30pct)
   * - N12
     - the extracted z nodes carry 5.7 % more than C
     - Magic finds 55 fF between the plates of each MIM unit beyond the device; with the
       cells' z nodes and the wiring, z1 carries 582 fF and z2 553 fF. f0 at code 16
       read 145.9 kHz at tt, and the predicted codes lay 2 to 3 below the best.
     - medium (the ac window held the best code)
     - The code prediction adds the extracted load to each z node's capacitance
       (N15).
     - *The biquad's run*: code_offset 0 at all seven corners, and the best of all 32
       codes on its extraction (N15).
     - answered
   * - N13
     - the bias generator is large
     - 447 x 326 um (145,592 um2) with 15,498 fF in its extraction, half the biquad's
       300,791 um2; the area stretch row allows 40,000 um2.
     - medium (a stretch row)
     - None yet: the core (K = 16 on 5/32 um units), the 93 half units and the
       distribution are sized for 1.2 % of IB mismatch.
     - *The biquad's run*: area_um2 300,791 um2.
     - open (signoff/pending distil:stretch:biquad:area_um2)
   * - N14
     - the prediction put the trim units' drains at 1.3 V
     - The half units' drain correction took VSD = vdd - 2.0 V, where the switch's VSG
       puts the unit's drain 1.319 V above vss (VSD 1.98 V, schematic op at tt, code
       16). IB lay 2.3 to 2.7 % above the prediction at every corner on the schematic
       and 3.58 % at tt_hot extracted, and R was fitted 1.1 % short.
     - medium (ib_prediction_pct held against 5 %)
     - The prediction looks up the switch's VSG in the tables with its body on vdd;
       the resistor fit then meets its target with the true drain voltage (4 x 84.17
       um for the cells' port current, was 4 x 83.24 um; N17 moves the target).
     - tests/predict.test ``predict-switch-vsg``: 1.361 V against the schematic's
       1.319 V. ``benches/sweep.tcl`` on the schematic, 2026-12-24: 1.01 to 1.18 % at
       every corner. *Sign-off of the bias generator*: ib_prediction_pct 0.81 to
       2.25 %.
     - answered
   * - N15
     - the code prediction missed the BP peak by 3 %
     - It scaled IB by the gm target over the tables' gm, as if gm followed IB, and
       took C alone on each z node. On the schematic at tt the BP peak lies 3.0 %
       below sqrt(gm1 gm2 / (C1 C2)) / 2 pi with the tables' gm at the bias's own
       currents and the cells' own 0.116 pF on each z node. With N14's error the two
       partly cancelled; on the extracted layout the best code lay one above the
       predicted at five corners and two above at ss.
     - medium (the ac window held the best code)
     - Each cell's gm comes from a curve of gm against its ib port current, which the
       size stage tabulates at every corner; each z node carries its MIM array at the
       corner, the cells' pair gates and junctions (0.118 pF at tt) and the
       extraction's 0.57 pF; a factor of 0.970 fitted on the schematic at tt carries
       the rest. The other corners read 0.969 to 0.977 and tt_hot 0.952; the cells'
       gm lies 1.2 to 1.7 % under the tables at every corner, and the rest is not
       split further.
     - tests/predict.test: the nearest code either side, the gm curve's bend, the z
       load, and the cells' load against a second simulation (10 pF added on each z
       node: 0.116 pF). *The biquad's run*: code_offset 0 at all seven corners.
       ``tclsh benches/biquad_ac.tcl --codes all`` on the extraction of *the biquad's
       run*, 2026-12-24: the predicted code is the best of all 32 at every corner.
     - answered
   * - N16
     - one code's op fails where its neighbours solve
     - With the refitted resistor the schematic at tt_cold failed Newton's method at
       codes 19, 21 and 22, also from a neighbour's op as nodeset, and every 10 us
       supply ramp at code 19 ended in the false solution of the kit's res_xhigh_po
       (an inner node at 1.2 MV), so the ac testbench stopped.
     - high (judged: a testbench that stops fails sign-off)
     - A false code first settles for 1 ms in a transient that starts from the op of
       the nearest sound code with the trim moved, and its op is solved from there;
       the supply ramp stays as the last resort. At tt_cold the op solved from the
       settled state agrees with the end of the transient to 0.1 mV and needs no
       stepping.
     - tests/biquad.test ``biquad-nearest-code``. ``tclsh benches/biquad_ac.tcl
       --corner tt_cold`` on the schematic, 2026-12-24: codes 19, 21 and 22 settled.
       *The biquad's run*: ac settled code 17 at tt and codes 15, 17 and 18 at
       tt_cold, tune code 16 at ff and code 0 at tt_cold.
     - answered
   * - N17
     - the trim was centred on the cells' gm, not on f0
     - With IB1 at code 16 and tt equal to the cells' port current, the extracted
       layout's lower f0 put the best code at 19 at tt and at 31, the top of the
       trim, at ss (CI run of 692c4a4); ss at -40 C, 29 on the schematic, would need
       about 33.
     - high (judged: a corner crossing of the specification's ranges fails f0)
     - The size stage centres the trim on the predicted f0 at tt: IB1 at code 16 is
       1.109 times the port current. The distribution diode takes the ratio in whole
       units (29 stacks for 32) and the resistor the rest. Centring by the resistor
       alone (4 x 77.05 um) raised the core's current 9 %, vref to 1.72 V at tt_hot
       and the LP gain there to +0.54 dB on the schematic (+0.20 dB with the diode).
     - *The biquad's run*: best codes 8 (ff) to 26 (ss), 16 at tt. ``tclsh
       benches/crossings.tcl --bench biquad_ac`` on its extraction, 2026-12-24: ss
       at -40 C best at code 28 (160.20 kHz), ff with high R and C at 26, ss with low
       R and C at 8 (the biquad's guide, "Corner crossings").
     - answered
   * - N18
     - vref rises 0.25 V at fs and 125 C
     - The vref diode stack, fed from the core's current, reads 1.751 V at fs and
       125 C against 1.5 V by design (1.665 V at tt_hot), past the 0.25 V bound by
       which the ac testbench tells the bias's false state, so the testbench refuses
       that crossing.
     - medium (judged: a crossing, not a corner; the filter meets its rows there)
     - None yet: a vref that tracks the pairs' headroom over temperature. The bound
       is not widened.
     - ``tclsh benches/crossings.tcl --bench biquad_ac`` on the extraction of *the
       biquad's run*, 2026-12-24: fs, 125 C refused; a study run with the bound at
       0.3 V: best code 15, f0 159.35 kHz, Q 1.051, BP peak +0.56 dB, LP +0.05 dB.
     - open (listed)
