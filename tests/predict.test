# Bias prediction
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Currents of an even trim: code k carries 31 + 2 k half units of I, so every step is
# 2 / 63 = 3.1746 % of code 16, the low end 31 / 63 and the full scale 95 / 63.
proc trim {half {at -1} {extra 0.0}} {
    set out {}
    for {set k 0} {$k < 32} {incr k} {
        set i [expr {$half * (31 + 2 * $k)}]
        if {$k >= $at && $at >= 0} { set i [expr {$i + $extra}] }
        lappend out $i
    }
    return $out
}

test predict-trim-even {an even trim: steps of 2/63, low end 31/63, full scale 95/63} -body {
    set f [distil::predict::trim_figures [trim 2e-9]]
    list [format %.4f [dict get $f trim_step_pct]] [format %.4f [dict get $f trim_min_step_pct]] \
        [format %.4f [dict get $f trim_low_ratio]] [format %.4f [dict get $f trim_full_scale_ratio]]
} -result {3.1746 3.1746 0.4921 1.5079}

# A step of 3.21 % of code 16 at one code lies just past the 3.2 % row
test predict-trim-step-past {one step raised to 3.21 % is the largest, at its code} -body {
    set half 2e-9
    set raise [expr {(0.0321 - 2.0 / 63) * 63 * $half}]
    set f [distil::predict::trim_figures [trim $half 21 $raise]]
    list [format %.2f [dict get $f trim_step_pct]] [dict get $f trim_step_code] [expr {[dict get $f trim_step_pct] > 3.2}]
} -result {3.21 20 1}

test predict-trim-largest-orders {the larger of two raised steps is found in either order} -body {
    set half 2e-9
    set first [distil::predict::trim_figures [lmap i [trim $half 5 [expr {0.03 * $half}]] j [trim 0 25 [expr {0.01 * $half}]] { expr {$i + $j} }]]
    set second [distil::predict::trim_figures [lmap i [trim $half 5 [expr {0.01 * $half}]] j [trim 0 25 [expr {0.03 * $half}]] { expr {$i + $j} }]]
    list [dict get $first trim_step_code] [dict get $second trim_step_code]
} -result {4 24}

test predict-trim-least-orders {a falling step is the least, in either place, and the monotonic row sees it} -body {
    set half 2e-9
    set first [distil::predict::trim_figures [lmap i [trim $half 8 [expr {-2.5 * $half}]] j [trim 0 9 [expr {2.5 * $half}]] { expr {$i + $j} }]]
    set second [distil::predict::trim_figures [lmap i [trim $half 20 [expr {-2.5 * $half}]] j [trim 0 21 [expr {2.5 * $half}]] { expr {$i + $j} }]]
    list [dict get $first trim_min_step_code] [expr {[dict get $first trim_min_step_pct] < 0}] \
        [dict get $second trim_min_step_code] [expr {[dict get $second trim_min_step_pct] < 0}]
} -result {7 1 19 1}

# A straight trim I(k) = I(16) (1 + (k - 16) s). With s = 1/32 the low end is 0.5 and
# the full scale 1.5, both on their limits; 0.1 % less step leaves both just past. With
# s = 1/31.25 the step is 3.2 %, on its limit, and 0.1 % more is just past it.
proc straight {s} {
    set out {}
    for {set k 0} {$k < 32} {incr k} { lappend out [expr {1e-7 * (1.0 + ($k - 16) * $s)}] }
    return $out
}

test predict-trim-window-edges {the low end, the full scale and the step on and just past their limits} -body {
    set on [distil::predict::trim_figures [straight [expr {1.0 / 32}]]]
    set short [distil::predict::trim_figures [straight [expr {0.999 / 32}]]]
    set top [distil::predict::trim_figures [straight [expr {1.0 / 31.25}]]]
    set over [distil::predict::trim_figures [straight [expr {1.001 / 31.25}]]]
    list [format %.6f [dict get $on trim_low_ratio]] [format %.6f [dict get $on trim_full_scale_ratio]] \
        [expr {[dict get $short trim_low_ratio] > 0.5}] [expr {[dict get $short trim_full_scale_ratio] < 1.5}] \
        [format %.6f [dict get $top trim_step_pct]] [expr {[dict get $over trim_step_pct] > 3.2}]
} -result {0.500000 1.500000 1 1 3.200000 1}

test predict-trim-garbled {a current that is no number stops} -body {
    distil::predict::trim_figures [lreplace [trim 2e-9] 7 7 nan]
} -returnCodes error -result {predict: current 'nan' is not a positive number}

test predict-trim-short {a list of two currents stops} -body {
    distil::predict::trim_figures {1e-9 2e-9}
} -returnCodes error -result {predict: 2 currents are too few for a trim}

test predict-resistor-width {a resistor width the tables do not hold stops} -body {
    distil::predict::resistor tt 2.85 100
} -returnCodes error -result {predict: the tables hold no res_xhigh_po of width 2.85 um}

test predict-resistor-missing {a corner with no tables stops} -body {
    distil::predict::resistor tt 1.41 100 [file join $::testdir cases predict]
} -returnCodes error -match glob -result {tables: */passives_tt.txt is missing*}

