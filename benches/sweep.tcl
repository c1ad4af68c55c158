# Bias generator trim sweep bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# IB1 and IB2 at all 32 trim codes in one ngspice run: an op at code 16, then an op
# at every other code after the trim sources are altered. Prints the largest error
# of the tool's prediction at the corner, the trim figures of IB1 and the supply
# current at code 16.
proc main {argv} {
    set run [::distil::bench::bias_setup sweep $argv]
    set corner [dict get $run corner]
    set dir [dict get $run dir]
    set bits $::distil::bias::bits
    set codes [expr {1 << $bits}]
    set nominal $::distil::bias::nominal_code
    ::distil::bench::check_conditions $run

    # Predict IB at the corner
    puts stderr "sweep $corner: predicting IB1 and IB2 at every code"
    set pr [::distil::bench::bias_prediction $corner]

    # Write the control lines
    # The set bits' sources take the supply's own value, read from the first op. It is
    # kept in a variable, since a vector lives only in the plot of its op.
    set vectors [join $::distil::bench::bias_vectors]
    set files {}
    for {set code 0} {$code < $codes} {incr code} { lappend files [format code_%02d.txt $code] }
    set control [list op "wrdata [lindex $files $nominal] $vectors" "let vhigh = v(vdd)" {set vhigh = "$&vhigh"}]
    for {set code 0} {$code < $codes} {incr code} {
        if {$code == $nominal} continue
        for {set k 0} {$k < $bits} {incr k} {
            lappend control "alter vtrim$k dc = [expr {($code >> $k) & 1 ? {$vhigh} : 0}]"
        }
        lappend control op "wrdata [lindex $files $code] $vectors"
    }

    # Run ngspice
    puts stderr "sweep $corner: operating points at $codes codes"
    set circuit [::distil::bench::bias_circuit $run "dc {vdd}" $nominal]
    set seconds [::distil::bench::bias_run_deck $run sweep "trim sweep" $circuit $control $files]

    # Check every operating point
    set ib1 {}; set ib2 {}
    for {set code 0} {$code < $codes} {incr code} {
        set op [::distil::measure::bias_op [file join $dir [lindex $files $code]]]
        ::distil::measure::check_bias_op $op [lindex [dict get $pr ib1] $code] "the op at code $code"
        lappend ib1 [dict get $op ib1]
        lappend ib2 [dict get $op ib2]
        if {$code == $nominal} { set reference $op }
    }

    # Measure the figures
    set r [::distil::measure::sweep_figures $ib1 $ib2 [dict get $pr ib1] [dict get $pr ib2] [dict get $reference isupply]]
    set where [dict get $r where]
    set notes [list [format "ngspice run %.1f s" $seconds]]
    lappend notes [format "largest prediction error at %s, code %d; largest step from code %d, least from code %d" \
        [dict get $where ib_pred_err_output] [dict get $where ib_pred_err_code] \
        [dict get $where trim_step_code] [dict get $where trim_min_step_code]]
    lappend notes [format "code 16: ibc1 %.6g A, ibc2 %.6g A, vcn %.6g V, vref %.6g V, vcp %.6g V" \
        [dict get $reference ibc1] [dict get $reference ibc2] \
        [dict get $reference vcn] [dict get $reference vref] [dict get $reference vcp]]
    lappend notes "code ib1_a ib2_a ib1_predicted_a ib2_predicted_a"
    for {set code 0} {$code < $codes} {incr code} {
        lappend notes [format "%2d %.8e %.8e %.8e %.8e" $code [lindex $ib1 $code] [lindex $ib2 $code] \
            [lindex [dict get $pr ib1] $code] [lindex [dict get $pr ib2] $code]]
    }
    ::distil::bench::bias_report $run sweep.figures [dict get $r figures] $notes
}

::distil::bench::main sweep main
