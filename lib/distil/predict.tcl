# Bias prediction
namespace eval ::distil::predict {
    variable table_l    32.0     ;# the stacks' length, as the tables sweep it (2 x 16 um), um
    variable iterations 36       ;# bisection steps of the core's loop
}

# Resistance of a res_xhigh_po of width w and length l at a corner, from the tables'
# sheet and end values. Only the drawn widths of the tables are known.
proc ::distil::predict::resistor {corner w l {dir ""}} {
    set tag w[string map {. p} [format %.2f $w]]
    set tag [string map {0p69 0p69 1p41 1p41} $tag]
    set p [::distil::tables::passives $corner $dir]
    if {![dict exists $p res_rsq_${tag}_ohm]} { error "predict: the tables hold no res_xhigh_po of width $w um" }
    return [expr {[dict get $p res_rsq_${tag}_ohm] * $l / $w + 2.0 * [dict get $p res_rend_${tag}_ohm]}]
}

# Gate voltage and the rest of a device point. |VDS| is held inside the swept range
# and rounded to 1 mV, and |VSB| to 0.5 mV, so that the tables' built curves are
# reused.
proc ::distil::predict::point {kind corner vds vsb idw {dir ""}} {
    variable table_l
    return [point_at $kind $corner $table_l $vds $vsb $idw $dir]
}

# The same at length l
proc ::distil::predict::point_at {kind corner l vds vsb idw {dir ""}} {
    set vds [expr {round(1e3 * min(3.3, max(0.1, $vds))) / 1e3}]
    set vsb [expr {round(2e3 * $vsb) / 2e3}]
    set args [list -L $l -vds $vds -vsb $vsb -idw $idw]
    if {$dir ne ""} { lappend args -dir $dir }
    return [::distil::tables::lookup $kind $corner {*}$args]
}

# Current ratio of two equal devices at one gate voltage whose drains sit at vds_a
# and vds_b: exp of the integral of gds/ID, taken at the mean drain voltage.
proc ::distil::predict::drain_ratio {kind corner idw vds_a vds_b {dir ""}} {
    set p [point $kind $corner [expr {0.5 * ($vds_a + $vds_b)}] 0.0 $idw $dir]
    return [expr {exp([dict get $p gdsid] * ($vds_a - $vds_b))}]
}

# The core's branch current at a corner. The nfet diode mc1 and the degenerated
# nfet mc2 (k times wider, its body on vss, so at VSB = I R) meet
#   VGS1(I) = VGS2(I, VSB = I R) + I R,
# with the pfet mirror's ratio from the drains of mc3 (a diode) and mc4 (on the
# nfet diode). Returns a dict of the branch current and the node voltages.
proc ::distil::predict::core {p corner {dir ""}} {
    variable iterations
    dict with p {}
    set vdd [dict get [::distil::corners::get $corner] vdd]
    set r [expr {$res_segments * [resistor $corner $res_w [expr {$res_l / $res_segments}] $dir]}]
    set w1 [expr {$core_diode * $core_w}]
    set w2 [expr {$core_diode * $core_k * $core_w}]
    set wp [expr {$mirror_units * $unit_w}]
    set lo [expr {5e-11 * $w2}]; set hi [expr {min(1.0 / $r, 1e-7 * $w1)}]
    set result {}
    for {set n 0} {$n < $iterations} {incr n} {
        set i [expr {sqrt($lo * $hi)}]
        set v1 [dict get [point nfet $corner 1.0 0.0 [expr {$i / $w1}] $dir] vgs]
        set v1 [dict get [point nfet $corner $v1 0.0 [expr {$i / $w1}] $dir] vgs]
        set vsg3 [dict get [point pfet $corner 1.0 0.0 [expr {$i / $wp}] $dir] vgs]
        set vsg3 [dict get [point pfet $corner $vsg3 0.0 [expr {$i / $wp}] $dir] vgs]
        set m [drain_ratio pfet $corner [expr {$i / $wp}] [expr {$vdd - $v1}] $vsg3 $dir]
        set i2 [expr {$i / $m}]
        set vs [expr {$i2 * $r}]
        set vds2 [expr {$vdd - $vsg3 - $vs}]
        set v2 [dict get [point nfet $corner $vds2 $vs [expr {$i2 / $w2}] $dir] vgs]
        set f [expr {$v1 - $v2 - $vs}]
        set result [dict create i $i i_degenerated $i2 r $r vgs1 $v1 vsg3 $vsg3 vs $vs mirror $m]
        if {$f > 0} { set lo $i } else { set hi $i }
    }
    if {$hi / $lo > 1.0001} { error "predict: the core's loop did not close at $corner" }
    return $result
}

