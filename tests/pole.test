# Mirror pole from the tables
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::dir [scratch pole]
set ::pi [expr {acos(-1.0)}]
set ::f_high 159.155e3
set ::id_a 0.49e-6
set ::w_um 1.0

# The tables' prediction: Iout/Iin = gm2 / (gm1 + gds1 + s C_d), so the lag is
# atan(f / fp) with fp = gm / (2 pi C_d) and C_d the Cgg of the two devices (gds1 <<
# gm1 is left out). The tables' Cgg/W holds the intrinsic part and the overlaps;
# left out are the junction capacitances (none in this schematic netlist, as ad =
# as = pd = ps = 0 by the kit's default, but there in an extracted one) and wiring,
# and counted in excess is the diode's own Cgd, whose two ends are one node. The
# diode's VDS is its VGS, found by repeating the lookup.
proc predict {corner l} {
    set vds 1.0
    for {set k 0} {$k < 8} {incr k} {
        set r [distil::tables::lookup nfet $corner -L $l -vds $vds -vsb 0 -idw [expr {$::id_a / $::w_um}]]
        if {abs([dict get $r vgs] - $vds) < 1e-4} break
        set vds [dict get $r vgs]
    }
    set gm [expr {[dict get $r gmid] * $::id_a}]
    set cd [expr {2.0 * [dict get $r cggw] * $::w_um}]
    set fp [expr {$gm / (2.0 * $::pi * $cd)}]
    return [dict create gm $gm cd $cd fp $fp lag [expr {atan($::f_high / $fp) * 180.0 / $::pi}]]
}

# ngspice: AC current into the diode, the copy's drain current (out of the source
# that holds its drain, -i(vo)) over the input current through the ammeter vi.
proc simulate {corner l} {
    set d [file join $::dir ${corner}_L$l]
    file mkdir $d
    ::distil::util::write [file join $d header.spice] [::distil::corners::header $corner]
    set deck [join [list \
        "* nfet mirror pole, corner $corner, L = $l um: written by tests/pole.test" \
        ".include header.spice" \
        "iin 0 a dc [::distil::util::num $::id_a] ac 1" \
        "vi a d dc 0" \
        "xmd d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=$l nf=1 m=2" \
        "xmc o d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=$l nf=1 m=2" \
        "vo o 0 dc 1" \
        ".control" "set wr_vecnames" "set wr_singlescale" \
        "op" "let vd = v(d)" "alter vo dc = vd" \
        "ac lin 3 1k [::distil::util::num $::f_high]" \
        "wrdata ac.txt i(vi) i(vo)" ".endc" ".end"] \n]
    ::distil::util::write [file join $d mirror.sp] $deck\n
    set here [pwd]
    cd $d
    set rc [catch {::distil::util::ngspice mirror.sp mirror.log} msg]
    cd $here
    if {$rc} { error $msg }
    set data [::distil::measure::read_results [file join $d ac.txt]]
    return [::distil::measure::phase_lag_deg [::distil::measure::gain $data -i(vo) i(vi) $::f_high]]
}

# The mirror is a diode and one copy, each W = 0.5 um m = 2, at 0.49 uA, VSB = 0,
# the copy's drain held at the diode's voltage: the size and current of the
# transconductor's I1/I2 mirrors. The cell's L = 6 um is not a swept length of the
# tables, so the two swept lengths around it are tested. At tt the capacitance
# agrees within 1 %; the error is in gm, as the kit's narrow-width bin at W = 0.5 um
# gives a gm/ID about 5 % lower than the tables' W = 5 um, so ngspice lags about 5 %
# more. The limit is 10 % of the phase.
foreach {corner l} {tt 4 tt 8 tt_hot 8 tt_cold 8} {
    test pole-mirror-$corner-L$l "nfet mirror W = 0.5 um m = 2, L = $l um, 0.49 uA, $corner: the tables' pole gives ngspice's phase at 159.155 kHz within 10 %" -body {
        set p [predict $corner $l]
        set sim [simulate $corner $l]
        set err [expr {([dict get $p lag] - $sim) / $sim}]
        if {abs($err) > 0.10} {
            return [format "predicted %.4f deg, ngspice %.4f deg (%+.1f %%)" [dict get $p lag] $sim [expr {100 * $err}]]
        }
        return ok
    } -result ok
}

# A factor of 2 in Cgg (one device's gate counted alone, or twice over) must not pass.
test pole-catches-half-cgg {half the node capacitance puts the prediction outside 10 %} -body {
    set p [predict tt 8]
    set sim [simulate tt 8]
    set lag_half [expr {atan($::f_high / (2.0 * [dict get $p fp])) * 180.0 / $::pi}]
    expr {abs($lag_half - $sim) / $sim > 0.10}
} -result 1

cleanupTests
