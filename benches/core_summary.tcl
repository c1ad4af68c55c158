# Filter core results table
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# The worst figure of each bench over its corners, from the .figures files that
# make core and make core-mc left in build/bench, as a Markdown table.
set rows {
    ac      bp_f0_khz              ""    ""    ""    "printed, trimmed later"
    ac      q                      1.0   0.85  1.15  "1 +/- 15 % (aim 1 +/- 8 %)"
    ac      bp_peak_gain_db        0.0   -1.0  1.0   "0 +/- 1 dB (aim +/- 0.5 dB)"
    ac      lp_dc_gain_db          0.0   -1.0  1.0   "0 +/- 1 dB (aim +/- 0.5 dB)"
    ac      isupply_ua             0.0   ""    ""    "printed, the core without its bias"
    tune    f0_ratio               2.0   1.8   2.2   "2.0 +/- 10 %"
    powerup z_settle_err_mv        0.0   ""    10.0  "at most 10 mV"
    powerup restart_f0_change_pct  0.0   ""    ""    "printed"
    powerup restart_q_change_pct   0.0   ""    ""    "printed"
    powerup moved_nodes            0.0   ""    0     "no node off the op by 10 mV"
}
set aims {q {0.92 1.08} bp_peak_gain_db {-0.5 0.5} lp_dc_gain_db {-0.5 0.5}}

proc main {argv} {
    global root rows aims
    if {[llength $argv]} { error "core_summary: no options are taken" }
    puts "| figure | worst | corner | target | met |"
    puts "|---|---|---|---|---|"
    foreach {bench name center lo hi target} $rows {
        set values {}
        set corners {}
        foreach corner [::distil::corners::names] {
            set path [file join $root build bench $bench $corner $bench.figures]
            if {![file exists $path]} continue
            set v [::distil::util::values [::distil::util::read $path]]
            if {![dict exists $v $name]} { error "core_summary: $path has no $name" }
            lappend values [dict get $v $name]
            lappend corners $corner
        }
        if {![llength $values]} { error "core_summary: no $bench results in build/bench/$bench (make core)" }
        if {$center eq ""} {
            set lo_v [::tcl::mathfunc::min {*}$values]
            set hi_v [::tcl::mathfunc::max {*}$values]
            puts [format "| %s.%s | %.4g to %.4g | %s to %s | %s | not judged |" $bench $name $lo_v $hi_v \
                [lindex $corners [lsearch -exact $values $lo_v]] [lindex $corners [lsearch -exact $values $hi_v]] $target]
            continue
        }
        set worst [::distil::measure::farthest $values $center]
        set corner [lindex $corners [lsearch -exact $values $worst]]
        set met [::distil::measure::meets $worst $lo $hi]
        set verdict [expr {$lo eq "" && $hi eq "" ? "not judged" : ($met ? "met" : "not met")}]
        if {$met && [dict exists $aims $name]} {
            lassign [dict get $aims $name] alo ahi
            append verdict [expr {[::distil::measure::meets $worst $alo $ahi] ? ", aim met" : ", aim not met"}]
        }
        puts [format "| %s.%s | %.4g | %s | %s | %s |" $bench $name $worst $corner $target $verdict]
    }

    # Add the mismatch samples
    set path [file join $root build bench mc tt mc_summary.figures]
    if {![file exists $path]} { error "core_summary: $path is missing (make core-mc)" }
    set v [::distil::util::values [::distil::util::read $path]]
    foreach k {samples f0_sigma_pct f0_mean_khz q_mean q_sigma q_worst bp_peak_mean_db bp_peak_sigma_db bp_peak_worst_db} {
        if {![dict exists $v $k]} { error "core_summary: $path has no $k" }
    }
    set s [dict get $v f0_sigma_pct]
    puts [format "| mc sigma(f0)/mean, %d samples | %.3g %% | tt | at most 2.0 %% | %s |" [dict get $v samples] $s \
        [expr {[::distil::measure::meets $s "" 2.0] ? "met" : "not met"}]]
    puts [format "| mc Q, mean and sigma (worst sample) | %.4g, %.3g (%.4g) | tt | 1 +/- 15 %% | %s |" [dict get $v q_mean] \
        [dict get $v q_sigma] [dict get $v q_worst] [expr {[::distil::measure::meets [dict get $v q_worst] 0.85 1.15] ? "met" : "not met"}]]
    puts [format "| mc BP peak, mean and sigma (worst sample) | %.3g dB, %.3g dB (%.3g dB) | tt | 0 +/- 1 dB | %s |" \
        [dict get $v bp_peak_mean_db] [dict get $v bp_peak_sigma_db] [dict get $v bp_peak_worst_db] \
        [expr {[::distil::measure::meets [dict get $v bp_peak_worst_db] -1.0 1.0] ? "met" : "not met"}]]
}

if {[catch {main $argv} msg]} { puts stderr [lindex [split $msg \n] 0]; exit 1 }
