# Table 1 solver
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {a b {rel 1e-6}} { expr {abs($a - $b) <= $rel * abs($b)} }
proc chip {name} { distil::chip::load [file join $::root chips $name.tcl] }
# A chip with the reference targets and the given capacitors (F).
proc chip_with {C1 C2 {f0 159.155e3} {Q 1}} {
    set d [chip ref]
    dict set d C1 $C1
    dict set d C2 $C2
    dict set d targets f0 $f0
    dict set d targets Q $Q
    return $d
}
# Hand calculation: w0 = 2 pi 159.155 kHz = 1.00000036e6 rad/s.
set ::w0 1.00000036e6

# ---- conductances against the hand calculation, every chip -----------------------
# gm1 = g1 = w0 C1 / Q, gm2 = w0 Q C2, with Q = 1:
#   ref : C1 = C2 = 10 pF          gm1 = g1 = 10.0000036 uS, gm2 = 10.0000036 uS
#   c1x2: C1 = 12 pF, C2 = 6 pF    gm1 = g1 = 12.0000043 uS, gm2 =  6.0000021 uS
#   c2x2: C1 = 6 pF,  C2 = 12 pF   gm1 = g1 =  6.0000021 uS, gm2 = 12.0000043 uS
foreach {name gm1 gm2} {
    ref  10.0000036e-6 10.0000036e-6
    c1x2 12.0000043e-6  6.0000021e-6
    c2x2  6.0000021e-6 12.0000043e-6
} {
    test solve-table1-gm-$name "$name: gm1, g1 and gm2 equal the hand calculation" -body {
        set r [distil::solve::table1 [chip $name]]
        list [near [dict get $r gm1] $gm1] [near [dict get $r g1] $gm1] [near [dict get $r gm2] $gm2]
    } -result {1 1 1}

    # Q from Table 1's form sqrt(gm2 C1 / (gm1 C2)) must give the target back; an
    # exchange of gm1 and gm2 gives 2 on c1x2 and 0.5 on c2x2, and 1 on ref.
    test solve-table1-q-$name "$name: Table 1's Q of the solved conductances is the target Q = 1" -body {
        set r [distil::solve::table1 [chip $name]]
        format "q = %.6f" [dict get $r q]
    } -result {q = 1.000000}

    test solve-table1-closed-$name "$name: the general closed forms give f0, Q, H0 back" -body {
        set r [distil::solve::table1 [chip $name]]
        list [near [dict get $r f0] 159.155e3 1e-9] [near [dict get $r q_general] 1.0 1e-9] \
            [near [dict get $r h0_bp] 1.0 1e-12] [dict get $r h0_lp]
    } -result {1 1 1 1.0}
}

test solve-both-orders {the two unequal chips are each other's mirror: gm1 and gm2 trade places} -body {
    set a [distil::solve::table1 [chip c1x2]]
    set b [distil::solve::table1 [chip c2x2]]
    list [near [dict get $a gm1] [dict get $b gm2] 1e-12] [near [dict get $a gm2] [dict get $b gm1] 1e-12] \
        [expr {[dict get $a gm1] != [dict get $a gm2]}]
} -result {1 1 1}

# ---- the closed forms at unequal values, in both orders ---------------------------
# gm1 = 12 uS, gm2 = 6 uS, g1 = 10 uS, C1 = 12 pF, C2 = 6 pF:
#   f0 = sqrt(72e-12 / 72e-24) / 2 pi = 1e6 / 2 pi = 159154.94 Hz
#   Q  = sqrt(12e-6 6e-6 12e-12 / 6e-12) / 10e-6 = 12e-6 / 10e-6 = 1.2
#   H0(BP) = 12/10 = 1.2, H0(LP) = 1
# Table 1's Q with g1 = gm1: sqrt(6 12 / (12 6)) = 1; with gm1 = 6, gm2 = 12: 2.
test solve-closed-forms-unequal {f0, Q, H0 at gm1 != gm2 != g1 and C1 != C2} -body {
    set a {12e-6 6e-6 10e-6 12e-12 6e-12}
    list [near [distil::solve::f0 {*}$a] 159154.94 1e-7] [near [distil::solve::q {*}$a] 1.2 1e-12] \
        [near [distil::solve::h0_bp {*}$a] 1.2 1e-12] [distil::solve::h0_lp {*}$a]
} -result {1 1 1 1.0}