# The core at tt against a hand calculation. In weak inversion IB = n UT ln(K) / R.
# The degenerated device sits at gm/ID = 1 / (n UT); its body at I R above its
# source raises its threshold, and the diode runs in moderate inversion, which take
# the loop away from the ideal form by tens of %, so the bound is 0.6x to 1.6x: tight
# enough to catch a factor of 2 or a K of 4 in place of 16.
test predict-core-hand {the core current at tt within 0.6x to 1.6x of n UT ln(K) / R} -body {
    set p $::distil::bias::defaults
    set c [distil::predict::core $p tt]
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set w2 [expr {[dict get $p core_diode] * [dict get $p core_k] * [dict get $p core_w]}]
    set m2 [distil::predict::point nfet tt 1.0 [dict get $c vs] [expr {[dict get $c i_degenerated] / $w2}]]
    set n [expr {1.0 / ($ut * [dict get $m2 gmid])}]
    set hand [expr {$n * $ut * log([dict get $p core_k]) / [dict get $c r]}]
    set ratio [expr {[dict get $c i] / $hand}]
    puts [format "predict.test: core %.4g uA, hand n UT ln(K) / R %.4g uA (n %.3f, R %.4g kOhm), ratio %.3f" \
        [expr {[dict get $c i] * 1e6}] [expr {$hand * 1e6}] $n [expr {[dict get $c r] / 1e3}] $ratio]
    set k4 [expr {$n * $ut * log(4.0) / [dict get $c r]}]
    list [expr {$ratio > 0.6 && $ratio < 1.6}] [expr {[dict get $c i] / $k4 > 1.6}]
} -result {1 1}

# The code for a corner: the code whose f0 lies nearest the target. The stub cell's
# gm is 100 S/A times its ib port current raised to the power slope, 10 uS at 0.1 uA,
# on a dense curve, and each z node holds cap.
proc stub_bias {{slope 1.0} {cap 10e-12}} {
    set curve {}
    for {set k 0} {$k <= 400} {incr k} {
        set i [expr {1e-8 * pow(100.0, $k / 400.0)}]
        lappend curve $i [expr {10e-6 * pow($i / 1e-7, $slope)}]
    }
    set b [dict create gm_curve_s [dict create tt $curve] z_cap_f [dict create tt [list $cap $cap]] f0_target_hz 1.0]
    dict set b f0_target_hz [distil::bias::f0_for $b tt 1e-7 1e-7]
    return $b
}

proc code_case {b ib1} {
    return [distil::bias::code_for $b [dict create ib1 $ib1 ib2 $ib1] tt]
}

test predict-code-nearest {the f0 nearest the target is picked, above or below it} -body {
    set b [stub_bias]
    list [lindex [code_case $b {0.5e-7 0.98e-7 1.03e-7 1.5e-7}] 0] [lindex [code_case $b {0.5e-7 0.97e-7 1.01e-7 1.5e-7}] 0]
} -result {1 2}

test predict-code-need {the IB1 that meets the target is interpolated between the codes around it} -body {
    set b [stub_bias]
    format %.4f [expr {[lindex [code_case $b {0.5e-7 0.98e-7 1.03e-7 1.5e-7}] 1] / 1e-7}]
} -result {1.0000}

test predict-code-load {3.9 % more capacitance on both z nodes moves the code up one step of 3.17 %} -body {
    set b [stub_bias]
    set target [dict get $b f0_target_hz]
    set loaded [stub_bias 1.0 10.39e-12]
    dict set loaded f0_target_hz $target
    set ib1 [trim [expr {1e-7 / 63}]]
    list [lindex [code_case $b $ib1] 0] [lindex [code_case $loaded $ib1] 0]
} -result {16 17}

test predict-code-gm-curve {a gm that grows as the 0.9 power of the current asks one code more than a straight one} -body {
    set ib1 [trim [expr {1e-7 / 63}]]
    set straight [stub_bias]
    set bent [stub_bias 0.9]
    set i22 [lindex $ib1 22]
    set target [distil::bias::f0_for $straight tt $i22 $i22]
    dict set straight f0_target_hz $target
    dict set bent f0_target_hz $target
    list [lindex [code_case $straight $ib1] 0] [lindex [code_case $bent $ib1] 0]
} -result {22 23}

test predict-code-off-curve {a current off the gm curve stops} -body {
    code_case [stub_bias] {0.5e-9 1e-7 1.5e-7}
} -returnCodes error -match glob -result {bias: ib port current 5e-10 A lies off the gm curve at tt*}

test predict-code-no-corner {a corner the sizing result holds no z load for stops} -body {
    distil::bias::f0_for [stub_bias] ss 1e-7 1e-7
} -returnCodes error -result {bias: the sizing result has no z node capacitance at ss}

# The cell's own load on z against a second simulation: 10 pF more on each z node of
# the schematic biquad at tt and code 16 moved the BP peak from 155.65 to 78.275 kHz,
# which puts 10.116 pF on each node, 0.116 pF beyond the MIM array.
test predict-z-device {the cell's load on z at tt lies within 20 % of 0.116 pF, and the MIM array within 0.5 % of 10 pF} -body {
    set r [distil::size::result]
    set z [distil::size::z_device_f $r tt [dict get $r ib_port_a]]
    set c [distil::core::array_f 10e-12 tt]
    puts [format "predict.test: the cell's load on z %.1f fF, the MIM array %.4f pF" [expr {$z * 1e15}] [expr {$c * 1e12}]]
    list [expr {abs($z / 0.116e-12 - 1.0) < 0.2}] [expr {abs($c / 10e-12 - 1.0) < 0.005}]
} -result {1 1}

# The trim switch against the schematic: at tt and code 16 the op puts the half
# unit's drain at 1.319 V, one VSG of the switch above vss.
test predict-switch-vsg {the switch VSG at tt lies within 60 mV of the schematic's 1.319 V} -body {
    set p $::distil::bias::defaults
    set v [distil::predict::switch_vsg $p tt 8.27e-9]
    puts [format "predict.test: switch VSG %.3f V" $v]
    expr {abs($v - 1.319) < 0.06}
} -result 1

cleanupTests
