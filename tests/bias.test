# Bias generator benches and their figures
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::dir [scratch bias]
set ::cases [file join $::testdir cases bias]

# A trim of 32 codes, code 0 first: BASE half units at code 0 and STEP more a code,
# so that the step over IB1(16) is STEP / (BASE + 16 STEP).
proc ladder {{base 31.0} {step 2.0} {unit 1e-9}} {
    set out {}
    for {set k 0} {$k < 32} {incr k} { lappend out [expr {$unit * ($base + $k * $step)}] }
    return $out
}

# A ladder with uniform step S as a share of IB1(16): IB1(16) = 1 uA.
proc uniform {s} {
    set out {}
    for {set k 0} {$k < 32} {incr k} { lappend out [expr {1e-6 * (1.0 + ($k - 16) * $s)}] }
    return $out
}

proc sweep {ib1 {ib2 ""} {pred1 ""} {pred2 ""}} {
    if {$ib2 eq ""} { set ib2 $ib1 }
    if {$pred1 eq ""} { set pred1 $ib1 }
    if {$pred2 eq ""} { set pred2 $ib2 }
    return [dict get [distil::measure::sweep_figures $ib1 $ib2 $pred1 $pred2 1.6e-6] figures]
}

proc f4 {x} { format %.4f $x }

# ---- prediction error --------------------------------------------------------------

puts "bias.test: prediction error"

test bias-pred-err-past-limit {an error of 5.01 % reads past the 5 % row, one of 4.99 % inside it} -body {
    set m [lrepeat 32 1e-7]
    set past $m; lset past 9 1.0501e-7
    set inside $m; lset inside 9 0.9501e-7
    list [f4 [lindex [distil::measure::ib_pred_err $m $past] 0]] [f4 [lindex [distil::measure::ib_pred_err $m $inside] 0]]
} -result {5.0100 4.9900}

test bias-pred-err-reference {the measured current is the reference: 1 against 1.05 is 5 %, 1.05 against 1 is 4.76 %} -body {
    list [f4 [lindex [distil::measure::ib_pred_err {1e-7} {1.05e-7}] 0]] [f4 [lindex [distil::measure::ib_pred_err {1.05e-7} {1e-7}] 0]]
} -result {5.0000 4.7619}

test bias-pred-err-both-orders {of two unequal errors the larger is taken, with its code, in either order} -body {
    set m {1e-7 1e-7}
    set out {}
    foreach p {{1.01e-7 1.03e-7} {1.03e-7 1.01e-7}} {
        lassign [distil::measure::ib_pred_err $m $p] pct code
        lappend out [f4 $pct] $code
    }
    set out
} -result {3.0000 1 3.0000 0}

test bias-pred-err-outputs {the sweep's error is the larger of IB1's and IB2's, whichever output holds it} -body {
    set m [ladder]
    set off $m; lset off 20 [expr {1.06 * [lindex $m 20]}]
    set a [distil::measure::sweep_figures $m $m $off $m 1e-6]
    set b [distil::measure::sweep_figures $m $m $m $off 1e-6]
    list [f4 [dict get $a figures ib_pred_err_pct]] [dict get $a where ib_pred_err_output] [dict get $a where ib_pred_err_code] \
        [f4 [dict get $b figures ib_pred_err_pct]] [dict get $b where ib_pred_err_output] [dict get $b where ib_pred_err_code]
} -result {6.0000 ib1 20 6.0000 ib2 20}

test bias-pred-err-lengths {31 measured currents against 32 predicted stop} -body {
    distil::measure::ib_pred_err [lrange [ladder] 0 end-1] [ladder]
} -returnCodes error -result {measure: 31 measured currents against 32 predicted ones}

test bias-pred-err-word {a measured current that is no number stops, naming its code} -body {
    set m [ladder]; lset m 7 oops
    distil::measure::ib_pred_err $m [ladder]
} -returnCodes error -result {measure: the measured current of code 7 is 'oops', not a number}

test bias-pred-err-zero {a measured current of zero can't be the reference} -body {
    set m [ladder]; lset m 0 0.0
    distil::measure::ib_pred_err $m [ladder]
} -returnCodes error -match glob -result {measure: the measured current of code 0 is 0 A, not a positive current}

# ---- trim figures ------------------------------------------------------------------

puts "bias.test: trim figures"

