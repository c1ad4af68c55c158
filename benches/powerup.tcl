# Filter core power-up bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# The core from a supply ramp of 10 us and one of 10 ms from 0 V, every bias
# following the supply. After each ramp and 200 us of settling, the end state is
# compared with the operating point at full supply, node by node; then a second
# deck finds the operating point again starting from that end state (.nodeset of
# every node) and repeats the AC figures there. A latched core would hold its end
# state, and the second deck would find the latched point.
set ::ramps {10us 10e-6 10ms 10e-3} ;# name and rise time of each supply ramp

proc main {argv} {
    set run [::distil::core::setup powerup $argv]
    set dir [dict get $run dir]
    set z {xcore.z1 xcore.z2}

    # Find the settled circuit
    puts stderr "powerup [dict get $run corner]: operating point and AC at full supply"
    set ref [::distil::core::ac $run {title settled control {"wrdata op_all.txt all"} outputs {op_all.txt}}]
    set ref_nodes [::distil::bench::end_state [file join $dir op_all.txt]]
    set hold [::distil::measure::real_part [::distil::measure::value_at [dict get $ref op] v(iin)]]
    set ref_figures [lindex [dict get $ref figures] 0]

    set figures {}
    set notes [list [format "operating point: v(z1) = %.6g V, v(z2) = %.6g V, io1 and io2 held at %.6g V" \
        [dict get $ref_nodes xcore.z1] [dict get $ref_nodes xcore.z2] $hold]]
    set z_err 0.0; set node_err 0.0; set moved 0
    set restart_z 0.0; set df 0.0; set dq 0.0; set dg 0.0
    foreach {name ramp_s} $::ramps {
        # Ramp the supply
        puts stderr "powerup [dict get $run corner]: supply ramp of $name"
        set end [::distil::core::ramp $run ramp_$name $ramp_s $hold]
        set e [::distil::measure::settle_err_mv $ref_nodes $end $z]
        set z_err [expr {max($z_err, $e)}]
        set m [::distil::measure::moved_nodes $ref_nodes $end]
        set moved [expr {max($moved, [llength $m])}]
        dict for {node v} $ref_nodes {
            set node_err [expr {max($node_err, 1e3 * abs([dict get $end $node] - $v))}]
        }
        lappend notes [format "ramp %s: end v(z1) = %.6g V, v(z2) = %.6g V, %d node(s) off the op by more than 10 mV" \
            $name [dict get $end xcore.z1] [dict get $end xcore.z2] [llength $m]]
        foreach node [lrange $m 0 19] {
            lassign $node n v x
            lappend notes [format "  %s sits at %.6g V, the op at %.6g V" $n $x $v]
            puts stderr [format "powerup [dict get $run corner]: after the %s ramp %s sits at %.4g V, the op at %.4g V" $name $n $x $v]
        }

        # Restart the operating point from the end state
        set nodeset [list "* operating point started from the end of the $name ramp"]
        dict for {node v} $end { lappend nodeset ".nodeset v($node)=[::distil::util::num $v]" }
        set again [::distil::core::ac $run [dict create title restart_$name hold $hold circuit $nodeset \
            control {"wrdata op_all.txt all"} outputs {op_all.txt}]]
        set again_nodes [::distil::bench::end_state [file join $dir op_all.txt]]
        set restart_z [expr {max($restart_z, [::distil::measure::settle_err_mv $ref_nodes $again_nodes $z])}]
        set again_figures [lindex [dict get $again figures] 0]
        set c [::distil::measure::figures_change $ref_figures $again_figures]
        set df [expr {max($df, [dict get $c f0_pct])}]
        set dq [expr {max($dq, [dict get $c q_pct])}]
        set dg [expr {max($dg, [dict get $c gain_db])}]
        lappend notes [format "restart after %s: f0 %.6g kHz, Q %.6g, BP peak %.4g dB, LP %.4g dB" $name \
            [expr {[dict get $again_figures bp_f0_hz] / 1e3}] [dict get $again_figures q] \
            [dict get $again_figures bp_peak_gain_db] [dict get $again_figures lp_gain_db]]
    }

    dict set figures z_settle_err_mv $z_err
    dict set figures node_settle_err_mv $node_err
    dict set figures moved_nodes $moved
    dict set figures restart_z_err_mv $restart_z
    dict set figures restart_f0_change_pct $df
    dict set figures restart_q_change_pct $dq
    dict set figures restart_gain_change_db $dg
    dict set figures q [dict get $ref_figures q]
    dict set figures bp_peak_gain_db [dict get $ref_figures bp_peak_gain_db]
    dict set figures lp_dc_gain_db [dict get $ref_figures lp_gain_db]
    ::distil::bench::report $run $figures $notes
}

::distil::bench::main powerup main