test solve-q-case1-both-orders {Table 1's Q tells gm1 from gm2 at C1 != C2, in both orders} -body {
    list [format %.6f [distil::solve::q_case1 12e-6 6e-6 12e-12 6e-12]] \
         [format %.6f [distil::solve::q_case1 6e-6 12e-6 12e-12 6e-12]] \
         [format %.6f [distil::solve::q_case1 6e-6 12e-6 6e-12 12e-12]] \
         [format %.6f [distil::solve::q_case1 12e-6 6e-6 6e-12 12e-12]]
} -result {1.000000 2.000000 1.000000 0.500000}

test solve-q-general-vs-case1 {with g1 = gm1 the general Q equals Table 1's Q} -body {
    set out {}
    foreach {gm1 gm2 C1 C2} {12e-6 6e-6 12e-12 6e-12 6e-6 12e-6 12e-12 6e-12 3.3e-6 17e-6 2.2e-12 47e-12} {
        lappend out [near [distil::solve::q $gm1 $gm2 $gm1 $C1 $C2] [distil::solve::q_case1 $gm1 $gm2 $C1 $C2] 1e-12]
    }
    set out
} -result {1 1 1}

test solve-closed-forms-bad {a closed form of a zero, negative or garbled value stops with one line} -body {
    set out {}
    foreach args {{0 1e-5 1e-5 1e-11 1e-11} {1e-5 -1e-5 1e-5 1e-11 1e-11} {1e-5 1e-5 1e-5 1O0k 1e-11}} {
        catch {distil::solve::q {*}$args} msg
        lappend out $msg
    }
    set out
} -result {{solve::q: gm1 = '0' is not a positive number} {solve::q: gm2 = '-1e-5' is not a positive number} {solve::q: C1 = '1O0k' is not a positive number}}

# ---- reach: the trim's range and the supply budget --------------------------------

test solve-reach-variables {the reach is exposed as named variables: 10 uS x 31/63 .. 93/63} -body {
    list $::distil::solve::gm_nominal [format %.4f $::distil::solve::trim_low] \
        [format %.4f $::distil::solve::trim_high]
} -result {10e-6 0.4921 1.4762}

