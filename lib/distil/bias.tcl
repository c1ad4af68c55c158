# Bias generator
namespace eval ::distil::bias {
    variable bits         $::distil::chip::trim_bits  ;# trim width, as every chip dict holds it
    variable nominal_code [expr {1 << ($bits - 1)}]   ;# the trim's mid code
    variable base_halves 31                ;# half units always on
    variable ports_fixed {ib1 ib2 ibc1 ibc2 vcn vcp vref vdd vss}
    # Sizing choices; the size stage fills in the resistor, the output counts, the
    # ibc copies and the follower replica. The level diodes and the vref resistor
    # were set on the kit's models so that every branch of the biquad keeps 100 mV
    # of VDS - VDSAT from -40 to 125 C at 3.0 to 3.6 V; the vcp stack holds 1.6 V at
    # tt, 27 C.
    variable defaults {
        core_w 5.0 core_l 16.0 core_stack 2 core_diode 2 core_k 16
        res_w 1.41 res_l 340.0 res_segments 4
        unit_w 0.84 unit_l 16.0 unit_stack 2 mirror_units 32
        switch_w 0.84 switch_l 1.0
        logic_w 0.84 logic_l 0.5
        dist_w 0.84 dist_l 16.0 dist_stack 3 dist_diode 32 dist_out1 8 dist_out2 8
        out_cascode_w 2.0 out_cascode_l 1.0
        ibc_w 2.1 ibc_l 16.0 ibc_stack 2
        copy_units 32
        dist_vds 0.85
        level_w 1.0 level_l 4.0 follower_w 4.0 follower_l 1.0
        vref_res_w 0.69 vref_res_l 368.0 vref_res_segments 4
        vcp_sink_w 2.5 vcp_sink_l 16.0 vcp_w 0.42 vcp_l 16.0 vcp_stack 4
        pullup_w 0.42 pullup_l 20.0 pullup_stack 8 chain_diodes 2
        sense_w 1.0 sense_l 8.0 kick_w 1.0 kick_l 1.0
    }
    variable out_units  8          ;# distribution units of the larger output
    variable w_grid     0.01       ;# width grid, um
    variable l_grid     0.01       ;# resistor length grid, um
    variable fit_steps  12         ;# secant steps on the resistor length
    variable fit_tol    1e-4       ;# relative error the resistor fit stops at
    # z1 and z2 carry more than C1, C2 and the cells' transistors on the extracted
    # biquad: Magic finds 55 fF between the plates of each MIM unit beyond the
    # device, and the cells' z nets and the wiring add about 0.14 pF (z1 582 fF, z2
    # 553 fF in all, layout of 2026-12-24).
    variable z_parasitic_f 0.57e-12 ;# capacitance on each z node beyond its C and the cells, F
    variable gm_points 32           ;# ib port currents of the gm curve at each corner
    # The BP peak lies 3 % below sqrt(gm1 gm2 / (C1 C2)) / 2 pi with the tables' gm
    # at the bias's own currents. The cell's transconductors give 1.4 % less gm than
    # the tables, and the loop's lag and the outputs' finite resistance take the
    # rest. Fitted on the schematic at tt, codes 15 to 21; the other corners read
    # 0.969 to 0.977, tt_hot 0.952 (ac and sweep testbenches, 2026-12-24).
    variable f0_factor 0.970        ;# the BP peak over sqrt(gm1 gm2 / (C1 C2)) / 2 pi
}

# The bias cell's ports: the trim bits from the top bit down, then the rest.
proc ::distil::bias::ports {} {
    variable bits
    variable ports_fixed
    set out {}
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} { lappend out "trim\[$k\]" }
    return [concat $out $ports_fixed]
}

proc ::distil::bias::device {kind d g s b w l} {
    return [dict create kind $kind d $d g $g s $s b $b w $w l $l nf 1 m 1]
}

# Add a series stack of COUNT devices from node d to node s, named NAME_a, NAME_b, ...
# The kit's bins stop at L = 20 um, so a long device is a stack; the bodies sit on b.
proc ::distil::bias::stack {devicesVar name count kind d g s b w l} {
    upvar 1 $devicesVar devices
    set letters {a b c d e f g h i j k l m n o p}
    set top $d
    for {set i 0} {$i < $count} {incr i} {
        set bottom [expr {$i == $count - 1 ? $s : "${name}_s[expr {$i + 1}]"}]
        dict set devices ${name}_[lindex $letters $i] [device $kind $top $g $bottom $b $w $l]
        set top $bottom
    }
}

