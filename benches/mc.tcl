# Filter core mismatch bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# One mismatch sample: f0, Q and the BP peak at the nominal bias, with the kit's
# mismatch and the sample's seed (--seed N, or the header that signoff gives). With
# --samples N the bench runs seeds 1 to N, one tclsh each, spread over the cores,
# and prints sigma/mean of f0 and the mean and sigma of Q and the BP peak.
set ::seed 1

proc mismatch_header {corner} { return [::distil::corners::header $corner 1 $::seed] }

proc sample {argv} {
    set o [dict create --seed 1]
    foreach {k v} $argv { if {$k eq "--seed"} { dict set o $k $v } }
    set ::seed [dict get $o --seed]
    if {![string is integer -strict $::seed] || $::seed < 1} { error "mc: seed '$::seed' is not a positive integer" }
    set run [::distil::core::setup mc $argv {--seed 1} mismatch_header]
    set r [::distil::core::ac $run {title mc}]
    set m [lindex [dict get $r figures] 0]
    set figures [dict create f0_khz [expr {[dict get $m bp_f0_hz] / 1e3}] q [dict get $m q] \
        bp_peak_gain_db [dict get $m bp_peak_gain_db]]
    set notes [list "seed $::seed, the kit's mismatch"]
    if {[dict get $r restarted]} { lappend notes "the op fell into the false DC solution and was started again from a supply ramp" }
    ::distil::bench::report $run $figures $notes
}

proc driver {argv} {
    global root
    set o [dict create --samples 40 --corner tt --jobs [::distil::util::nproc]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "mc: unknown option $k with --samples (--samples N --corner NAME --jobs N)" }
        dict set o $k $v
    }
    set n [dict get $o --samples]
    if {![string is integer -strict $n] || $n < 2} { error "mc: --samples '$n' is not a count of 2 or more" }
    set corner [dict get $o --corner]
    ::distil::corners::get $corner

    # Run the samples
    set cmds {}
    for {set s 1} {$s <= $n} {incr s} {
        set dir [file join $root build bench mc $corner seed_$s]
        lappend cmds [list [info nameofexecutable] [info script] --corner $corner --seed $s --dir $dir]
    }
    puts stderr "mc: $n samples at $corner on [dict get $o --jobs] jobs"
    set results [::distil::util::pool $cmds [dict get $o --jobs]]

    # Gather the figures
    set f0 {}; set q {}; set peak {}
    set s 0
    foreach r $results {
        incr s
        lassign $r rc out
        if {$rc} { error "mc: seed $s failed: [lindex [split [string trim $out] \n] end]" }
        set v [::distil::util::values $out]
        foreach {k list} {f0_khz f0 q q bp_peak_gain_db peak} {
            if {![dict exists $v $k]} { error "mc: seed $s printed no $k" }
            lappend $list [dict get $v $k]
        }
    }
    set sf [::distil::measure::stats $f0]
    set sq [::distil::measure::stats $q]
    set sp [::distil::measure::stats $peak]
    set figures [dict create samples $n \
        f0_mean_khz [dict get $sf mean] f0_sigma_pct [expr {100.0 * [dict get $sf sigma_over_mean]}] \
        q_mean [dict get $sq mean] q_sigma [dict get $sq sigma] \
        bp_peak_mean_db [dict get $sp mean] bp_peak_sigma_db [dict get $sp sigma] \
        q_worst [::distil::measure::farthest $q 1.0] bp_peak_worst_db [::distil::measure::farthest $peak 0.0]]
    set text [::distil::measure::format_figures $figures]
    ::distil::util::write [file join $root build bench mc $corner mc_summary.figures] \
        "# mc: $n samples at $corner, seeds 1 to $n: written by benches/mc.tcl --samples $n\n$text\n"
    puts $text
}

proc main {argv} {
    if {"--samples" in $argv} { driver $argv } else { sample $argv }
}

::distil::bench::main mc main
