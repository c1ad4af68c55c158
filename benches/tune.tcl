# Filter core tuning bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# f0 at the nominal ib port current and with both ib ports doubled, and their ratio.
proc main {argv} {
    set run [::distil::core::setup tune $argv]
    set ib [dict get [::distil::core::bias] ib_a]
    set r [::distil::core::ac $run [dict create ibs [list $ib [expr {2.0 * $ib}]] title tune]]
    lassign [dict get $r figures] one two
    set f1 [dict get $one bp_f0_hz]
    set f2 [dict get $two bp_f0_hz]
    set figures [dict create f0_khz [expr {$f1 / 1e3}] f0_2ib_khz [expr {$f2 / 1e3}] \
        f0_ratio [::distil::measure::f0_ratio $f1 $f2]]
    ::distil::bench::report $run $figures [list "ib port [::distil::util::num $ib] A, then [::distil::util::num [expr {2.0 * $ib}]] A at ib1 and ib2"]
}

::distil::bench::main tune main