# The device dict {ports devices} of the bias cell from the sizing choices P.
proc ::distil::bias::devices {p} {
    variable bits
    variable base_halves
    variable defaults
    set p [dict merge $defaults $p]
    dict with p {}
    set devices {}

    # Draw the core: nfet diode and degenerated nfet, pfet mirror
    for {set i 1} {$i <= $core_diode} {incr i} {
        stack devices mc1_$i $core_stack nfet gn gn vss vss $core_w $core_l
    }
    for {set i 1} {$i <= $core_diode * $core_k} {incr i} {
        stack devices mc2_$i $core_stack nfet gp gn sr vss $core_w $core_l
    }
    set seg_l [expr {$res_l / $res_segments}]
    for {set i 1} {$i <= $res_segments} {incr i} {
        set top [expr {$i == 1 ? "sr" : "sr$i"}]
        set bottom [expr {$i == $res_segments ? "vss" : "sr[expr {$i + 1}]"}]
        dict set devices rc_$i [dict create kind res r0 $top r1 $bottom b vss w $res_w l [format %.2f $seg_l]]
    }
    for {set i 1} {$i <= $mirror_units} {incr i} {
        stack devices mc3_$i $unit_stack pfet gp gp vdd vdd $unit_w $unit_l
        stack devices mc4_$i $unit_stack pfet gn gp vdd vdd $unit_w $unit_l
    }

    # Draw the start-up. A chain of two long pfet diodes, each in its own well,
    # splits the supply and sets the pull-up's current, which holds the sense node
    # high and the kick device on until the core's nfet gate rises. At half the
    # supply the diodes run above threshold, so at the operating point the sense
    # carries 2.5 to 11 times the pull-up's current over corners, temperature and
    # supply. The kick then fires again whenever the core runs below a tenth of its
    # current, as when the core's gate keeps its charge through a supply dip.
    set top vdd
    for {set i 1} {$i <= $chain_diodes} {incr i} {
        set bottom [expr {$i == $chain_diodes ? "vss" : "sc$i"}]
        stack devices msc$i $pullup_stack pfet $bottom $bottom $top $top $pullup_w $pullup_l
        set top $bottom
    }
    stack devices msu $pullup_stack pfet su sc1 vdd vdd $pullup_w $pullup_l
    dict set devices mss [device nfet su gn vss vss $sense_w $sense_l]
    dict set devices msk [device nfet gp su vss vss $kick_w $kick_l]

    # Invert the trim bits
    for {set k 0} {$k < $bits} {incr k} {
        dict set devices mip_$k [device pfet tn$k "trim\[$k\]" vdd vdd $logic_w $logic_l]
        dict set devices min_$k [device nfet tn$k "trim\[$k\]" vss vss $logic_w $logic_l]
    }

    # Draw the trim: half units, each with its own switch, into the DAC node
    set cell 0
    for {set i 1} {$i <= $base_halves} {incr i} {
        incr cell
        stack devices mu$cell $unit_stack pfet us$cell gp vdd vdd $unit_w $unit_l
        dict set devices mw$cell [device pfet dac vss us$cell vdd $switch_w $switch_l]
    }
    for {set k 0} {$k < $bits} {incr k} {
        for {set i 1} {$i <= 2 * (1 << $k)} {incr i} {
            incr cell
            stack devices mu$cell $unit_stack pfet us$cell gp vdd vdd $unit_w $unit_l
            dict set devices mw$cell [device pfet dac tn$k us$cell vdd $switch_w $switch_l]
        }
    }

    # Distribute the trimmed current: nfet diode, cascoded sinks at ib1 and ib2
    for {set i 1} {$i <= $dist_diode} {incr i} {
        stack devices md0_$i $dist_stack nfet dac dac vss vss $dist_w $dist_l
    }
    foreach out {1 2} count [list $dist_out1 $dist_out2] {
        for {set i 1} {$i <= $count} {incr i} {
            stack devices md${out}_$i $dist_stack nfet ds$out dac vss vss $dist_w $dist_l
        }
        dict set devices mk$out [device nfet ib$out vcn ds$out vss $out_cascode_w $out_cascode_l]
    }

    # Sink ibc from copies of the core's nfet diode
    foreach out {1 2} {
        stack devices mb$out $ibc_stack nfet bs$out gn vss vss $ibc_w $ibc_l
        dict set devices mbk$out [device nfet ibc$out vcn bs$out vss $out_cascode_w $out_cascode_l]
    }

    # Feed vcn and vref from pfet copies
    for {set i 1} {$i <= $copy_units} {incr i} {
        stack devices mpn_$i $unit_stack pfet vcn gp vdd vdd $unit_w $unit_l
        stack devices mpr_$i $unit_stack pfet vref gp vdd vdd $unit_w $unit_l
    }

    # Build vcn on a replica of the n input
    # A diode near the n input's level carries a copy of the input's follower, so
    # vcn follows the follower's VGS over temperature and the input keeps its VDS.
    dict set devices mvn_a [device nfet vcn vcn vnl vss $follower_w $follower_l]
    dict set devices mvn_b [device nfet vnl vnl vss vss $level_w $level_l]

    # Build vref a PTAT drop above a second level diode
    # The drop follows the core's current through a resistor of the same kind, so
    # vref keeps its distance above the inputs whatever the resistor corner.
    set seg_l [expr {$vref_res_l / $vref_res_segments}]
    for {set i 1} {$i <= $vref_res_segments} {incr i} {
        set top [expr {$i == 1 ? "vref" : "vr$i"}]
        set bottom [expr {$i == $vref_res_segments ? "vrl" : "vr[expr {$i + 1}]"}]
        dict set devices rvr_$i [dict create kind res r0 $top r1 $bottom b vss w $vref_res_w l [format %.2f $seg_l]]
    }
    dict set devices mvr_a [device nfet vrl vrl vss vss $level_w $level_l]

    # Build vcp on pfet diodes over an nfet copy
    stack devices mnp $ibc_stack nfet vcp gn vss vss $vcp_sink_w $vcp_sink_l
    stack devices mvp $vcp_stack pfet vcp vcp vdd vdd $vcp_w $vcp_l

    return [dict create ports [ports] devices $devices]
}