# VSG of a trim switch carrying current i. Its gate sits on vss and it runs
# saturated, so its source, the unit's drain, rests one VSG above vss. The body on
# vdd lifts VT; |VSB| is held at the tables' largest, 1.8 V, about 0.15 V short.
proc ::distil::predict::switch_vsg {p corner i {dir ""}} {
    dict with p {}
    set vdd [dict get [::distil::corners::get $corner] vdd]
    set idw [expr {$i / $switch_w}]
    set vdac [dict get [point nfet $corner 1.0 0.0 [expr {$i / $dist_w}] $dir] vgs]
    set vsg 1.3
    for {set n 0} {$n < 4} {incr n} {
        set vsd [expr {max(0.1, $vsg - $vdac)}]
        set vsb [expr {min(1.8, max(0.0, $vdd - $vsg))}]
        set vsg [dict get [point_at pfet $corner $switch_l $vsd $vsb $idw $dir] vgs]
    }
    return $vsg
}

# Each output's current at every code of the trim at a corner, with the figures of
# the sweep bench. P is the bias cell's sizing dict.
proc ::distil::predict::bias {p corner {dir ""}} {
    set p [dict merge $::distil::bias::defaults $p]
    set bits $::distil::bias::bits
    set base $::distil::bias::base_halves
    dict with p {}
    set vdd [dict get [::distil::corners::get $corner] vdd]
    set c [core $p $corner $dir]
    set i3 [expr {[dict get $c i] / [dict get $c mirror]}]

    # Find the half unit: mc3's copy with its drain at the switch, not at its gate
    set unit_idw [expr {$i3 / ($mirror_units * $unit_w)}]
    set vsd_unit [expr {$vdd - [switch_vsg $p $corner [expr {$i3 / $mirror_units}] $dir]}]
    set half [expr {$i3 / $mirror_units * [drain_ratio pfet $corner $unit_idw $vsd_unit [dict get $c vsg3] $dir]}]

    # Carry the trimmed current through the nfet diode to the cascoded outputs
    set codes [expr {1 << $bits}]
    set out1 {}; set out2 {}
    for {set code 0} {$code < $codes} {incr code} {
        set dac [expr {$half * ($base + 2 * $code)}]
        set idw [expr {$dac / ($dist_diode * $dist_w)}]
        set vgs [dict get [point nfet $corner 1.0 0.0 $idw $dir] vgs]
        set ratio [drain_ratio nfet $corner $idw $dist_vds $vgs $dir]
        lappend out1 [expr {$dac * $dist_out1 / double($dist_diode) * $ratio}]
        lappend out2 [expr {$dac * $dist_out2 / double($dist_diode) * $ratio}]
    }
    set r [dict create corner $corner core $c half $half ib1 $out1 ib2 $out2]
    dict set r figures [trim_figures $out1]
    return $r
}

# The trim figures of a list of currents, code 0 first: the largest and least step
# over the current at code 16, the low end and the full-scale end.
proc ::distil::predict::trim_figures {currents} {
    set n [llength $currents]
    if {$n < 3} { error "predict: [llength $currents] currents are too few for a trim" }
    foreach x $currents {
        if {![string is double -strict $x] || !($x > 0)} { error "predict: current '$x' is not a positive number" }
    }
    set mid [lindex $currents [expr {$n / 2}]]
    set steps {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lappend steps [expr {([lindex $currents [expr {$k + 1}]] - [lindex $currents $k]) / $mid}]
    }
    set largest [lindex $steps 0]; set at 0
    set least [lindex $steps 0]; set least_at 0
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set s [lindex $steps $k]
        if {$s > $largest} { set largest $s; set at $k }
        if {$s < $least} { set least $s; set least_at $k }
    }
    set first [lindex $currents 0]; set last [lindex $currents end]
    set mean_step [expr {($last - $first) / ($n - 1)}]
    return [dict create trim_step_pct [expr {100.0 * $largest}] trim_step_code $at \
        trim_min_step_pct [expr {100.0 * $least}] trim_min_step_code $least_at \
        trim_low_ratio [expr {$first / $mid}] \
        trim_full_scale_ratio [expr {($first + $n * $mean_step) / $mid}]]
}