# A gm 0.1 % inside and 0.1 % outside each edge, for gm1 (through C1) and for gm2
# (through C2), the other gm at 10 uS.
set ::lo [expr {$::distil::solve::gm_nominal * $::distil::solve::trim_low}]
set ::hi [expr {$::distil::solve::gm_nominal * $::distil::solve::trim_high}]
foreach {case which edge factor expect} {
    gm1-high-in  gm1 hi 0.999 ok
    gm1-high-out gm1 hi 1.001 {gm1 = 14.78 uS is above the trim's reach of 14.76 uS}
    gm1-low-in   gm1 lo 1.001 ok
    gm1-low-out  gm1 lo 0.999 {gm1 = 4.916 uS is below the trim's reach of 4.921 uS}
    gm2-high-in  gm2 hi 0.999 ok
    gm2-high-out gm2 hi 1.001 {gm2 = 14.78 uS is above the trim's reach of 14.76 uS}
    gm2-low-in   gm2 lo 1.001 ok
    gm2-low-out  gm2 lo 0.999 {gm2 = 4.916 uS is below the trim's reach of 4.921 uS}
} {
    test solve-reach-$case "$which just [expr {$expect eq "ok" ? "inside" : "outside"}] the trim's reach" -body {
        set gm [expr {[set ::$edge] * $factor}]
        set C [expr {$gm / $::w0}]
        set d [expr {$which eq "gm1" ? [chip_with $C 10e-12] : [chip_with 10e-12 $C]}]
        if {[catch {distil::solve::table1 $d} msg]} {
            regsub {^solve: } $msg {} msg
            regsub {;.*$} $msg {} msg
            regsub { \(.*\)$} $msg {} msg
            set msg
        } else { set msg ok }
    } -result $expect
}

test solve-reach-names-first {both gm out of reach: the line names gm1, and the other order names gm2} -body {
    set a [chip_with 20e-12 3e-12]
    set b [chip_with 10e-12 3e-12]
    catch {distil::solve::table1 $a} ma
    catch {distil::solve::table1 $b} mb
    list [string range $ma 0 11] [string range $mb 0 11]
} -result {{solve: gm1 =} {solve: gm2 =}}

test solve-reach-why {the refusal says which formula set the gm} -body {
    catch {distil::solve::table1 [chip_with 20e-12 10e-12]} msg
    list [regexp {gm1 = w0 C1 / Q with f0 = 159.155 kHz, Q = 1 and C1 = 20 pF} $msg] [llength [split $msg \n]]
} -result {1 1}

# Supply at tt_hot: 1.33 (2.9 + 4.7 gm1/10uS + 4.2 gm2/10uS) uA <= 20 uA.
# gm1 = 14.5 uS: the edge is at gm2 = (20/1.33 - 2.9 - 4.7 x 1.45)/0.42 = 12.6733 uS;
# at gm2 = 12.66 uS: 1.33 (2.9 + 6.815 + 5.3172) = 19.993 uA.
test solve-supply-edge {the supply estimate just under and just over 20 uA} -body {
    set out {}
    foreach gm2 {12.66e-6 12.69e-6} {
        set d [chip_with [expr {14.5e-6 / $::w0}] [expr {$gm2 / $::w0}]]
        if {[catch {distil::solve::table1 $d} msg]} {
            lappend out [regexp {^solve: supply at tt_hot estimated 20 uA .* is over the 20.0 uA budget$} $msg]
        } else {
            lappend out [format %.3f [dict get $msg isupply_hot_est_ua]]
        }
    }
    set out
} -result {19.993 1}

# The same two gm the other way round: CDTA2 draws less (4.2 against 4.7 uA at
# 10 uS), so gm1 = 12.69, gm2 = 14.5 uS fits: 1.33 (2.9 + 5.964 + 6.09) = 19.89 uA.
test solve-supply-both-orders {unequal gm in both orders: the heavier CDTA1 decides} -body {
    set d [chip_with [expr {12.69e-6 / $::w0}] [expr {14.5e-6 / $::w0}]]
    format %.2f [dict get [distil::solve::table1 $d] isupply_hot_est_ua]
} -result 19.89

test solve-ref-supply {the reference chip's supply estimate at tt_hot: 1.33 x 11.8 = 15.69 uA} -body {
    format %.2f [dict get [distil::solve::table1 [chip ref]] isupply_hot_est_ua]
} -result 15.69

test solve-trim-width {a trim other than the 5 bits that this release builds is refused as the chip is read, before the solve} -body {
    set d [chip ref]
    dict set d trim_bits 4
    dict set d pins {iin io1 io2 trim[3] trim[2] trim[1] trim[0] vdd vss}
    distil::solve::table1 [distil::chip::validate $d]
} -returnCodes error -result {chip dict: key 'trim_bits': 4 bits is not the 5-bit trim that this release builds}

# ---- loop lag and Q ----------------------------------------------------------------
# Qeff/Q may rise to the tighter of the Q row (1.15) and the BP peak row (+1 dB:
# 10^(1/20) = 1.122018): phi_max = (1 - 1/1.122018)/Q rad = 0.108749/Q rad = 6.2309/Q degrees.

test solve-phase-budget {the largest loop lag that keeps Qeff/Q <= 1.122, at Q = 1, 5, 10} -body {
    list [format %.4f [distil::solve::phase_budget 1]] [format %.4f [distil::solve::phase_budget 5]] \
        [format %.5f [distil::solve::phase_budget 10]]
} -result {6.2309 1.2462 0.62309}

# 5.6 degrees at Q = 1: 1/(1 - 0.097738) = 1.10833; 4 degrees at Q = 5:
# 1/(0.2 - 0.069813) = 7.6813.
test solve-q-with-lag {Qeff from 1/Qeff = 1/Q - phi} -body {
    list [format %.5f [distil::solve::q_with_lag 1 [expr {5.6 * acos(-1) / 180}]]] \
        [format %.4f [distil::solve::q_with_lag 5 [expr {4.0 * acos(-1) / 180}]]] \
        [format %.4f [distil::solve::q_with_lag 1 0]]
} -result {1.10833 7.6813 1.0000}

test solve-q-with-lag-edge {just inside and just past the budget: Qeff/Q either side of 1.122} -body {
    set out {}
    foreach Q {1 5 10} {
        set b [expr {[distil::solve::phase_budget $Q] * acos(-1) / 180}]
        lappend out [expr {[distil::solve::q_with_lag $Q [expr {$b * 0.999}]] / $Q <= 1.122018}] \
                    [expr {[distil::solve::q_with_lag $Q [expr {$b * 1.001}]] / $Q > 1.122018}]
    }
    set out
} -result {1 1 1 1 1 1}

test solve-q-with-lag-oscillates {a lag past 1/Q leaves no damping: one line, not a negative Q} -body {
    list [catch {distil::solve::q_with_lag 10 0.1} msg] [regexp {leaves no damping .*the loop oscillates$} $msg]
} -result {1 1}

# 6.23 degrees = 0.108734 rad: Qeff = 1/(1 - 0.108734) = 1.12200.
test solve-lag-ref-edge {the reference chip: a lag of 6.23 degrees passes, 6.24 is refused} -body {
    set d [chip ref]
    list [format %.4f [dict get [distil::solve::table1 $d 6.23] q_with_lag]] \
        [catch {distil::solve::table1 $d 6.24} msg] \
        [regexp {^solve: Q = 1 with a loop lag of 6.24 degrees becomes 1.122.* the lag budget at this Q is 6.23 degrees$} $msg]
} -result {1.1220 1 1}

# Q = 5 at 159.155 kHz with gm1 = gm2 = 10 uS: C1 = Q gm / w0 = 50 pF, C2 = gm/(w0 Q) = 2 pF.
test solve-lag-high-q {Q = 5: the assumed 5.6 degree lag is refused, a lag inside 1.246 degrees is not} -body {
    set d [chip_with 50e-12 2e-12 159.155e3 5]
    set r [catch {distil::solve::table1 $d} msg]
    list $r [regexp {the lag budget at this Q is 1.25 degrees$} $msg] \
        [catch {distil::solve::table1 $d 1.24}] [catch {distil::solve::table1 $d 1.25}]
} -result {1 1 0 1}

test solve-reports-lag-budget {the result carries the lag budget and the Q it leaves} -body {
    set r [distil::solve::table1 [chip ref]]
    list [format %.2f [dict get $r loop_lag_budget_deg]] [dict get $r loop_lag_deg] [format %.3f [dict get $r q_with_lag]]
} -result {6.23 5.6 1.108}

# ---- the command ------------------------------------------------------------------

test solve-cli-ref {distil-gm solve chips/ref.tcl prints name = value lines with units} -body {
    set out [exec [info nameofexecutable] [file join $::root bin distil-gm] solve [file join $::root chips ref.tcl]]
    set v [distil::util::values $out]
    list [dict get $v gm1_us] [dict get $v gm2_us] [dict get $v g1_us] [dict get $v f0_khz] [dict get $v q] \
        [dict get $v loop_lag_budget_deg] [dict get $v c1_pf]
} -result {10 10 10 159.155 1 6.23086 10}

test solve-cli-c1x2 {distil-gm solve on an unequal chip} -body {
    set out [exec [info nameofexecutable] [file join $::root bin distil-gm] solve [file join $::root chips c1x2.tcl]]
    set v [distil::util::values $out]
    list [dict get $v gm1_us] [dict get $v gm2_us] [dict get $v q]
} -result {12 6 1}

test solve-cli-out-of-reach {an out-of-reach chip: exit 1, one line naming the gm, nothing on stdout} -body {
    set dir [scratch solve-cli]
    set f [open [file join $dir far.tcl] w]
    puts $f "name far\nkit sky130A\nsupply 3.3\ntargets {f0 159.155e3 Q 1 H0 1}\nC1 20e-12\nC2 10e-12\ntrim_bits 5"
    puts $f "pins {iin io1 io2 trim\[4\] trim\[3\] trim\[2\] trim\[1\] trim\[0\] vdd vss}"
    close $f
    set rc [catch {exec [info nameofexecutable] [file join $::root bin distil-gm] solve [file join $dir far.tcl] \
        2> [file join $dir err] > [file join $dir out]}]
    set f [open [file join $dir err]]; set err [read $f]; close $f
    list $rc [file size [file join $dir out]] [llength [split [string trim $err] \n]] \
        [regexp {^distil-gm solve: solve: gm1 = 20 uS is above} $err]
} -result {1 0 1 1}

cleanupTests
