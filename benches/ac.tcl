# Filter core AC bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# BP (Io1/Iin) and LP (Io2/Iin) of the core from 1 kHz to 10 MHz: the BP peak, Q
# from its -3 dB band, the LP gain at f0/100 and the supply current, as
# "name = value" lines.
proc main {argv} {
    set run [::distil::core::setup ac $argv]
    set r [::distil::core::ac $run]
    set m [lindex [dict get $r figures] 0]
    set op [dict get $r op]
    set figures [::distil::measure::core_ac_figures $m $op]
    set notes {}
    if {[dict get $r restarted]} { lappend notes "the op fell into the false DC solution and was started again from a supply ramp" }
    foreach v {v(iin) v(io1) v(xcore.z1) v(xcore.z2) v(xcore.p2) v(xcore.n1)} {
        lappend notes [format "%s = %.6g V" $v [::distil::measure::real_part [::distil::measure::value_at $op $v]]]
    }
    ::distil::bench::report $run $figures $notes
}

::distil::bench::main ac main