# 31 half units and 2 a code: step 2/63 = 3.1746 %, low end 31/63, full scale 95/63.
test bias-trim-nominal {the half-unit trim: step 3.1746 %, low end 0.4921, full scale 1.5079} -body {
    set f [sweep [ladder]]
    list [f4 [dict get $f trim_step_pct]] [f4 [dict get $f trim_min_step_pct]] \
        [f4 [dict get $f trim_low_ratio]] [f4 [dict get $f trim_full_scale_ratio]] [f4 [dict get $f isupply_ua]]
} -result {3.1746 3.1746 0.4921 1.5079 1.6000}

test bias-trim-step-past-limit {one step of 3.201 % reads past the 3.2 % row, one of 3.199 % inside it} -body {
    set past [uniform 0.03175]; set inside $past
    for {set k 23} {$k < 32} {incr k} {
        lset past $k [expr {[lindex $past $k] + 0.00026e-6}]
        lset inside $k [expr {[lindex $inside $k] + 0.00024e-6}]
    }
    list [f4 [dict get [sweep $past] trim_step_pct]] [f4 [dict get [sweep $inside] trim_step_pct]]
} -result {3.2010 3.1990}

test bias-trim-step-both-orders {of two unequal large steps the larger is taken, below code 16 or above it} -body {
    set low [uniform 0.0317]; set high $low
    for {set k 4} {$k < 32} {incr k} { lset low $k [expr {[lindex $low $k] + 0.0003e-6}] }
    for {set k 25} {$k < 32} {incr k} { lset low $k [expr {[lindex $low $k] + 0.0001e-6}] }
    for {set k 4} {$k < 32} {incr k} { lset high $k [expr {[lindex $high $k] + 0.0001e-6}] }
    for {set k 25} {$k < 32} {incr k} { lset high $k [expr {[lindex $high $k] + 0.0003e-6}] }
    set a [distil::measure::sweep_figures $low $low $low $low 1e-6]
    set b [distil::measure::sweep_figures $high $high $high $high 1e-6]
    list [dict get $a where trim_step_code] [dict get $b where trim_step_code] \
        [expr {[dict get $a figures trim_step_pct] > 3.19}] [expr {[dict get $b figures trim_step_pct] > 3.19}]
} -result {3 24 1 1}

# With a uniform step s, IB1(0)/IB1(16) = 1 - 16 s and the full scale 1 + 16 s: both
# rows sit on their limits at s = 3.125 %.
test bias-trim-low-end {a step of 3.124 % leaves the low end at 0.50016, past 0.5; one of 3.126 % at 0.49984} -body {
    list [format %.5f [dict get [sweep [uniform 0.03124]] trim_low_ratio]] [format %.5f [dict get [sweep [uniform 0.03126]] trim_low_ratio]]
} -result {0.50016 0.49984}

test bias-trim-full-scale {a step of 3.124 % leaves the full scale at 1.49984, short of 1.5; one of 3.126 % at 1.50016} -body {
    list [format %.5f [dict get [sweep [uniform 0.03124]] trim_full_scale_ratio]] [format %.5f [dict get [sweep [uniform 0.03126]] trim_full_scale_ratio]]
} -result {1.49984 1.50016}

test bias-trim-falling {a current that falls as the code rises reads as a negative least step, with its code} -body {
    set m [uniform 0.0317]
    lset m 12 [expr {[lindex $m 11] - 0.001e-6}]
    set r [distil::measure::sweep_figures $m $m $m $m 1e-6]
    list [f4 [dict get $r figures trim_min_step_pct]] [dict get $r where trim_min_step_code]
} -result {-0.1000 11}

test bias-trim-short {a sweep of 31 codes stops} -body {
    sweep [lrange [ladder] 0 end-1]
} -returnCodes error -result {measure: sweep: IB1 holds 31 codes where 32 were due}

test bias-trim-short-prediction {a prediction of 31 codes stops} -body {
    sweep [ladder] [ladder] [lrange [ladder] 1 end]
} -returnCodes error -result {measure: sweep: predicted IB1 holds 31 codes where 32 were due}

test bias-trim-word {a current that is no number stops} -body {
    set m [ladder]; lset m 3 nan
    sweep $m [ladder] [ladder] [ladder]
} -returnCodes error -result {measure: the measured current of code 3 is 'nan', not a number}

test bias-trim-supply-word {a supply current that is no number stops} -body {
    distil::measure::sweep_figures [ladder] [ladder] [ladder] [ladder] oops
} -returnCodes error -result {measure: sweep: the supply current 'oops' is not a number}

