# Table 1 solver
namespace eval ::distil::solve {
    # The trim moves IB in half-unit counts as (31 + 2 code)/63 of the nominal, and gm
    # follows IB one to one in weak inversion.
    variable gm_nominal 10e-6                  ;# gm at trim code 16, S
    variable trim_low   [expr {31.0 / 63.0}]   ;# gm at code 0 over the nominal
    variable trim_high  [expr {93.0 / 63.0}]   ;# gm at code 31 over the nominal

    # Each CDTA's share scales with its own gm and the bias share is fixed; every
    # current follows UT from 27 C to 125 C. The size stage gives its own figures.
    variable isupply_cdta1_ua   4.7            ;# CDTA1 at 10 uS, 27 C, code 16
    variable isupply_cdta2_ua   4.2            ;# CDTA2 at 10 uS, 27 C, code 16
    variable isupply_bias_ua    2.9            ;# bias generator, 27 C, code 16
    variable isupply_hot_factor 1.33           ;# UT from 27 C to 125 C
    variable isupply_max_ua     20.0           ;# the biquad's isupply_ua row

    # A lag raises the BP peak about as much as Q (peak ~ Qeff/Q), so the +1 dB row
    # bounds Qeff/Q at 10^(1/20) = 1.122, tighter than the Q row's 1.15.
    variable q_tol_high 1.15                   ;# greatest Q over the target
    variable bp_peak_db_max 1.0                ;# greatest BP peak gain, dB
    variable loop_lag_deg 5.6                  ;# loop lag assumed at f0 until size gives its own, deg

    variable pi [expr {acos(-1.0)}]
}

# Every closed form takes positive numbers; anything else is a caller's bug or a
# garbled input, named here rather than turned into NaN.
proc ::distil::solve::positive {proc args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || [catch {expr {$value > 0 && $value <= 1.7976931348623157e308}} ok] || !$ok} {
            return -level 2 -code error "solve::$proc: $name = '$value' is not a positive number"
        }
    }
}

# w0 = sqrt(gm1 gm2 / (C1 C2)), from the common denominator of the BP and LP
# responses, s^2 C1 C2 + s g1 C2 + gm1 gm2.
proc ::distil::solve::f0 {gm1 gm2 g1 C1 C2} {
    variable pi
    positive f0 gm1 $gm1 gm2 $gm2 g1 $g1 C1 $C1 C2 $C2
    return [expr {sqrt($gm1 * $gm2 / ($C1 * $C2)) / (2.0 * $pi)}]
}

# Q = sqrt(gm1 gm2 C1/C2) / g1: the denominator s^2 C1C2 + s g1 C2 + gm1 gm2 over
# C1C2 has w0/Q = g1/C1.
proc ::distil::solve::q {gm1 gm2 g1 C1 C2} {
    positive q gm1 $gm1 gm2 $gm2 g1 $g1 C1 $C1 C2 $C2
    return [expr {sqrt($gm1 * $gm2 * $C1 / $C2) / $g1}]
}

# Table 1's Q of case 1, with g1 = gm1 put in: Q = sqrt(gm2 C1 / (gm1 C2)). Unlike
# the general form it is not symmetric in gm1 and gm2, so an exchange of the two
# shows on a chip with C1 != C2 and only there.
proc ::distil::solve::q_case1 {gm1 gm2 C1 C2} {
    positive q_case1 gm1 $gm1 gm2 $gm2 C1 $C1 C2 $C2
    return [expr {sqrt($gm2 * $C1 / ($gm1 * $C2))}]
}

# BP gain at w0: |gm1 s C2 / (s g1 C2)| = gm1 / g1.
proc ::distil::solve::h0_bp {gm1 gm2 g1 C1 C2} {
    positive h0_bp gm1 $gm1 gm2 $gm2 g1 $g1 C1 $C1 C2 $C2
    return [expr {double($gm1) / $g1}]
}

# LP gain at DC: gm1 gm2 / gm1 gm2 = 1, whatever the values.
proc ::distil::solve::h0_lp {gm1 gm2 g1 C1 C2} {
    positive h0_lp gm1 $gm1 gm2 $gm2 g1 $g1 C1 $C1 C2 $C2
    return 1.0
}

# A loop lag phi (rad) in the two-integrator loop gives 1/Qeff = 1/Q - phi: 5.6
# degrees turn Q = 1 into 1.11.
proc ::distil::solve::q_with_lag {Q phi_rad} {
    positive q_with_lag Q $Q
    if {![string is double -strict $phi_rad] || [catch {expr {abs($phi_rad) <= 1.7976931348623157e308}} ok] || !$ok} {
        error "solve::q_with_lag: phi = '$phi_rad' is not a number (radians)"
    }
    set damping [expr {1.0 / $Q - $phi_rad}]
    if {$damping <= 0} {
        error "solve::q_with_lag: a loop lag of [format %.4g $phi_rad] rad at Q = [format %.4g $Q] leaves no damping (1/Q - phi = [format %.3g $damping]): the loop oscillates"
    }
    return [expr {1.0 / $damping}]
}

# The largest rise of Q that the rows allow: the Q row's upper edge or the BP peak
# row's, whichever is tighter.
proc ::distil::solve::q_rise_max {} {
    variable q_tol_high
    variable bp_peak_db_max
    return [expr {min($q_tol_high, 10.0 ** ($bp_peak_db_max / 20.0))}]
}

# The largest loop lag (degrees) that keeps Qeff/Q within q_rise_max (k):
# 1/Q - phi >= 1/(k Q)  =>  phi <= (1 - 1/k) / Q; k = 1.122 gives 6.23 deg / Q.
proc ::distil::solve::phase_budget {Q} {
    variable pi
    positive phase_budget Q $Q
    return [expr {(1.0 - 1.0 / [q_rise_max]) / $Q * 180.0 / $pi}]
}