# ---------------------------------------------------------------- sizing

# Size the bias generator for a chip on the CDTA's sizing result R: IB1 and IB2 at
# the chip's ratio, at code 16 and tt the currents whose predicted f0 meets the
# chip's target on the extracted layout, and ibc at the cell's ibc port current. The
# resistor is fitted on the prediction, so the tables set it.
proc ::distil::bias::size {chip r} {
    variable defaults; variable out_units; variable w_grid; variable l_grid
    variable fit_steps; variable fit_tol
    set c [::distil::chip::load $chip]
    set s [::distil::solve::table1 $c]
    foreach k {ib_port_a ibc_port_a gm_target_s} {
        if {![dict exists $r $k]} { error "bias: the CDTA's sizing result has no $k" }
    }

    # Set the outputs at the chip's ratio
    set ib1 [expr {[dict get $r ib_port_a] * [dict get $s gm1] / [dict get $r gm_target_s]}]
    set ib2 [expr {[dict get $r ib_port_a] * [dict get $s gm2] / [dict get $r gm_target_s]}]
    set p $defaults
    set big [expr {max($ib1, $ib2)}]
    dict set p dist_out1 [expr {max(1, round($out_units * $ib1 / $big))}]
    dict set p dist_out2 [expr {max(1, round($out_units * $ib2 / $big))}]

    # Tabulate each cell's gm against its ib port current and the z nodes' load
    set lo [expr {0.25 * min($ib1, $ib2)}]
    set hi [expr {3.0 * max($ib1, $ib2)}]
    set gm_curve {}; set z_cap {}
    foreach corner [::distil::corners::names] {
        dict set gm_curve $corner [gm_curve $r $corner $lo $hi]
        set caps {}
        foreach C [list [dict get $c C1] [dict get $c C2]] i [list $ib1 $ib2] {
            lappend caps [expr {[::distil::core::array_f $C $corner] + [::distil::size::z_device_f $r $corner $i]}]
        }
        dict set z_cap $corner $caps
    }
    set b [dict create f0_target_hz [dict get $c targets f0] gm_curve_s $gm_curve z_cap_f $z_cap]

    # Copy the n input's follower into the vcn replica
    if {![dict exists $r devices mng]} { error "bias: the CDTA's sizing result has no follower mng" }
    dict set p follower_w [dict get $r devices mng w]
    dict set p follower_l [dict get $r devices mng l]

    # Centre the trim on the predicted f0 at tt
    # The extracted z nodes and the loop lower f0 by about 10 % against the cells'
    # gm over C, so code 16 carries that much more than the cells' port current, and
    # the codes of the seven corners spread evenly about it. The distribution diode
    # takes the ratio in whole units and the resistor the rest, so that the core's
    # current, and with it vcn, vref and vcp, stays where the diode stacks were set.
    set centre [centre_ratio $b $ib1 $ib2]
    set ib1_16 [expr {$centre * $ib1}]
    set units [dict get $p dist_diode]
    dict set p dist_diode [expr {max([dict get $p dist_out1], [dict get $p dist_out2], round($units / $centre))}]

    # Fit the resistor so that IB1 at code 16 and tt meets its centre
    set l0 [dict get $p res_l]
    set e0 [fit_error $p $l0 $ib1_16]
    set l1 [expr {$l0 * (1.0 + $e0)}]
    for {set n 0} {$n < $fit_steps} {incr n} {
        set e1 [fit_error $p $l1 $ib1_16]
        if {abs($e1) < $fit_tol} break
        if {$e1 == $e0} { error "bias: the resistor fit stalled at l = $l1 um" }
        set l2 [expr {$l1 - $e1 * ($l1 - $l0) / ($e1 - $e0)}]
        if {!($l2 > 0)} { error "bias: the resistor fit left the positive lengths (l = $l2 um)" }
        set l0 $l1; set e0 $e1; set l1 $l2
    }
    if {abs($e1) >= $fit_tol} { error "bias: the resistor fit missed IB1 by [format %.3g [expr {100 * $e1}]] % after $fit_steps steps" }
    set seg [expr {ceil($l1 / [dict get $p res_segments] / $l_grid) * $l_grid}]
    dict set p res_l [format %.2f [expr {$seg * [dict get $p res_segments]}]]

    # Copy ibc from the core's nfet diode at the unit's density
    set pr [::distil::predict::bias $p tt]
    set unit [expr {[dict get $pr core i] / [dict get $p core_diode]}]
    set w [expr {[dict get $p core_w] * [dict get $r ibc_port_a] / $unit}]
    dict set p ibc_w [format %.2f [expr {ceil($w / $w_grid - 1e-9) * $w_grid}]]

    return [dict merge $b [dict create chip [dict get $c name] sizing $p ib1_target_a $ib1 ib2_target_a $ib2 \
        centre_ratio $centre ibc_target_a [dict get $r ibc_port_a] gm_target_s [dict get $r gm_target_s] \
        ib_port_a [dict get $r ib_port_a] gm_pred_s [dict get $r gm_pred_s]]]
}