# ---- trim width -------------------------------------------------------------------

puts "bias.test: trim width"

test bias-trim-width {the bias cell's trim is as wide as the release's chip dicts, its mid code 2^(bits - 1)} -body {
    list $::distil::bias::bits $::distil::bias::nominal_code [lrange [distil::bias::ports] 0 end-9] \
        [dict get [distil::chip::load [file join $::root chips ref.tcl]] trim_bits]
} -result {5 16 {{trim[4]} {trim[3]} {trim[2]} {trim[1]} {trim[0]}} 5}

# ---- gm curve ----------------------------------------------------------------------

puts "bias.test: gm curve"

# Three points of a cell's gm curve at tt, the current doubling at each step
set ::curve [dict create gm_curve_s [dict create tt {1e-7 10e-6 2e-7 18e-6 4e-7 30e-6}]]

test bias-curve-ends {the gm curve answers at exactly its first and its last current} -body {
    list [format %.6g [distil::bias::curve_gm $::curve tt 1e-7]] [format %.6g [distil::bias::curve_gm $::curve tt 4e-7]]
} -result {1e-05 3e-05}

test bias-curve-log {gm is interpolated in log current: the geometric mean of two points reads half way} -body {
    list [format %.6g [distil::bias::curve_gm $::curve tt [expr {sqrt(2.0) * 1e-7}]]] \
        [format %.6g [distil::bias::curve_gm $::curve tt 2e-7]]
} -result {1.4e-05 1.8e-05}

test bias-curve-past-ends {a current just below the first or just past the last stops} -body {
    list [catch {distil::bias::curve_gm $::curve tt 0.9999e-7} low] $low \
        [catch {distil::bias::curve_gm $::curve tt 4.0001e-7}]
} -result {1 {bias: ib port current 9.999e-08 A lies off the gm curve at tt (1e-07 to 4e-07 A)} 1}

test bias-curve-garbled {a current that is no number stops} -body {
    distil::bias::curve_gm $::curve tt 1e-7A
} -returnCodes error -result {bias: ib port current '1e-7A' is not a positive number}

test bias-curve-corner {a corner without a curve stops} -body {
    distil::bias::curve_gm $::curve ss 1e-7
} -returnCodes error -result {bias: the sizing result has no gm curve at ss}

# ---- operating point ---------------------------------------------------------------

puts "bias.test: operating point checks"

test bias-op-read {an op file of the bench: currents sunk by the outputs, the supply drawn, the bias nodes} -body {
    set op [distil::measure::bias_op [file join $::cases op_tt.txt]]
    list [format %.6g [dict get $op ib1]] [format %.6g [dict get $op isupply]] [format %.4f [dict get $op vcn]] \
        [format %.4f [dict get $op vref]] [format %.4f [dict get $op vcp]]
} -result {1.30302e-07 1.60125e-06 1.8752 1.4992 1.5693}

test bias-op-missing {a missing op file stops} -body {
    distil::measure::bias_op [file join $::cases absent.txt]
} -returnCodes error -match glob -result {measure: results file *absent.txt is missing}

test bias-op-nan {an op file holding nan stops} -body {
    distil::measure::bias_op [file join $::cases op_nan.txt]
} -returnCodes error -match glob -result {measure: results file *op_nan.txt line 2 is garbled: 'nan' is not a finite number}

test bias-op-no-vector {an op file without v(vcp) stops} -body {
    distil::measure::bias_op [file join $::cases op_no_vcp.txt]
} -returnCodes error -match glob -result {measure: results file *op_no_vcp.txt has no vector v(vcp)*}

test bias-op-real {the op at tt passes the check, at 1.024 times a prediction of 0.1272 uA} -body {
    f4 [distil::measure::check_bias_op [distil::measure::bias_op [file join $::cases op_tt.txt]] 1.2723e-7]
} -result {1.0241}

test bias-op-far-node {an op with vcn at 0.41 V is a false solution} -body {
    distil::measure::check_bias_op [distil::measure::bias_op [file join $::cases op_far_node.txt]] 1.2723e-7
} -returnCodes error -result {measure: the operating point is a false solution: v(vcn) = 0.41 V, more than 0.5 V off 1.98 V}

