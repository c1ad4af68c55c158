# Review table of distil-gm

One line for each finding R1 to R9 of the design review of the plan: the test or run
that answers it, the run that last showed it, and its state (answered here, open, or
listed miss). "sign-off of 2026-12-23" is `signoff run signoff/cdta.toml` on the
extracted CDTA at the seven corners (SIGNOFF PASS), run in the tree of this table's
commit and again by `.ci/run` on a clean clone the same day; its figures are in
build/signoff/cdta/spec/table.md of that run.

| id | finding | answered by | last shown by | state |
|---|---|---|---|---|
| R1 | gm/ID tables had no body-bias axis | The tables sweep VSB (0, 0.35, 0.7, 1.2, 1.8 V); tests/tables.test holds a lookup between grid points to a direct ngspice operating point at VSB = 0 and 0.7 V (within 2 %; seen under 0.5 %). The transconductor pair sits in its own n-well tied to its common source (cells/cdta.spice, body cs), and the cell's gm_prediction_pct row compares the tables' gm with the extracted cell. | sign-off of 2026-12-23: gm_pred_err_pct 0.43 to 0.73 % over the seven corners (worst ff) | answered for the pair; the bias core's operating point against predict is open (the bias generator is not built) |
| R2 | supply budget at the wrong corner, reference branches left out | The cell takes its ib and ibc through pfet reference diodes at 1:8, counted in its supply; the size stage prints the supply at nominal currents and at every corner with currents that follow a constant-gm core (tt_hot worst). | sign-off of 2026-12-23: isupply_ua 4.52 to 4.59 uA (worst ff) against 5.0; `distil-gm size chips/ref.tcl`: 4.47 uA nominal, 5.93 uA at tt_hot for core-following currents | answered for the cell; the biquad's tt_hot figure under 20 uA is open (biquad not built) |
| R3 | no mismatch budget | The size stage's Pelgrom budget (A_VT from the tables' 40-pair mismatch run: nfet 13.2, pfet 18.4 mV um); tests/pelgrom.test holds one mirror's estimate to 40 mismatch samples (8.5 % estimated, 7.7 % simulated for the CDU nfet mirror, W = 0.61 um, L = 4 um, 0.25 uA, tt). | `distil-gm size chips/ref.tcl`, 2026-12-23: sigma(alpha_p) 11.3 %, sigma(alpha_n) 8.5 %, sigma(x copy) 5.0 %, sigma(f0)/f0 from the cells 9.7 % against a 2 % budget | open: the estimate is written and tested, and misses by a factor of about 5 (signoff/pending, distil:study:mismatch_budget) |
| R4 | excess phase of the loop's mirrors | The size stage estimates each mirror pole from the tables' Cgg and the loop's lag at every corner, and holds it to the solver's Q-scaled budget; tests/pole.test holds one mirror's pole from the tables to ngspice's AC phase at 159 kHz (within 10 %; 2.8 to 7.2 % seen); the cell bench prints gm_phase_deg and alpha_phase_deg. | sign-off of 2026-12-23 (extracted): gm_phase_deg 1.94 to 2.86 deg, alpha_phase_deg 2.20 to 3.07 deg (worst tt_hot), both stretch rows missed at every corner; on the schematic (`make bench`) 0.86 to 1.23 and 0.71 to 0.96 deg; the size estimate 0.93 and 0.88 deg at tt_hot | answered (measured and budgeted); the stretch rows are missed: the layout's wiring (787 fF) doubles the lag, and the estimate leaves wiring out |
| R5 | no temperature coefficient on res_xhigh_po in ngspice | The tables' passives show it: res_xhigh_po reads the same ohms per square at tt_cold, tt and tt_hot. | `make tables`, 2026-12-23: 2177 ohm/sq (W = 0.69 um) at -40, 27 and 125 C | open: the study with the card's tempco is not run (signoff/pending, distil:study:resistor_tempco) |
| R6 | faults planted where the rows can't see them | tests/solve.test, `solve-table1-q-c1x2` and `solve-table1-q-c2x2`: under tests/faults/q_formula_swapped.patch Q reads 2 and 0.5 on the chips with C1 != C2 in both orders, while `solve-table1-q-ref` still passes (the swap is invisible at gm1 = gm2); planted as `[[fault]] q_formula_swapped` in signoff/cdta.toml. | sign-off of 2026-12-23: faults, q_formula_swapped caught ("FAILED: solve-table1-q-c1x2") | answered for the swap; the p-to-z and C2 faults are open (biquad not built) |
| R7 | benches with fixed port positions | The cell bench writes its DUT line from the netlist's `.subckt` port list by name; tests/bench.test `bench-dut-line-order` and `bench-run-reordered-ports` (ports in another order give the same figures), and bad port lists are refused. | `make test`, 2026-12-23 | answered for the cell bench; the biquad's benches from the chip dict's pin order are open |
| R8 | trim window arithmetic | | | open (the bias generator is not built) |
| R9 | trim centring outside the corners (advisory) | | | open (needs the R5 study) |

## The cell at its worst corners

Extracted CDTA, sign-off of 2026-12-23 (binding rows, each the worst of the seven
corners): alpha_p 0.9887 (ff), alpha_n 0.9885 (ff), gm_pred_err_pct 0.73 % (ff),
gm_ratio 1.934 (tt_cold), x_copy_err_pct 0.18 % (ff), rz_mohm 8701 MOhm (fs),
isupply_ua 4.59 uA (ff). Stretch rows: zin_p_kohm 502 kOhm (tt_hot, missed: the p
input is a diode at 0.25 uA, about 1/gm; 10 kOhm needs a regulated input),
zout_x_mohm 62 MOhm (sf, met), gm_phase_deg 2.86 deg and alpha_phase_deg 3.07 deg
(tt_hot, missed). Layout: 340.8 um x 26.6 um, 9055 um2, 787 fF of wiring.

## What the budgets say about the next step

The Pelgrom and phase budgets pull against each other at these currents: the
mismatch budget (sigma of each mirror about 1 % for sigma(f0) of 2 %) wants mirror
devices of 50 to 200 um2 at gm/ID 5 to 10 (A_VT 13 to 18 mV um), whose gate
capacitance puts the mirror poles near 1 MHz, about 10 degrees a pole at 159 kHz,
against a loop budget of 6.23 degrees at Q = 1. The biquad needs a way out before it
can meet both its f0_mismatch and its Q and BP peak rows: source degeneration of the
mirrors with res_xhigh_po (ratio set by resistors that add no gate capacitance),
more current in the mirrors within the 20 uA row, or a stated phase compensation
that the cell's x_copy row allows (the x- copy must stay within 2 % of xp1).