# The factor on IB1 and IB2 whose predicted f0 at tt meets the target, found by
# bisection in log from 0.5 to 2. A target outside that span stops.
proc ::distil::bias::centre_ratio {b ib1 ib2} {
    set target [dict get $b f0_target_hz]
    set lo 0.5; set hi 2.0
    foreach k [list $lo $hi] sense {-1 1} {
        set f [f0_for $b tt [expr {$k * $ib1}] [expr {$k * $ib2}]]
        if {$sense * ($f - $target) < 0} {
            error "bias: the predicted f0 at tt is [format %.4g [expr {$f / 1e3}]] kHz at [format %.2f $k] times the cells' port currents, so no factor from 0.5 to 2 centres the trim"
        }
    }
    for {set n 0} {$n < 40} {incr n} {
        set k [expr {sqrt($lo * $hi)}]
        if {[f0_for $b tt [expr {$k * $ib1}] [expr {$k * $ib2}]] < $target} { set lo $k } else { set hi $k }
    }
    return [expr {sqrt($lo * $hi)}]
}

# The cell's gm at gm_points ib port currents from lo to hi, spaced evenly in log,
# as a flat list of current and gm.
proc ::distil::bias::gm_curve {r corner lo hi} {
    variable gm_points
    set out {}
    for {set k 0} {$k < $gm_points} {incr k} {
        set i [expr {$lo * pow($hi / $lo, double($k) / ($gm_points - 1))}]
        lappend out $i [::distil::size::gm_at $r $corner $i]
    }
    return $out
}