test bias-op-node-edges {a bias node 0.5001 V off fails, 0.4999 V off passes, on either side} -body {
    set op [distil::measure::bias_op [file join $::cases op_tt.txt]]
    set out {}
    foreach {node v} {vref 1.7401 vref 1.7399 vcp 1.0999 vcp 1.1001} {
        set o $op; dict set o $node $v
        lappend out [catch {distil::measure::check_bias_op $o 1.3e-7}]
    }
    set out
} -result {1 0 1 0}

test bias-op-ib-edges {IB1 0.4999 or 2.0001 times its prediction fails, 0.5001 or 1.9999 times passes} -body {
    set op [distil::measure::bias_op [file join $::cases op_tt.txt]]
    set out {}
    foreach r {0.4999 0.5001 1.9999 2.0001} {
        lappend out [catch {distil::measure::check_bias_op $op [expr {[dict get $op ib1] / $r}]}]
    }
    set out
} -result {1 0 0 1}

test bias-op-prediction-word {a prediction that is no number stops} -body {
    distil::measure::check_bias_op [distil::measure::bias_op [file join $::cases op_tt.txt]] oops
} -returnCodes error -result {measure: the predicted IB1 'oops' is not a positive current}

# ---- start-up and match figures ----------------------------------------------------

puts "bias.test: start-up and match figures"

test bias-printed {the averages that the start-up deck prints are read back} -body {
    distil::measure::printed [file join $::cases average.txt] {ib1_average ib1_before}
} -result {ib1_average 1.3030110000e-07 ib1_before 1.3030220000e-07}

test bias-printed-missing-file {a missing averages file stops} -body {
    distil::measure::printed [file join $::cases absent.txt] ib1_average
} -returnCodes error -match glob -result {measure: *absent.txt is missing}

test bias-printed-missing-name {an averages file without the average stops} -body {
    distil::measure::printed [file join $::cases average_short.txt] {ib1_average ib1_before}
} -returnCodes error -match glob -result {measure: *average_short.txt has no ib1_average}

test bias-printed-word {an average that is no number stops} -body {
    distil::measure::printed [file join $::cases average_word.txt] ib1_average
} -returnCodes error -match glob -result {measure: *average_word.txt: values: 'ib1_average' has no number*}

test bias-ratio-edges {averages of 0.9799 and 1.0201 times the op read past the 0.98 to 1.02 row} -body {
    list [f4 [distil::measure::ib_ratio 0.9799e-7 1e-7]] [f4 [distil::measure::ib_ratio 1.0201e-7 1e-7]]
} -result {0.9799 1.0201}

test bias-ratio-zero {an op current of zero stops} -body {
    distil::measure::ib_ratio 1e-7 0
} -returnCodes error -result {measure: IB1 of the op is 0 A, not a positive current}

test bias-ratio-word {an average that is no number stops} -body {
    distil::measure::ib_ratio nan 1e-7
} -returnCodes error -result {measure: averaged IB1 'nan' is not a number}

test bias-rise-time {the crossing of half the op's current, linear between samples} -body {
    format %.3g [distil::measure::rise_time {{0 0} {10e-6 0} {20e-6 1e-7}} 0.5e-7]
} -result 1.5e-05

test bias-rise-time-from {a pulse before the last rising edge does not count} -body {
    format %.3g [distil::measure::rise_time {{0 1e-7} {100e-6 1e-7} {150e-6 0} {210e-6 0} {220e-6 0} {230e-6 1e-7}} 0.5e-7 210e-6]
} -result 0.000225

test bias-rise-time-spike {a spike that falls back before the core starts does not count} -body {
    format %.3g [distil::measure::rise_time {{0 0} {1e-6 2e-7} {2e-6 0} {10e-6 0} {20e-6 1e-7} {30e-6 1e-7}} 0.5e-7]
} -result 1.5e-05

test bias-rise-time-falls-back {a current that rises and then ends under the level has no rise time} -body {
    distil::measure::rise_time {{0 0} {10e-6 1e-7} {20e-6 1e-7} {30e-6 1e-9}} 0.5e-7
} -result {}

test bias-rise-time-never {a current that never reaches the level has no rise time} -body {
    distil::measure::rise_time {{0 0} {10e-6 1e-9} {20e-6 2e-9}} 0.5e-7
} -result {}

test bias-rise-time-falling {a time column that falls stops} -body {
    distil::measure::rise_time {{0 0} {10e-6 0} {5e-6 1e-7}} 0.5e-7
} -returnCodes error -result {measure: rise time: time falls at t = 5e-6 s}

