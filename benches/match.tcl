# Bias generator matching bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# One operating point at code 16: IB1 and the error of IB2 against it. Under signoff
# each mismatch sample is one run with its own seed in the header; with --corner,
# --seed N writes a header with the kit's mismatch and that seed.
proc mismatch_header {corner options} {
    set seed [dict get $options seed]
    if {$seed eq "0"} { return [::distil::corners::header $corner] }
    if {![string is integer -strict $seed] || $seed < 1} { error "match: seed '$seed' is not a positive integer" }
    return [::distil::corners::header $corner 1 $seed]
}

proc main {argv} {
    if {"--seed" in $argv && "--corner" ni $argv} { error "match: --seed needs --corner; under signoff the header carries the seed" }
    set run [::distil::bench::bias_setup match $argv {--seed 0} mismatch_header]
    set corner [dict get $run corner]

    # Find the operating point
    puts stderr "match $corner: operating point at code $::distil::bias::nominal_code"
    set pr [::distil::bench::bias_prediction $corner]
    set op [::distil::bench::bias_nominal_op $run match $pr]

    # Measure the figures
    set figures [::distil::measure::match_figures $op]
    set notes [list [format "ngspice run %.1f s" [dict get $op seconds]]]
    if {[info exists ::env(SIGNOFF_SEED)]} { lappend notes "seed $::env(SIGNOFF_SEED)" }
    lappend notes [format "IB1 %.6g A (predicted %.6g A), IB2 %.6g A, ibc1 %.6g A, ibc2 %.6g A" [dict get $op ib1] \
        [lindex [dict get $pr ib1] $::distil::bias::nominal_code] [dict get $op ib2] [dict get $op ibc1] [dict get $op ibc2]]
    lappend notes [format "vcn %.6g V, vref %.6g V, vcp %.6g V, supply %.6g A" \
        [dict get $op vcn] [dict get $op vref] [dict get $op vcp] [dict get $op isupply]]
    ::distil::bench::bias_report $run match.figures $figures $notes
}

::distil::bench::main match main
