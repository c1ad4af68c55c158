# Biquad power-up testbench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# The biquad from a supply ramp of 10 us and one of 10 ms from 0 V, the trim bits
# following the supply as at code 16. After each ramp and 1 ms of settling, the end
# state is compared with the operating point at full supply, node by node; then a
# second deck finds the operating point again starting from that end state
# (.nodeset of every node) and repeats the AC figures there. A latched biquad would
# hold its end state, and the second deck would find the latched point.
set ::ramps {10us 10e-6 10ms 10e-3} ;# name and rise time of each supply ramp

proc main {argv} {
    set run [::distil::biquad::setup biquad_powerup $argv]
    set corner [dict get $run corner]
    set code $::distil::bias::nominal_code
    set z {xdut.z1 xdut.z2}

    # Find the settled circuit
    puts stderr "biquad_powerup $corner: operating point and AC at code $code"
    set ref [::distil::biquad::search $run [list $code] {title settled}]
    set settled [dict get $ref codes $code]
    set ref_nodes [dict get $settled state]
    set ref_figures [dict get $settled figures]
    set hold [dict get $ref start hold_v]

    set notes [concat [dict get $ref notes] [list [format "operating point: v(z1) = %.6g V, v(z2) = %.6g V, io1 and io2 held at %.6g V" \
        [dict get $ref_nodes xdut.z1] [dict get $ref_nodes xdut.z2] $hold]]]
    set z_err 0.0; set node_err 0.0; set moved 0
    set restart_z 0.0; set df 0.0; set dq 0.0; set dg 0.0
    foreach {name ramp_s} $::ramps {
        # Ramp the supply
        puts stderr "biquad_powerup $corner: supply ramp of $name"
        set r [::distil::biquad::ramp $run ramp_$name $code $ramp_s $hold]
        set end [dict get $r state]
        if {[dict get $r note] ne ""} { lappend notes "ramp $name: [dict get $r note]" }
        set z_err [expr {max($z_err, [::distil::measure::settle_err_mv $ref_nodes $end $z])}]
        set m [::distil::measure::moved_nodes $ref_nodes $end]
        set moved [expr {max($moved, [llength $m])}]
        dict for {node v} $ref_nodes {
            set node_err [expr {max($node_err, 1e3 * abs([dict get $end $node] - $v))}]
        }
        lappend notes [format "ramp %s: end v(z1) = %.6g V, v(z2) = %.6g V, %d node(s) off the op by more than 10 mV" \
            $name [dict get $end xdut.z1] [dict get $end xdut.z2] [llength $m]]
        foreach node [lrange $m 0 19] {
            lassign $node n v x
            lappend notes [format "  %s sits at %.6g V, the op at %.6g V" $n $x $v]
            puts stderr [format "biquad_powerup %s: after the %s ramp %s sits at %.4g V, the op at %.4g V" $corner $name $n $x $v]
        }

        # Restart the operating point from the end state
        puts stderr "biquad_powerup $corner: operating point and AC from the end of the $name ramp"
        set start [dict create nodeset [::distil::biquad::inner_state $end] hold_v $hold from ramp \
            note "started from the end of the $name ramp"]
        set again [::distil::biquad::search $run [list $code] [dict create title restart_$name start $start]]
        set again_code [dict get $again codes $code]
        set restart_z [expr {max($restart_z, [::distil::measure::settle_err_mv $ref_nodes [dict get $again_code state] $z])}]
        set again_figures [dict get $again_code figures]
        set c [::distil::measure::figures_change $ref_figures $again_figures]
        set df [expr {max($df, [dict get $c f0_pct])}]
        set dq [expr {max($dq, [dict get $c q_pct])}]
        set dg [expr {max($dg, [dict get $c gain_db])}]
        lappend notes [format "restart after %s: f0 %.6g kHz, Q %.6g, BP peak %.4g dB, LP %.4g dB" $name \
            [expr {[dict get $again_figures bp_f0_hz] / 1e3}] [dict get $again_figures q] \
            [dict get $again_figures bp_peak_gain_db] [dict get $again_figures lp_gain_db]]
    }

    set figures [dict create z_settle_err_mv $z_err node_settle_err_mv $node_err moved_nodes $moved \
        restart_z_err_mv $restart_z restart_f0_change_pct $df restart_q_change_pct $dq restart_gain_change_db $dg \
        f0_khz [expr {[dict get $ref_figures bp_f0_hz] / 1e3}] q [dict get $ref_figures q] \
        bp_peak_gain_db [dict get $ref_figures bp_peak_gain_db] lp_dc_gain_db [dict get $ref_figures lp_gain_db]]
    ::distil::bench::report $run $figures $notes
}

::distil::bench::main biquad_powerup main