test bias-match {IB1 in uA and IB2's error against it in percent} -body {
    set f [distil::measure::match_figures {ib1 1.3e-7 ib2 1.313e-7}]
    list [f4 [dict get $f ib1_ua]] [f4 [dict get $f ib2_ib1_err_pct]]
} -result {0.1300 1.0000}

test bias-match-missing {an op without IB2 stops} -body {
    distil::measure::match_figures {ib1 1.3e-7}
} -returnCodes error -result {measure: the op has no number for ib2}

# ---- deck --------------------------------------------------------------------------

puts "bias.test: bench decks"

proc run_of {netlist} {
    return [dict create bench test corner tt header [file join $::dir header.spice] netlist $netlist \
        ports [distil::bench::subckt_ports $netlist bias] vdd 3.3]
}

test bias-dut-line {each port goes to its bench node by name, trim[k] to trimk, whatever the port order} -body {
    distil::bench::bias_dut_line [distil::bench::subckt_ports [file join $::cases ports_reordered.spice] bias]
} -result {xdut vdd vss trim0 trim1 trim2 trim3 trim4 vref vcp vcn ibc2 ibc1 ib2 ib1 bias}

test bias-dut-line-missing {a bias cell without vref stops} -body {
    distil::bench::bias_dut_line [distil::bench::subckt_ports [file join $::cases ports_no_vref.spice] bias]
} -returnCodes error -result {bench: bias has no port vref, which the bench drives}

test bias-circuit-code {at code 16 only trim bit 4 follows the supply} -body {
    set lines [distil::bench::bias_circuit [run_of [file join $::root cells bias.spice]] "dc {vdd}" 16]
    lsearch -all -inline -glob $lines vtrim*
} -result {{vtrim4 trim4 vss dc {vdd}} {vtrim3 trim3 vss dc 0} {vtrim2 trim2 vss dc 0} {vtrim1 trim1 vss dc 0} {vtrim0 trim0 vss dc 0}}

test bias-circuit-loads {ib1 sinks from two series pfet diodes, gates on the load node, through its ammeter} -body {
    set lines [distil::bench::bias_circuit [run_of [file join $::root cells bias.spice]] "dc {vdd}" 16]
    concat [lsearch -all -inline -glob $lines xload_ib1_*] [lsearch -all -inline -glob $lines "vib1 *"]
} -result {{xload_ib1_1 load_ib1_1 load_ib1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 m=1} {xload_ib1_2 load_ib1 load_ib1 load_ib1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=20 nf=1 m=1} {vib1 load_ib1 ib1 dc 0}}

test bias-circuit-nodeset {the op starts at the real solution's bias nodes} -body {
    lsearch -inline -glob [distil::bench::bias_circuit [run_of [file join $::root cells bias.spice]] "dc {vdd}" 16] .nodeset*
} -result {.nodeset v(vcn)=1.98 v(vref)=1.24 v(vcp)=1.6}

test bias-circuit-nodeset-supply {vcp's nodeset counts down from the supply} -body {
    set run [dict replace [run_of [file join $::root cells bias.spice]] vdd 3.0]
    lsearch -inline -glob [distil::bench::bias_circuit $run "dc {vdd}" 16] .nodeset*
} -result {.nodeset v(vcn)=1.98 v(vref)=1.24 v(vcp)=1.3}

# vcp follows the supply: 1.08 V is real at 3.0 V and 125 C (ff), and 0.52 V below
# its place at 3.3 V
test bias-op-vcp-supply {a vcp 1.08 V passes at vdd 3.0 V and fails at 3.3 V} -body {
    set op [dict create ib1 1.3e-7 vcn 2.2 vref 1.6 vcp 1.08 vdd 3.0]
    list [catch {distil::measure::check_bias_op $op 1.3e-7}] [catch {distil::measure::check_bias_op [dict replace $op vdd 3.3] 1.3e-7} msg] $msg
} -result {0 1 {measure: the operating point is a false solution: v(vcp) = 1.08 V, more than 0.5 V off 1.6 V}}

test bias-circuit-bad-code {code 32 stops} -body {
    distil::bench::bias_circuit [run_of [file join $::root cells bias.spice]] "dc {vdd}" 32
} -returnCodes error -result {bench: trim code '32' is not one of 0 to 31}