# Supply at tt_hot estimated from the two gm, in uA.
proc ::distil::solve::isupply_hot_ua {gm1 gm2} {
    variable gm_nominal
    variable isupply_cdta1_ua
    variable isupply_cdta2_ua
    variable isupply_bias_ua
    variable isupply_hot_factor
    return [expr {$isupply_hot_factor * ($isupply_bias_ua
        + $isupply_cdta1_ua * $gm1 / $gm_nominal + $isupply_cdta2_ua * $gm2 / $gm_nominal)}]
}

proc ::distil::solve::microsiemens {x} { return [format %.4g [expr {$x * 1e6}]] }

# Refuse a gm that the trim can't reach, naming the gm and what set it.
proc ::distil::solve::reach {name gm why} {
    variable gm_nominal
    variable trim_low
    variable trim_high
    set lo [expr {$gm_nominal * $trim_low}]
    set hi [expr {$gm_nominal * $trim_high}]
    if {$gm > $hi} {
        error "solve: $name = [microsiemens $gm] uS is above the trim's reach of [microsiemens $hi] uS ([microsiemens $gm_nominal] uS x [format %.3f $trim_high] at code 31); $why"
    }
    if {$gm < $lo} {
        error "solve: $name = [microsiemens $gm] uS is below the trim's reach of [microsiemens $lo] uS ([microsiemens $gm_nominal] uS x [format %.3f $trim_low] at code 0); $why"
    }
}

# Topology 1, case 1 of Table 1 in "Cascadable current-mode filters using CDTAs"
# (section III.A) for a validated chip dict: two CDTAs, Y1 = g1 + sC1 at z1, Y2 = sC2
# at z2, and g1 = gm1 from CDTA1's x- copy tied back to z1. LAG_DEG is the loop's
# excess phase at f0 in degrees (default: the assumed loop_lag_deg). Returns a dict
# of conductances (S), the closed forms they give back, and the budgets.
proc ::distil::solve::table1 {chip {lag_deg ""}} {
    variable pi
    variable gm_nominal
    variable loop_lag_deg
    variable isupply_max_ua

    # Check the inputs
    foreach key {targets C1 C2} {
        if {![dict exists $chip $key]} { error "solve: the chip dict has no $key (load it with distil::chip::load)" }
    }
    if {$lag_deg eq ""} { set lag_deg $loop_lag_deg }
    if {![string is double -strict $lag_deg] || [catch {expr {$lag_deg >= 0 && $lag_deg < 360}} ok] || !$ok} {
        error "solve: loop lag '$lag_deg' is not a lag in degrees (a number from 0 to 360)"
    }
    set f0 [dict get $chip targets f0]
    set Q  [dict get $chip targets Q]
    set C1 [dict get $chip C1]
    set C2 [dict get $chip C2]
    positive table1 f0 $f0 Q $Q C1 $C1 C2 $C2

    # Solve the conductances
    set w0 [expr {2.0 * $pi * $f0}]
    set gm1 [expr {$w0 * $C1 / $Q}]
    set gm2 [expr {$w0 * $Q * $C2}]
    set g1 $gm1

    # Check the trim's reach
    set targets "f0 = [format %.6g [expr {$f0 / 1e3}]] kHz, Q = [format %.4g $Q]"
    reach gm1 $gm1 "gm1 = w0 C1 / Q with $targets and C1 = [format %.4g [expr {$C1 * 1e12}]] pF"
    reach gm2 $gm2 "gm2 = w0 Q C2 with $targets and C2 = [format %.4g [expr {$C2 * 1e12}]] pF"

    # Check the supply budget
    set isup [isupply_hot_ua $gm1 $gm2]
    if {$isup > $isupply_max_ua} {
        error "solve: supply at tt_hot estimated [format %.3g $isup] uA (gm1 = [microsiemens $gm1] uS, gm2 = [microsiemens $gm2] uS) is over the $isupply_max_ua uA budget"
    }

    # Refuse a Q whose lag budget the assumed lag exceeds
    set budget [phase_budget $Q]
    set phi [expr {$lag_deg * $pi / 180.0}]
    if {[catch {q_with_lag $Q $phi} qeff]} {
        error "solve: Q = [format %.4g $Q] with a loop lag of $lag_deg degrees leaves no damping (the loop oscillates); the lag budget at this Q is [format %.3g $budget] degrees"
    }
    if {$qeff / $Q > [q_rise_max]} {
        error "solve: Q = [format %.4g $Q] with a loop lag of $lag_deg degrees becomes [format %.4g $qeff] (x[format %.3f [expr {$qeff / $Q}]], over x[format %.3f [q_rise_max]], the tighter of the Q row and the BP peak row); the lag budget at this Q is [format %.3g $budget] degrees"
    }

    return [dict create \
        gm1 $gm1 gm2 $gm2 g1 $g1 C1 $C1 C2 $C2 \
        f0 [f0 $gm1 $gm2 $g1 $C1 $C2] \
        q [q_case1 $gm1 $gm2 $C1 $C2] \
        q_general [q $gm1 $gm2 $g1 $C1 $C2] \
        h0_bp [h0_bp $gm1 $gm2 $g1 $C1 $C2] \
        h0_lp [h0_lp $gm1 $gm2 $g1 $C1 $C2] \
        ib_ratio1 [expr {$gm1 / $gm_nominal}] \
        ib_ratio2 [expr {$gm2 / $gm_nominal}] \
        loop_lag_deg [expr {double($lag_deg)}] \
        loop_lag_budget_deg $budget \
        q_with_lag $qeff \
        isupply_hot_est_ua $isup]
}
