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
schematic the same day.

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
       (worst ff). ``signoff sim signoff/bias.toml sweep --schematic`` at the seven
       corners, 2026-12-24: ib_pred_err_pct 2.25 to 2.73 % against at most 5 % (worst
       tt_cold). tests/bias.test ``bias-hand-core``: the predicted core current at tt
       1.07 times n UT ln(K) / R.
     - answered for the pair and, on the schematic, for the bias core; open for the
       code-within-one test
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
       against 2 %.
     - open: the estimate misses by a factor of about 5 (signoff/pending
       distil:study:mismatch_budget; the cell's redesign is R10)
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
       ``distil-gm size chips/ref.tcl``, 2026-12-23: 0.93 and 0.88 deg at tt_hot.
     - answered (measured and budgeted); listed miss: both phase rows, as
       distil:stretch:cdta rows of signoff/pending (reasons marked ``tool:``, the only new
       rows the lock admits), since the layout's 787 fF of wiring doubles the lag and the
       estimate leaves wiring out (R15)
   * - R5
     - ngspice puts no temperature coefficient on res_xhigh_po
     - 37.83 kOhm at -40 C, 37.83 at 27 C, 37.80 at 125 C, where the card's
       tc1 = -2.47e-3, tc2 = 2.7e-6 give 44.5 and 29.6 kOhm; tt_cold and tt_hot never
       see the -15 %/+27 % f0 shift.
     - medium (judged: sign-off keeps the kit's model; the row that reads near zero,
       f0_drift_pct, is a stretch row)
     - Written into the plan and the f0_drift row's text; an own study with the
       card's tempco at -40 and 125 C for trim reach and supply.
     - ``make tables``, 2026-12-23: 2177 ohm/sq (W = 0.69 um) at -40, 27 and 125 C.
       The study is not run.
     - open (signoff/pending distil:study:resistor_tempco)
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
       caught ("FAILED: solve-table1-q-c1x2").
     - answered for the swap; open for the p-to-z and C2 faults (biquad not built)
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
     - tests/bias.test ``bias-trim-step-past-limit``, ``bias-trim-low-end`` and
       ``bias-trim-full-scale``: steps just past 3.2 % and 3.125 %. ``signoff sim
       signoff/bias.toml sweep --schematic`` at the seven corners, 2026-12-24:
       trim_step_pct 3.1723 to 3.1728 %, trim_low_ratio at most 0.4925,
       trim_full_scale_ratio at least 1.5073.
     - answered on the schematic; open for the extracted layout (not drawn)
   * - R9
     - trim centring outside the seven corners
     - At ss with high R and C and -40 C (not a corner of the specification) the
       needed IB is 1.55x, past code 31 (1.476x).
     - medium (advisory, as the finding says)
     - None needed for the specification; gm may be centred at code 16 a little
       above target, which moves no row.
     - Asked for: the R5 study reports the codes at the extremes. Not run.
     - open (needs the R5 study)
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
     - answered; the bias block must give vcn and vcp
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
       unchanged to 0.01 %; sf and fs not run.
     - answered on the schematic; the biquad's own bench is open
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
       corners. The biquad's own extraction is open.
     - answered for the cells; the biquad is open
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
     - None yet (next issue). Plan: DAC and core at weight 1, distribution mirrors at
       half; one budget of 2.1 %: cells 1.7 %, bias 1.2 %.
     - ``signoff sim signoff/bias.toml match --schematic --samples 40`` at tt,
       2026-12-24: sigma(IB1)/mean 1.02 % against at most 1.5 %, 3 sigma of IB2/IB1 - 1
       2.06 % against at most 3 %. The biquad's ``mc`` is not run (biquad not built).
     - open
   * - S1
     - a fast start-up ramp can start a dead start-up circuit
     - The specification's ramp of 0 to 3.3 V in 10 us pushes 1 pF x 0.33 V/us =
       0.33 uA through the core, near its 0.4 uA branch current, so a missing or
       purely capacitive starter passes; a 10 ms ramp gives 0.33 nA, and a supply dip
       does not re-arm a capacitive starter (hand arithmetic).
     - high (judged: the startup row's bench would pass a dead start-up)
     - Rule for the bias generator: its start-up path conducts at DC until the core
       carries current.
     - Rows startup_slow and startup_dip of signoff/bias.toml (``benches/startup.tcl
       --ramp slow`` and ``--ramp dip``). ``signoff sim --schematic`` at the seven
       corners, 2026-12-24: after the 10 ms ramp IB1 reads 1.000 of the op at every
       corner, the core starting 6.4 to 9.3 ms into the ramp. After the dip it reads
       0.9999 to 1.000 at six corners and 0.643 at tt_hot, where IB1 reaches half its
       op value 110 us after the supply starts to rise again: the core's gate gn keeps
       about 0.45 V through the 100 us at 0 V, so the sense device holds its node low
       and the kick device stays off.
     - open: the dip misses at tt_hot (signoff/pending bias:spec:startup*)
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