test bias-conditions {a run at 125 C for corner tt stops, since the prediction is for 27 C} -setup {
    set ::env(SIGNOFF_TEMP) 125
} -body {
    distil::bench::check_conditions [dict create bench sweep corner tt]
} -cleanup {
    unset ::env(SIGNOFF_TEMP)
} -returnCodes error -result {sweep: SIGNOFF_TEMP = '125' is not corner tt's temp 27, for which the tool predicts IB}

# ---- prediction --------------------------------------------------------------------

puts "bias.test: prediction without its tables"

test bias-predict-no-tables {a prediction from a folder without the corner's tables stops} -body {
    set empty [file join $::dir no_tables]
    file mkdir $empty
    distil::predict::bias [dict get [distil::bias::result] sizing] tt $empty
} -returnCodes error -match glob -result {tables: *no_tables*missing*}

# The core's branch current at tt against n UT ln(K) / R. n = 1 / (UT gm/ID) of the
# degenerated device in weak inversion, at its own VDS and VSB, and R the tables'
# sheet resistance times the squares. The hand formula takes both devices in weak
# inversion at equal VSB. The diode runs at about 26 nA/um, in moderate inversion
# (gm/ID near 12 against 25), and the degenerated device's body on vss raises its
# threshold by I R, so the loop settles tens of percent off. The bound of 0.6 to 1.6
# still catches a factor of 2 in the current or a K taken the wrong way round.
puts "bias.test: the bias prediction at tt against the hand calculation"
test bias-hand-core {the predicted core current at tt within 0.6 to 1.6 times n UT ln(K) / R} -body {
    set p [dict merge $distil::bias::defaults [dict get [distil::bias::result] sizing]]
    set core [dict get [distil::predict::bias $p tt] core]
    set ut [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    set vds [expr {3.3 - [dict get $core vsg3] - [dict get $core vs]}]
    set weak [distil::tables::peak nfet tt -L 32.0 -vds [format %.3f $vds] -vsb [format %.4f [dict get $core vs]]]
    set n [expr {1.0 / ($ut * [dict get $weak gmid])}]
    set rsq [dict get [distil::tables::passives tt] res_rsq_w1p41_ohm]
    set r [expr {$rsq * [dict get $p res_l] / [dict get $p res_w]}]
    set hand [expr {$n * $ut * log([dict get $p core_k]) / $r}]
    set ratio [expr {[dict get $core i_degenerated] / $hand}]
    puts [format "bias.test: n %.4f, R %.5g Ohm, hand %.5g A, predicted %.5g A, ratio %.4f" $n $r $hand [dict get $core i_degenerated] $ratio]
    expr {$ratio > 0.6 && $ratio < 1.6}
} -result 1

# ---- sizing on the reference chip ---------------------------------------------------

puts "bias.test: the report's IB1 figure"

# The report at tt alone, as the other corners' lines take half a minute. IB2's
# target is doubled so that the two can't stand in for each other.
test bias-report-ib1 {the IB1 that the report prints at code 16 is the centre ratio times the IB1 target} -setup {
    set saved $::distil::corners::table
    set ::distil::corners::table [list [lsearch -inline -index 0 $saved tt]]
} -body {
    set b [distil::bias::result]
    dict set b ib2_target_a [expr {2.0 * [dict get $b ib1_target_a]}]
    set lines [split [distil::bias::report $b] \n]
    set want [format %.5g [expr {[dict get $b centre_ratio] * [dict get $b ib1_target_a] * 1e6}]]
    list [regexp {^centre_ratio = \S+ \(IB1 (\S+) uA at code 16 and tt\)$} [lindex $lines 2] -> ib1] \
        [expr {$ib1 eq $want ? "IB1 as the centre ratio gives" : "IB1 $ib1 uA, where the centre ratio gives $want uA"}] \
        [string match "tt: *" [lindex $lines end]]
} -cleanup {
    set ::distil::corners::table $saved
} -result {1 {IB1 as the centre ratio gives} 1}

# The committed bias netlist's figures: the resistor's length in all, the unit
# counts of the distribution diode and of each output, the width of the ibc copies,
# and IB1 and IB2 at code 16 from its title.
proc committed_bias {} {
    set text [distil::util::read [file join $::root cells bias.spice]]
    set out [dict create res_l 0.0 dist_diode 0 dist_out1 0 dist_out2 0]
    foreach line [split $text \n] {
        if {[regexp {^xrc_[0-9]+ .* l=(\S+)} $line -> l]} { dict set out res_l [expr {[dict get $out res_l] + $l}] }
        if {[regexp {^xmd([012])_[0-9]+_a } $line -> k]} { dict incr out [lindex {dist_diode dist_out1 dist_out2} $k] }
        if {[regexp {^xmb1_a .* w=(\S+)} $line -> w]} { dict set out ibc_w $w }
        regexp {IB1 (\S+) uA and IB2 (\S+) uA at code 16} $line -> ib1 ib2
    }
    if {![info exists ib1] || ![dict exists $out ibc_w]} { error "cells/bias.spice has no IB1 title or no ibc copy" }
    dict set out res_l [format %.2f [dict get $out res_l]]
    dict set out ib1_16_ua $ib1
    dict set out ib2_16_ua $ib2
    return $out
}

puts "bias.test: sizing the bias generator on chips/ref.tcl (about 20 s)"

# The bias generator sized from the CDTA's sizing result in build/size, as distil-gm
# bias does, against the netlist that sign-off holds equal to the build's. The
# fitted resistor is rounded up to the length grid a segment, which may lower IB1
# by that share beyond the fit's tolerance.
test bias-size-ref {the bias generator of chips/ref.tcl: IB1 at code 16 and tt on its centre, the committed resistor, counts and ibc width} -body {
    set ref [file join $::root chips ref.tcl]
    set start [clock milliseconds]
    set b [distil::bias::size $ref [distil::size::chip_result $ref]]
    puts [format "bias.test: sized in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set p [dict get $b sizing]
    set centre [expr {[dict get $b centre_ratio] * [dict get $b ib1_target_a]}]
    set err [expr {[lindex [dict get [distil::predict::bias $p tt] ib1] 16] / $centre - 1.0}]
    set tol [expr {$::distil::bias::fit_tol + [dict get $p res_segments] * $::distil::bias::l_grid / [dict get $p res_l]}]
    set out [list [expr {abs($err) < $tol ? "IB1 on its centre" : "IB1 [format %.4f [expr {100 * $err}]] % off its centre"}]]
    set sized [dict merge $p [dict create \
        ib1_16_ua [format %.4g [expr {$centre * 1e6}]] \
        ib2_16_ua [format %.4g [expr {[dict get $b centre_ratio] * [dict get $b ib2_target_a] * 1e6}]]]]
    set cells [committed_bias]
    foreach k {res_l dist_diode dist_out1 dist_out2 ibc_w ib1_16_ua ib2_16_ua} {
        if {[dict get $sized $k] != [dict get $cells $k]} { lappend out "$k [dict get $sized $k], committed [dict get $cells $k]" }
    }
    set out
} -result {{IB1 on its centre}}

# ---- bench in ngspice --------------------------------------------------------------

puts "bias.test: the match bench at tt in ngspice"
# Run a bench script: {exit-code output}, without the note that exec adds on a
# non-zero exit.
proc bench {script args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 255}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc [string trim $out]]
}

test bias-bench-match {the match bench at tt: IB1 within 5 % of its prediction, IB2 equal to it} -body {
    lassign [bench match.tcl --corner tt --dir [file join $::dir match]] rc out
    set v [distil::util::values $out]
    set pred [lindex [dict get [distil::predict::bias [dict get [distil::bias::result] sizing] tt] ib1] 16]
    list $rc [expr {abs([dict get $v ib1_ua] * 1e-6 / $pred - 1) < 0.05}] [expr {abs([dict get $v ib2_ib1_err_pct]) < 1e-3}]
} -result {0 1 1}

test bias-bench-no-netlist {the match bench on a missing netlist exits 1 with one line} -body {
    lassign [bench match.tcl --corner tt --netlist [file join $::cases absent.spice] --dir [file join $::dir absent]] rc out
    list $rc [llength [split $out \n]] [string match "match: netlist *absent.spice is missing or unreadable" $out]
} -result {1 1 1}

test bias-bench-no-corner {the match bench outside signoff and without --corner exits 1} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} $saved { unset ::env($k) }
    lassign [bench match.tcl] rc out
    foreach {k v} $saved { set ::env($k) $v }
    list $rc [string match "match: SIGNOFF_CORNER is not set*" $out]
} -result {1 1}

test bias-bench-bad-ramp {the start-up bench on an unknown ramp exits 1 before any run} -body {
    lassign [bench startup.tcl --corner tt --ramp steep --dir [file join $::dir steep]] rc out
    list $rc $out
} -result {1 {startup: --ramp 'steep' is not one of fast, slow, dip}}

cleanupTests