# Relative error of IB1 at code 16 and tt against its target, at resistor length l
proc ::distil::bias::fit_error {p l target} {
    variable nominal_code
    dict set p res_l $l
    set pr [::distil::predict::bias $p tt]
    return [expr {[lindex [dict get $pr ib1] $nominal_code] / $target - 1.0}]
}

# The supply current of the bias generator at a code, from a prediction PR: both core
# branches, the trim's half units, the outputs, the copies and the ibc sinks.
proc ::distil::bias::supply {p pr code} {
    set p [dict merge [set ::distil::bias::defaults] $p]
    set c [dict get $pr core]
    set i3 [expr {[dict get $c i] / [dict get $c mirror]}]
    set half [dict get $pr half]
    set dac [expr {$half * ($::distil::bias::base_halves + 2 * $code)}]
    set copies [expr {2 * [dict get $p copy_units] * $i3 / [dict get $p mirror_units]}]
    set unit [expr {[dict get $c i] / [dict get $p core_diode] / [dict get $p core_w]}]
    set sinks [expr {$unit * (2 * [dict get $p ibc_w] + [dict get $p vcp_sink_w])}]
    return [expr {[dict get $c i] + $i3 + $dac + [lindex [dict get $pr ib1] $code] \
        + [lindex [dict get $pr ib2] $code] + $copies + $sinks}]
}

# The saved bias sizing
proc ::distil::bias::result_path {} { return [file join $::distil::root build size bias.dict] }

proc ::distil::bias::result {} {
    set path [result_path]
    set d [::distil::util::read $path]
    if {[catch {dict size $d}] || ![dict exists $d sizing]} { error "bias: $path is not a bias sizing result" }
    return $d
}

# gm at ib port current i on a corner's curve, interpolated in log i. A current off
# the curve stops.
proc ::distil::bias::curve_gm {b corner i} {
    if {![dict exists $b gm_curve_s $corner]} { error "bias: the sizing result has no gm curve at $corner" }
    set curve [dict get $b gm_curve_s $corner]
    if {![::distil::measure::is_number $i] || !($i > 0)} { error "bias: ib port current '$i' is not a positive number" }
    foreach {i0 g0} [lrange $curve 0 end-2] {i1 g1} [lrange $curve 2 end] {
        if {$i >= $i0 && $i <= $i1} {
            set t [expr {log($i / $i0) / log($i1 / $i0)}]
            return [expr {$g0 + $t * ($g1 - $g0)}]
        }
    }
    error "bias: ib port current [format %.4g $i] A lies off the gm curve at $corner ([format %.4g [lindex $curve 0]] to [format %.4g [lindex $curve end-1]] A)"
}

# The BP peak frequency that IB1 = i1 and IB2 = i2 give at a corner:
#   f0 = f0_factor sqrt(gm1 gm2 / (C1 C2)) / 2 pi,
# each C the array at the corner, the cell's own load on its z node and the wiring
# that the extraction adds (z_parasitic_f).
proc ::distil::bias::f0_for {b corner i1 i2} {
    variable z_parasitic_f; variable f0_factor
    if {![dict exists $b z_cap_f $corner]} { error "bias: the sizing result has no z node capacitance at $corner" }
    lassign [dict get $b z_cap_f $corner] c1 c2
    set c1 [expr {$c1 + $z_parasitic_f}]
    set c2 [expr {$c2 + $z_parasitic_f}]
    set g [expr {[curve_gm $b $corner $i1] * [curve_gm $b $corner $i2]}]
    return [expr {$f0_factor * sqrt($g / ($c1 * $c2)) / (2.0 * acos(-1.0))}]
}

