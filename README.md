# distil-gm

distil-gm is a Tcl 8.6 sizing tool for a current-mode CDTA-C biquad on SKY130. From one
Tcl dict per chip (f0, Q, H0, C1, C2, trim width and pin order) it finds the
conductances of topology 1, case 1 of *Cascadable current-mode filters using CDTAs*
(Table 1, equations (3) and (4)), sizes the current-differencing transconductance
amplifier (CDTA) from its own gm/ID tables of `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V, and writes the views: SPICE subcircuits,
xschem schematics and symbols, and Magic layout scripts that draw with the kit's
device generators. It is proved on real blocks signed off after extraction over
seven corners: the CDTA cell first, then the trimmed constant-gm bias generator and
the biquad (see signoff/pending for what is open).

## Commands

    make          # builds everything from source into build/: tables, sizing, views, layout
    make test     # runs the tcltest suites (tests/all.tcl); the last line reads "tests: N passed, N failed"

`make signoff` runs the sign-off on each design. The tool itself:

    bin/distil-gm tables -jobs 8        # gm/ID tables at the seven corners into build/tables/
    bin/distil-gm solve chips/ref.tcl   # Table 1 conductances of a chip
    bin/distil-gm size chips/ref.tcl    # sizes of one CDTA, its budgets and predicted gm per corner
    bin/distil-gm views chips/ref.tcl   # cells/*.spice, the layout's device list, xschem views

## Tools it needs

Tcl 8.6 with tcllib, ngspice, Magic, Netgen, xschem and the sky130A kit under
`PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff run
signoff/NAME.toml` judges a design: DRC, LVS and extraction of its layout and every
row of its locked specification (`signoff/NAME.limits.toml`) at every corner. Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on
`signoff/pending`, the one list of open items, which CI prints.

## Layout of the repository

    bin/distil-gm   lib/distil/*.tcl (one stage a file)   chips/*.tcl (one dict per chip)
    models/cdta_ideal.spice   cells/*.spice (generated)   xschem/   layout/*.tcl
    benches/   signoff/   tests/ (tcltest; cases/, fixtures/, faults/)   docs/

Figures quoted in docs/ name the run that made them.
