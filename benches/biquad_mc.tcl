# Biquad mismatch testbench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# One mismatch sample: f0, Q and the BP peak at trim code 16, with the kit's
# mismatch and the sample's seed (the header that signoff gives, or --seed N with
# --corner). The op that starts the search and the search itself use the same
# header, so both see the same sample.
set ::seed 1

proc mismatch_header {corner} { return [::distil::corners::header $corner 1 $::seed] }

proc main {argv} {
    set o [dict create --seed 1]
    foreach {k v} $argv { if {$k eq "--seed"} { dict set o $k $v } }
    set ::seed [dict get $o --seed]
    if {![string is integer -strict $::seed] || $::seed < 1} { error "biquad_mc: seed '$::seed' is not a positive integer" }
    set run [::distil::biquad::setup biquad_mc $argv {--seed 1} mismatch_header]
    set nominal $::distil::bias::nominal_code
    set r [::distil::biquad::search $run [list $nominal] {title mc}]
    set m [dict get $r codes $nominal figures]
    set figures [dict create f0_khz [expr {[dict get $m bp_f0_hz] / 1e3}] q [dict get $m q] \
        bp_peak_gain_db [dict get $m bp_peak_gain_db]]
    set notes [dict get $r notes]
    if {"--corner" in $argv} { lappend notes "seed $::seed, the kit's mismatch" }
    ::distil::bench::report $run $figures $notes
}

::distil::bench::main biquad_mc main
