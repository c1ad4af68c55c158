# Bias generator start-up bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# IB1 after the supply comes up from 0 V, over IB1 of the operating point at code 16.
# The op is its own deck with the nodesets; the transient has none, so nothing helps
# the core out of its zero-current state. Trim bit 4 follows the supply. --ramp
# chooses the supply: fast rises in 10 us, slow in 10 ms, and dip holds 3.3 V, falls
# to 0 V, holds that and rises again, each edge 10 us.
#   rise    the supply's source
#   start   the start of the last rising edge, s
#   from    the averaging window after the last edge, s
#   to
#   step    the largest time step, s
#   before  for dip, the window before it falls, which must hold the op's IB1
#   hold    for dip, the window at 0 V, where IB1's least value is noted
set ::ramps {
    fast {rise {pwl(0 0 10u {vdd})} start 0 from 110e-6 to 120e-6 step 0.1e-6}
    slow {rise {pwl(0 0 10m {vdd})} start 0 from 10.1e-3 to 10.11e-3 step 2e-6}
    dip  {rise {pwl(0 {vdd} 100u {vdd} 110u 0 210u 0 220u {vdd})} start 210e-6 from 320e-6 to 330e-6 step 0.1e-6
          before {80e-6 90e-6} hold {110e-6 210e-6}}
}
set ::before_tol 0.02 ;# IB1 before the dip within this share of the op

proc main {argv} {
    set run [::distil::bench::bias_setup startup $argv {--ramp fast}]
    set ramp [dict get $run options ramp]
    if {![dict exists $::ramps $ramp]} { error "startup: --ramp '$ramp' is not one of [join [dict keys $::ramps] {, }]" }
    set r [dict get $::ramps $ramp]
    set name [expr {$ramp eq "fast" ? "startup" : "startup_$ramp"}]
    set corner [dict get $run corner]
    set dir [dict get $run dir]
    set nominal $::distil::bias::nominal_code

    # Find the operating point
    puts stderr "$name $corner: operating point at code $nominal"
    set pr [::distil::bench::bias_prediction $corner]
    set op [::distil::bench::bias_nominal_op $run ${name}_op $pr]
    set ib_op [dict get $op ib1]

    # Ramp the supply
    # Gear integration, since the trapezoidal rule rings at these currents, and IB1
    # averaged over 10 us rather than read at one point.
    puts stderr "$name $corner: supply ramp ($ramp)"
    set n ::distil::util::num
    set stop [dict get $r to]
    set nodeset [expr {$ramp eq "dip"}]
    # The op's tolerances stall the 10 ms ramp of the extracted netlist (timestep too
    # small at 1.5 ms); the average over the window needs no more than these.
    set circuit [::distil::bench::bias_circuit $run [dict get $r rise] $nominal $nodeset {method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7}]
    set control [list "tran [$n [dict get $r step]] [$n $stop] 0 [$n [dict get $r step]]"]
    lappend control "meas tran ib1_average avg i(vib1) from=[$n [dict get $r from]] to=[$n [dict get $r to]]"
    set names ib1_average
    if {[dict exists $r before]} {
        lassign [dict get $r before] b0 b1
        lappend control "meas tran ib1_before avg i(vib1) from=[$n $b0] to=[$n $b1]"
        lappend names ib1_before
    }
    lappend control "print [join $names] > ${name}_average.txt" "wrdata ${name}_wave.txt i(vib1) v(vdd) v(vcn) v(vref) v(vcp)"
    set seconds [::distil::bench::bias_run_deck $run $name "supply ramp ($ramp)" $circuit $control \
        [list ${name}_average.txt ${name}_wave.txt]]

    # Measure the figures
    set values [::distil::measure::printed [file join $dir ${name}_average.txt] $names]
    set wave [dict get [::distil::measure::read_columns [file join $dir ${name}_wave.txt]] rows]
    set figures [dict create ib_ratio [::distil::measure::ib_ratio [dict get $values ib1_average] $ib_op]]
    set start [dict get $r start]
    set t [::distil::measure::rise_time [lmap row $wave { lrange $row 0 1 }] [expr {0.5 * $ib_op}] $start]
    set notes [list [format "ngspice runs: op %.1f s, transient %.1f s" [dict get $op seconds] $seconds]]
    lappend notes [format "op: IB1 %.6g A, vcn %.6g V, vref %.6g V, vcp %.6g V, supply %.6g A" $ib_op \
        [dict get $op vcn] [dict get $op vref] [dict get $op vcp] [dict get $op isupply]]
    lappend notes [format "IB1 averaged from %s to %s s: %.6g A" [$n [dict get $r from]] [$n [dict get $r to]] [dict get $values ib1_average]]
    if {$t ne ""} {
        dict set figures start_us [expr {1e6 * ($t - $start)}]
        lappend notes [format "IB1 stays above half the op's from %.3f us after the supply starts to rise" [expr {1e6 * ($t - $start)}]]
    } else {
        lappend notes "IB1 ends below half the op's"
    }
    if {[dict exists $r hold]} {
        lassign [dict get $r hold] h0 h1
        set least ""
        foreach row $wave {
            if {[lindex $row 0] >= $h0 && [lindex $row 0] <= $h1 && ($least eq "" || [lindex $row 1] < $least)} { set least [lindex $row 1] }
        }
        if {$least ne ""} { lappend notes [format "least IB1 at 0 V: %.4g A" $least] }
    }
    set end [lindex $wave end]
    lappend notes [format "end: vdd %.6g V, vcn %.6g V, vref %.6g V, vcp %.6g V" {*}[lrange $end 2 5]]

    # Check the dip's start
    # The dip is a test only if the core ran before the supply fell.
    if {[dict exists $values ib1_before]} {
        set before [::distil::measure::ib_ratio [dict get $values ib1_before] $ib_op]
        lappend notes [format "IB1 before the dip over the op's: %.6g" $before]
        if {abs($before - 1.0) > $::before_tol} {
            error "$name: IB1 before the dip is [format %.4g $before] times the op's, so the core did not run before the supply fell"
        }
    }
    ::distil::bench::bias_report $run $name.figures $figures $notes
}

::distil::bench::main startup main
