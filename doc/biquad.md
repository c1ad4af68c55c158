# Biquad testbenches

The biquad is the central block of distil-gm: two `cdta` cells, C1 on z1 and C2 on
z2 (8 MIM units each), a 10 pF MIM capacitor on vref and the bias generator with
its 5-bit trim. Its testbenches run the whole block, bias included, from its pins.
They are Tcl commands that sign-off runs at every corner: `ac` finds the trim code
that centres f0, `tune` checks that f0 doubles over the trim, `mc` takes f0 under
mismatch and `powerup` brings the block up from a supply ramp.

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

## Testbenches and their figures

| testbench | script | what it prints |
|---|---|---|
| `ac` | `benches/biquad_ac.tcl` | bp_f0_khz, q, bp_peak_gain_db, lp_dc_gain_db and isupply_ua at the best code, with best_code, predicted_code and code_offset |
| `tune` | `benches/biquad_tune.tcl` | f0_khz at code 16, f0_code0_khz at code 0, and f0_ratio |
| `mc` | `benches/biquad_mc.tcl` | f0_khz, q and bp_peak_gain_db at code 16 for one mismatch sample |
| `powerup` | `benches/biquad_powerup.tcl` | z_settle_err_mv, node_settle_err_mv, moved_nodes, restart_z_err_mv, restart_f0_change_pct, restart_q_change_pct, restart_gain_change_db, and f0, Q and the gains at code 16 |

`ac` asks the bias prediction for the corner's code and sweeps that code and the
codes within three of it, clipped to 0 and 31. The best code is the one whose BP
peak lies nearest 159.155 kHz; of two equally near, the lower. The BP peak comes
from a parabola through the greatest sampled gain and its neighbours, Q from the
-3 dB band and the LP gain at f0/100, all from `lib/distil/measure.tcl`. The sweep
runs from 100 Hz to 10 MHz at 200 points a decade, since f0/100 at code 0 lies
near 600 Hz.

`powerup` ramps the supply in 10 us and in 10 ms with the trim bits following it
as at code 16, then lets the block settle for 1 ms. The 10 pF on vref charges
through its diode stack in about 0.1 ms, so a shorter settling leaves vref short
of its operating point. The end state is compared with the operating point node by
node, and a second deck solves the op again from that end state and repeats the AC
sweep.

## Operating point checks

ngspice often lands the biquad in a false DC solution. The testbenches judge every
op and never report one that is false.

| false solution | what shows it |
|---|---|
| the kit's `res_xhigh_po` passes a fixed current with an inner node near 1.2 MV, which leaves z1, z2 and the bias in place and the AC response garbage | a node more than 0.5 V outside the supply |
| the core's loop latched, z2 near vss and CDTA1's follower gate at vdd | z1 or z2 more than 0.1 V off vref |
| the bias in a second state, vref near 0.6 V | vref more than 0.25 V off its design value |
| an op that did not converge | singular matrix, failed source stepping or a Newton step past the resistor model's power function in that analysis's part of the log |

vref, vcn and vcp must also agree within 10 mV over the codes of a search, since
no trim bit moves them. A code whose op is false is solved again alone, from the
end of a 10 us supply ramp at that code, with the same header and so the same
mismatch sample. A code that is false again stops the testbench with one line. A
ramp that ends with a node far outside the supply fell into the resistor model's
false solution too; it runs again with half the time step, twice at most.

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
and prints the best code against the prediction; the prediction must lie within
one code of it.

## Results

The extracted figures come from `signoff sim signoff/biquad.toml BENCH` on the
layout's extraction, the schematic figures from the same runs with `--schematic`.

| corner | best code (predicted) | f0, kHz | Q | BP peak, dB | LP, dB | supply, uA | f0 ratio |
|---|---|---|---|---|---|---|---|
| tt | 19 (16) | 159.03 | 1.049 | 0.500 | 0.004 | 10.73 | 1.983 |
| ss | 29 (26) | 155.08 | 1.054 | 0.556 | 0.005 | 10.91 | 1.988 |
| ff | 10 (8) | 160.56 | 1.041 | 0.446 | 0.004 | 10.72 | 1.988 |
| sf | 19 (16) | 158.18 | 1.049 | 0.502 | 0.005 | 10.80 | 1.986 |
| fs | 19 (16) | 159.86 | 1.049 | 0.500 | 0.004 | 10.67 | 1.979 |
| tt_cold | 20 (18) | 158.16 | 1.049 | 0.492 | 0.001 | 8.35 | 1.983 |
| tt_hot | 18 (15) | 157.20 | 1.047 | 0.620 | 0.227 | 14.38 | 1.962 |

On the schematic the best code lies one above the prediction at tt, ss, sf and fs,
on it at ff and tt_cold, and two above at tt_hot. Q reads 0.999 to 1.006 and the BP
peak +0.09 to +0.20 dB there; the layout adds about 0.04 to Q and 0.4 dB to the BP
peak, and lowers f0 at code 16 by 6.3 % at tt. Over 40 mismatch samples at tt and
code 16, sigma(f0)/mean is 1.39 % extracted and 1.19 % on the schematic. After both
supply ramps every node lies within 0.2 mV of the operating point at every corner,
extracted and on the schematic.

With the layout's wiring the prediction lies two to four codes below the best of
all 32 codes. At ss the best code, 30, lies outside the window, and the window's
best, 29, on its edge, holds f0 only 0.55 % inside its row.

## Faults

| fault | patch | fails |
|---|---|---|
| `c2_half_lvs` | `tests/faults/c2_half.patch` | `lvs` |
| `c2_half_f0` | `tests/faults/c2_half.patch` | `spec:bp_f0_khz` |
| `p_to_z_mirror_30pct_bp` | `tests/faults/p_to_z_mirror_30pct.patch` | `spec:bp_peak_gain_db` |
| `p_to_z_mirror_30pct_lp` | `tests/faults/p_to_z_mirror_30pct.patch` | `spec:lp_dc_gain_db` |

The C2 patch draws 4 of C2's 8 units in `layout/biquad.tcl` alone. The p-to-z
patch gives CDTA1 its own cell `cdta1` with the common-gate device mpg 30 % wide,
through the size stage, the views, the netlist and both layouts. mpg passes the
whole p current into z whatever its width, so this fault moves the BP gain by
0.002 dB and the LP gain by 0.001 dB, and the gain rows do not catch it.
