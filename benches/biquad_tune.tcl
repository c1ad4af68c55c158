# Biquad tuning testbench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# f0 at trim code 16 and at code 0, in one ngspice run, and their ratio. IB1 and IB2
# double from code 0 to code 16, and f0 with them.
proc main {argv} {
    set run [::distil::biquad::setup biquad_tune $argv]
    set nominal $::distil::bias::nominal_code
    set r [::distil::biquad::search $run [list $nominal 0] {title tune}]
    set f16 [dict get $r codes $nominal figures bp_f0_hz]
    set f0 [dict get $r codes 0 figures bp_f0_hz]
    set figures [dict create f0_khz [expr {$f16 / 1e3}] f0_code0_khz [expr {$f0 / 1e3}] \
        f0_ratio [::distil::measure::f0_ratio $f0 $f16]]
    ::distil::bench::report $run $figures [dict get $r notes]
}

::distil::bench::main biquad_tune main