# The code whose f0 lies nearest the chip's target at a corner, from the prediction
# PR of IB1 and IB2 at every code, with the IB1 that meets the target exactly
# (interpolated in log f0 and log IB1 between the two codes around it, or from the
# last two codes beyond the trim's ends).
proc ::distil::bias::code_for {b pr corner} {
    set target [dict get $b f0_target_hz]
    set f0s {}
    set best 0; set err ""
    set k 0
    foreach i1 [dict get $pr ib1] i2 [dict get $pr ib2] {
        set f [f0_for $b $corner $i1 $i2]
        lappend f0s $f
        set e [expr {abs(log($f / $target))}]
        if {$err eq "" || $e < $err} { set err $e; set best $k }
        incr k
    }

    # Interpolate the IB1 that meets the target
    set n [llength $f0s]
    set at [expr {$best == $n - 1 || ($best > 0 && [lindex $f0s $best] > $target) ? $best - 1 : $best}]
    set fa [lindex $f0s $at]; set fb [lindex $f0s [expr {$at + 1}]]
    set ia [lindex [dict get $pr ib1] $at]; set ib [lindex [dict get $pr ib1] [expr {$at + 1}]]
    set need [expr {$ia * exp(log($ib / $ia) * log($target / $fa) / log($fb / $fa))}]
    return [list $best $need]
}

# The bias generator's prediction at every corner, one line a figure.
proc ::distil::bias::report {b} {
    variable bits; variable nominal_code
    set mid $nominal_code
    set last [expr {(1 << $bits) - 1}]
    set p [dict get $b sizing]
    set out {}
    lappend out [format "ib1_target_ua = %.5g" [expr {[dict get $b ib1_target_a] * 1e6}]]
    lappend out [format "ib2_target_ua = %.5g" [expr {[dict get $b ib2_target_a] * 1e6}]]
    lappend out [format "centre_ratio = %.4f (IB1 %.5g uA at code %d and tt)" [dict get $b centre_ratio] \
        [expr {[dict get $b centre_ratio] * [dict get $b ib1_target_a] * 1e6}] $mid]
    lappend out [format "res_l_um = %s (%s segments of res_xhigh_po w = %s um)" [dict get $p res_l] [dict get $p res_segments] [dict get $p res_w]]
    lappend out "dist_out = [dict get $p dist_out1] [dict get $p dist_out2] of [dict get $p dist_diode] units"
    lappend out "ibc_w_um = [dict get $p ibc_w]"
    foreach corner [::distil::corners::names] {
        set pr [::distil::predict::bias $p $corner]
        set f [dict get $pr figures]
        lassign [code_for $b $pr $corner] code need
        lappend out [format "%s: core %.4g uA, IB1 code 0/$mid/$last %.4g/%.4g/%.4g uA, step %.4f %% (at %d), least %.4f %%, low %.4f, full scale %.4f, code %d for %.4g uA, supply %.4g uA at code $mid" \
            $corner [expr {[dict get $pr core i] * 1e6}] \
            [expr {[lindex [dict get $pr ib1] 0] * 1e6}] [expr {[lindex [dict get $pr ib1] $mid] * 1e6}] [expr {[lindex [dict get $pr ib1] $last] * 1e6}] \
            [dict get $f trim_step_pct] [dict get $f trim_step_code] [dict get $f trim_min_step_pct] \
            [dict get $f trim_low_ratio] [dict get $f trim_full_scale_ratio] $code [expr {$need * 1e6}] \
            [expr {[supply $p $pr $mid] * 1e6}]]
    }
    return [join $out \n]
}

# Write the bias cell's views under root
proc ::distil::bias::write_views {root b} {
    set d [devices [dict get $b sizing]]
    ::distil::views::check_devices $d "the bias sizing"
    set k [dict get $b centre_ratio]
    set head [format "bias generator for IB1 %.4g uA and IB2 %.4g uA at code %d, ibc %.4g uA, vcn, vcp and vref" \
        [expr {$k * [dict get $b ib1_target_a] * 1e6}] [expr {$k * [dict get $b ib2_target_a] * 1e6}] \
        $::distil::bias::nominal_code [expr {[dict get $b ibc_target_a] * 1e6}]]
    ::distil::views::write_all $root [list \
        cells/bias.spice [::distil::views::spice bias $d $head] \
        views/bias.devices.tcl [::distil::views::devices_text bias $d] \
        xschem/bias.sch [::distil::views::xschem_sch bias $d] \
        xschem/bias.sym [::distil::views::xschem_sym bias $d]]
}
