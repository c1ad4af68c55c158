# Biquad trim prediction table
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# The best of all 32 codes at each corner against the code that the tool predicts,
# from the .figures files that make biquad-codes left in build/bench/biquad_ac_all,
# as a Markdown table. The prediction must lie within one code of the best; a miss
# is printed, not hidden, and a corner without its results stops.
set ::reach 1 ;# codes the prediction may lie from the best

proc main {argv} {
    global root
    if {[llength $argv]} { error "biquad_codes: no options are taken" }
    puts "| corner | predicted code | best code | f0 at the best, kHz | offset | within $::reach |"
    puts "|---|---|---|---|---|---|"
    set misses 0
    foreach corner [::distil::corners::names] {
        set path [file join $root build bench biquad_ac_all $corner biquad_ac.figures]
        if {![file exists $path]} { error "biquad_codes: $path is missing (make biquad-codes)" }
        set v [::distil::util::values [::distil::util::read $path]]
        foreach k {best_code predicted_code bp_f0_khz} {
            if {![dict exists $v $k]} { error "biquad_codes: $path has no $k" }
        }
        set offset [expr {[dict get $v best_code] - [dict get $v predicted_code]}]
        set met [::distil::measure::meets $offset -$::reach $::reach]
        if {!$met} { incr misses }
        puts [format "| %s | %d | %d | %.5g | %+d | %s |" $corner [dict get $v predicted_code] [dict get $v best_code] \
            [dict get $v bp_f0_khz] $offset [expr {$met ? "met" : "not met"}]]
    }
    puts ""
    puts "corners where the prediction misses the best code by more than $::reach: $misses"
}

if {[catch {main $argv} msg]} { puts stderr [lindex [split $msg \n] 0]; exit 1 }
