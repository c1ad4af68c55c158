# Biquad AC testbench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# BP (Io1/Iin) and LP (Io2/Iin) of the biquad from 1 kHz to 10 MHz at the trim code
# that the tool predicts for the corner and at the codes within three of it, in one
# ngspice run. The code whose BP peak lies nearest 159.155 kHz is the best; its BP
# peak, Q, BP peak gain, LP gain at f0/100 and supply current are printed with the
# best and the predicted code. --codes all runs every code of the trim instead.
proc main {argv} {
    set run [::distil::biquad::setup biquad_ac $argv {--codes window}]
    set corner [dict get $run corner]
    set target [::distil::biquad::target_f0]

    # Choose the codes
    puts stderr "biquad_ac $corner: predicting the trim code"
    set predicted [::distil::biquad::predicted_code $corner]
    set count [expr {1 << $::distil::bias::bits}]
    switch -- [dict get $run options codes] {
        window { set codes [::distil::measure::code_window $predicted $::distil::biquad::reach $count] }
        all {
            set codes {}
            for {set code 0} {$code < $count} {incr code} { lappend codes $code }
        }
        default { error "biquad_ac: --codes takes window or all, not '[dict get $run options codes]'" }
    }

    # Sweep each code
    puts stderr "biquad_ac $corner: predicted code $predicted, sweeping codes [join $codes {, }]"
    set r [::distil::biquad::search $run $codes {title ac}]
    set f0s {}
    dict for {code c} [dict get $r codes] { dict set f0s $code [dict get $c figures bp_f0_hz] }
    set best [::distil::measure::best_code $f0s $target]
    set c [dict get $r codes $best]

    # Report the best code
    set figures [::distil::measure::ac_figures [dict get $c figures] [dict get $c op isupply_a]]
    dict set figures best_code $best
    dict set figures predicted_code $predicted
    dict set figures code_offset [expr {$best - $predicted}]
    set notes [dict get $r notes]
    dict for {code x} [dict get $r codes] {
        set m [dict get $x figures]
        lappend notes [format "code %2d: f0 %.6g kHz, Q %.5g, BP peak %.4g dB, LP %.4g dB, supply %.5g uA" $code \
            [expr {[dict get $m bp_f0_hz] / 1e3}] [dict get $m q] [dict get $m bp_peak_gain_db] \
            [dict get $m lp_gain_db] [expr {1e6 * [dict get $x op isupply_a]}]]
    }
    ::distil::bench::report $run $figures $notes
}

::distil::bench::main biquad_ac main
