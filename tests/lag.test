# Loop lag and Q
source [file join [file dirname [info script]] common.tcl]

# A lag phi in the two-integrator loop gives 1/Q_eff = 1/Q - phi (rad), so a lag
# budget in fixed degrees lets a high-Q chip miss Q badly. The ideal biquad with one
# first-order lag between x1 and p2, set to phi at f0, shows it against
# solve::q_with_lag. lagged_q gives Q_eff from ngspice for targets Q, f0 = 159.155
# kHz, C1 = C2 = 10 pF and a lag phi in degrees.
proc lagged_q {q phi_deg name} {
    set w0 1e6
    set C 10e-12
    set v [dict create gm1 [expr {$w0 * $C / $q}] gm2 [expr {$w0 * $q * $C}] \
        g1 [expr {$w0 * $C / $q}] C1 $C C2 $C]
    set dir [scratch lag-$name]
    set deck [::distil::ideal::write_deck $dir $v xm ", lag $phi_deg deg between x1 and p2"]
    set text [::distil::util::read $deck]
    # x1's xp1 output drives node x1l: R || C to ground, copied into p2 by a VCCS of
    # 1/R, so i(p2) = i(x1) / (1 + s R C) with R C = tan(phi) / w0.
    set rc [expr {tan($phi_deg * acos(-1) / 180.0) / $w0}]
    set r 1e6
    set lag "rlag x1l 0 [::distil::util::num $r]\nclag x1l 0 [::distil::util::num [expr {$rc / $r}]]\nglag 0 p2 x1l 0 [::distil::util::num [expr {1.0 / $r}]]"
    set n [regsub {(?n)^(x1 p1 n1 z1) p2 } $text {\1 x1l } text]
    if {$n != 1} { error "lag test: x1 line not found in the ideal deck" }
    set text [string map [list "\nc1 z1 0" "\n$lag\nc1 z1 0"] $text]
    ::distil::util::write $deck $text
    return [::distil::ideal::run $deck]
}

test lag-1 {Q = 1 with 4 deg of loop lag: simulated Q against 1/(1/Q - phi)} -body {
    set m [lagged_q 1 4 q1]
    set pred [distil::solve::q_with_lag 1 [expr {4 * acos(-1) / 180}]]
    set err [expr {abs([dict get $m q] / $pred - 1)}]
    expr {$err < 0.03 ? "ok" : "simulated [dict get $m q] against $pred"}
} -result ok

test lag-2 {Q = 5 with 4 deg of loop lag reads Q near 7.7 with a BP peak 3 to 4.5 dB high} -body {
    set m [lagged_q 5 4 q5]
    set pred [distil::solve::q_with_lag 5 [expr {4 * acos(-1) / 180}]]
    set err [expr {abs([dict get $m q] / $pred - 1)}]
    set peak [dict get $m bp_peak_gain_db]
    expr {$err < 0.03 && $peak > 3.0 && $peak < 4.5 ? "ok" : "simulated Q [dict get $m q], peak $peak dB, against $pred"}
} -result ok

# A budget from the Q row alone (1.49 deg at Q = 5) gives Q x1.15 but a BP peak of
# +1.21 dB, past the +1 dB row, so the budget holds both rows.
test lag-3 {the solver's budget at Q = 5 keeps Q within 1.15 Q and the BP peak within +1 dB} -body {
    set m [lagged_q 5 [expr {[distil::solve::phase_budget 5] * 0.99}] q5b]
    set ratio [expr {[dict get $m q] / 5.0}]
    set peak [dict get $m bp_peak_gain_db]
    expr {$ratio <= 1.15 && $peak <= 1.0 && $peak > 0.8 ? "ok" : "Q ratio $ratio, peak $peak dB"}
} -result ok

cleanupTests
