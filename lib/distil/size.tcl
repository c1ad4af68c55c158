# CDTA sizing
namespace eval ::distil::size {
    # The bias generator's outputs at tt, 27 C, which the cell's testbench applies
    variable vref 1.24            ;# the pairs' reference input, V
    variable vcn 1.98             ;# gates of the nfet common-gate input, follower and cascode, V
    variable vcp 1.57             ;# gates of the pfet cascodes, V
    variable kb 8                 ;# tail units over the ib reference unit
    variable kc 8                 ;# CDU source units over the ibc reference unit
    variable kr 8                 ;# p sink units over their nfet reference unit
    variable outputs {xp1 xp2 xm} ;# one transconductor a port, xm with its inputs turned
    variable pair_l 1.0           ;# pair length, um
    variable pair_doubling 0.98   ;# least gm/ID at 2 ID over gm/ID at ID (gm doubles within 2 %)
    variable pair_finger_w 10.0   ;# widest pair finger, um
    variable tail_w 1.68          ;# tail and ib reference unit, each of two devices in series, um
    variable tail_l 20.0          ;# the kit's bins stop at L = 20 um, so the unit is a stack of two
    variable source_w 0.42        ;# CDU source and sink unit, um
    variable source_l 8.0
    variable gate_w 4.0           ;# nfet common-gate input, follower and cascode, um
    variable gate_l 1.0
    variable cascode_w 2.0        ;# pfet cascodes, um
    variable cascode_l 1.0
    variable n_mirror_w 0.5       ;# n input mirror, um
    variable n_mirror_l 2.0
    variable x_mirror_w 1.0       ;# transconductor load mirror, um
    variable x_mirror_l 2.0
    variable res_w 0.69           ;# degeneration resistors, res_xhigh_po_0p69
    variable res_mismatch 4.64e-2 ;# the kit's sw_mm_sky130_fd_pr__res_xhigh_po, per sqrt(w l um2)
    variable ibc_choices {0.3e-6 0.4e-6 0.5e-6 0.6e-6} ;# CDU branch currents tried, A
    variable drop_n_choices {0.3 0.4 0.5}              ;# n mirror degeneration drops tried, V
    variable drop_x_choices {0.15 0.2 0.25}            ;# load mirror degeneration drops tried, V
    variable f0_sigma_max 0.017   ;# the cells' share of sigma(f0)/f0 at a fixed code
    variable mismatch_terms {alpha_n_sigma 0.010 alpha_p_sigma 0.003 gm_sigma 0.012} ;# each term's share
    variable isupply_max 5.0e-6   ;# the cell's isupply_ua row, A
    variable isupply_margin 0.96  ;# share of the row the nominal estimate may take
    variable biquad_max 20.0e-6   ;# the biquad's isupply_ua row, A
    variable bias_share 2.0e-6    ;# the bias generator's supply at 27 C, A
    variable junction 0.45e-15    ;# drain and source junctions a um of width on a node, F
    # Wiring of the loop nodes, fitted to the cell bench on the extraction of the
    # second layout (gn 35 fF, da 20 fF and p 31 fF extracted, coupling included)
    variable wiring_gn 23e-15     ;# the follower's gate, F
    variable wiring_d 33e-15      ;# the load mirror's gate and the pair's drain, F
    variable wiring_p 45e-15      ;# the common-gate input with the other cell's output, F
    variable w_grid 0.01          ;# width grid, um
    variable w_min 0.42           ;# the kit's least width of the 5 V devices, um
    variable f_phase 159.155e3    ;# where the lags are taken (the chip's f0), Hz
    variable measured {}          ;# operating points of the picked devices, from op_check
    variable measured_last {}     ;# the points of the last check, kept for its report
    variable wanted {}            ;# the points the budgets looked up, while op_check lists them
}

proc ::distil::size::round_width {w} {
    variable w_grid; variable w_min
    set w [expr {ceil($w / $w_grid - 1e-9) * $w_grid}]
    if {$w < $w_min} { set w $w_min }
    return [format %.2f $w]
}

# The worst (largest) of a dict's values, with its key; ties keep the first key.
proc ::distil::size::worst {d} {
    if {[dict size $d] == 0} { error "size: no values to pick a worst from" }
    set key ""; set best ""
    dict for {k v} $d {
        if {![string is double -strict $v]} { error "size: value of $k is not a number: '$v'" }
        if {$best eq "" || $v > $best} { set best $v; set key $k }
    }
    return [list $key $best]
}

# The pair's operating point at a corner: {ID/W gm/ID}. Its source sits near 2.4 V
# and its drains near 1 V: VSD about 1.45 V, VSB = 0 (own well).
proc ::distil::size::pair_point {corner} {
    variable pair_l
    set idw [pair_density $corner 1.45]
    set p [::distil::tables::lookup pfet $corner -L $pair_l -vds 1.45 -vsb 0 -idw $idw]
    return [list $idw [dict get $p gmid]]
}

# Pair current density: the largest ID/W whose gm/ID at 2 ID/W keeps pair_doubling.
proc ::distil::size::pair_density {corner vsd} {
    variable pair_l; variable pair_doubling
    set pk [::distil::tables::peak pfet $corner -L $pair_l -vds $vsd -vsb 0]
    set lo [expr {log([dict get $pk idw])}]
    set hi [expr {log([dict get $pk idw] * 1e3)}]
    set ok [dict get $pk idw]
    # Bisect on log(ID/W), where the ratio falls monotonically as the density rises
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        set x [expr {exp($mid)}]
        set g1 [dict get [::distil::tables::lookup pfet $corner -L $pair_l -vds $vsd -vsb 0 -idw $x] gmid]
        set g2 [dict get [::distil::tables::lookup pfet $corner -L $pair_l -vds $vsd -vsb 0 -idw [expr {2 * $x}]] gmid]
        if {$g2 / $g1 >= $pair_doubling} { set ok $x; set lo $mid } else { set hi $mid }
    }
    return $ok
}

# One device's operating point: gm/ID, VGS and Cgg, Cgs, Cgd a um of width, for a
# device of width w and length l carrying id at |VDS| vds and |VSB| vsb. An operating
# point measured by op_check for this very device stands in for the tables, which
# are swept at one width.
proc ::distil::size::point {kind corner l vds vsb id w} {
    variable measured; variable wanted
    set key [list $kind $corner $l $vds $vsb [format %.6g $id] $w]
    if {[dict exists $measured $key]} { return [dict get $measured $key] }
    dict set wanted $key 1
    return [::distil::tables::lookup $kind $corner -L $l -vds $vds -vsb $vsb -idw [expr {$id / $w}]]
}

proc ::distil::size::device {kind d g s b w l} {
    return [dict create kind $kind d $d g $g s $s b $b w $w l $l nf 1 m 1]
}

proc ::distil::size::resistor {r0 r1 w l} {
    return [dict create kind res r0 $r0 r1 $r1 b vss w $w l $l]
}

# Length of a res_xhigh_po of value r at corner tt, from the tables' sheet and end values
proc ::distil::size::resistor_length {r} {
    variable res_w
    set tag w[string map {. p} $res_w]
    set p [::distil::tables::passives tt]
    set l [expr {($r - 2.0 * [dict get $p res_rend_${tag}_ohm]) * $res_w / [dict get $p res_rsq_${tag}_ohm]}]
    return [format %.2f $l]
}

# Add k unit devices NAME_1 .. NAME_k to a device dict
proc ::distil::size::units {devicesVar name k kind d g s b w l} {
    upvar 1 $devicesVar devices
    for {set i 1} {$i <= $k} {incr i} {
        dict set devices ${name}_$i [device $kind $d $g $s $b $w $l]
    }
}

# The operating point of a degenerated mirror unit: gm/ID of its device, the
# degeneration factor 1 + gm R with gm R = (gm/ID) * drop, the slope
# d ln(gm) / d ln(ID), which is 1 in weak inversion and falls towards 1/2 in strong,
# and the gate's load on its node. The source follows the gate, so Cgs loads the
# node only by 1 / (1 + gm R) of itself.
proc ::distil::size::degenerated {corner kind w l id drop vds} {
    set p [point $kind $corner $l $vds $drop $id $w]
    set q [point $kind $corner $l $vds $drop [expr {1.1 * $id}] $w]
    set gmid [dict get $p gmid]
    set slope [expr {1.0 + log([dict get $q gmid] / $gmid) / log(1.1)}]
    set factor [expr {1.0 + $gmid * $drop}]
    return [dict create gmid $gmid factor $factor gm [expr {$gmid * $id}] \
        cgg [expr {[dict get $p cggw] * $w}] vgs [dict get $p vgs] slope $slope \
        gate [expr {([dict get $p cggw] - [dict get $p cgsw] * (1.0 - 1.0 / $factor)) * $w}]]
}

# sigma of a degenerated 1:1 mirror's small-signal gain. A device's VT and beta error
# moves the copy's current by its share over 1 + gm R; its gm moves by the slope times
# that, and its gm_eff = gm / (1 + gm R) by that over 1 + gm R again. The two
# resistors' error weighs gm R / (1 + gm R). The tables' A_VT and A_beta are of a
# pair's difference; the kit's resistor coefficient is of one resistor, so a pair of
# them carries sqrt(2) of it.
proc ::distil::size::mirror_sigma {kind w l op r_l} {
    variable res_w; variable res_mismatch
    set pel [::distil::tables::pelgrom $kind]
    set area [expr {$w * $l}]
    set svt [expr {[dict get $pel avt_mv_um] * 1e-3 / sqrt($area)}]
    set sb [expr {[dict get $pel abeta_pct_um] * 1e-2 / sqrt($area)}]
    set f [dict get $op factor]
    set device [expr {hypot([dict get $op slope] * [dict get $op gmid] * $svt / $f, $sb) / $f}]
    set sr [expr {sqrt(2.0) * $res_mismatch / sqrt($res_w * $r_l)}]
    return [expr {hypot($device, $sr * ($f - 1.0) / $f)}]
}

# sigma of the tail's ratio: kb units of a two-device stack against one such unit,
# each stack taken as one device of twice the length.
proc ::distil::size::tail_sigma {corner id_unit} {
    variable tail_w; variable tail_l; variable kb
    set pel [::distil::tables::pelgrom pfet]
    set area [expr {$tail_w * 2.0 * $tail_l}]
    set p [::distil::tables::lookup pfet $corner -L 32 -vds 1.0 -vsb 0 -idw [expr {$id_unit / $tail_w}]]
    set unit [expr {hypot([dict get $p gmid] * [dict get $pel avt_mv_um] * 1e-3, [dict get $pel abeta_pct_um] * 1e-2) / sqrt($area) / sqrt(2.0)}]
    return [expr {$unit * sqrt(1.0 + 1.0 / $kb)}]
}

# Supply of one cell at its nominal currents: a tail IB a transconductor, the z
# source at 2 ibc, the n follower's source at ibc, and the three reference branches.
proc ::distil::size::supply_formula {ib ibc} {
    variable kb; variable kc; variable kr; variable outputs
    return [expr {$ib * ([llength $outputs] + 1.0 / $kb) + $ibc * (3.0 + 1.0 / $kc + 1.0 / $kr)}]
}

# Supply budget: nominal at 27 C, and at each corner where every current follows a
# constant-gm core (IB proportional to absolute temperature, x1.33 at 125 C as the
# kit simulates the resistor), so that the biquad's worst corner is tt_hot. The
# biquad is two cells and the bias generator.
proc ::distil::size::supply_budget {ib ibc} {
    variable bias_share
    set nominal [supply_formula $ib $ibc]
    set per {}; set biquad {}
    foreach c [::distil::corners::names] {
        set t [expr {([dict get [::distil::corners::get $c] temp] + 273.15) / 300.15}]
        dict set per $c [expr {$nominal * $t}]
        dict set biquad $c [expr {(2.0 * $nominal + $bias_share) * $t}]
    }
    lassign [worst $per] wc wv
    lassign [worst $biquad] bc bv
    return [dict create nominal_a $nominal per_corner_a $per worst_corner $wc worst_a $wv \
        biquad_a $biquad biquad_worst [list $bc $bv]]
}

proc ::distil::size::lag_deg {f fp} { return [expr {atan($f / $fp) * 180.0 / acos(-1)}] }

# Pole of a node of capacitance c seen through resistance r
proc ::distil::size::pole {r c} { return [expr {1.0 / (2.0 * acos(-1) * $r * $c)}] }

# Size one CDTA for transconductance gm (S) with CDU branch current ibc and the two
# degeneration drops. Returns the result dict: currents, biases, device list,
# budgets and the gm predicted at every corner.
proc ::distil::size::design {gm ibc drop_n drop_x} {
    variable vref; variable vcn; variable vcp; variable kb; variable kc; variable kr; variable outputs
    variable pair_l; variable pair_finger_w; variable tail_w; variable tail_l
    variable source_w; variable source_l; variable gate_w; variable gate_l
    variable cascode_w; variable cascode_l; variable n_mirror_w; variable n_mirror_l
    variable x_mirror_w; variable x_mirror_l; variable res_w
    if {![string is double -strict $gm] || $gm <= 0} { error "size: gm '$gm' is not a positive number" }
    if {$kc % $kr} { error "size: kr = $kr does not divide kc = $kc, so the p sink's reference takes no whole number of units" }

    # Size the pair
    lassign [pair_point tt] idw_pair gmid_pair
    set ihalf [expr {$gm / $gmid_pair}]
    set ib [expr {2 * $ihalf}]
    set nf_pair [expr {max(1, int(ceil($ihalf / $idw_pair / $pair_finger_w)))}]
    # Each finger on the 10 nm grid, so the generator draws exactly W/nf.
    set w_pair [format %.2f [expr {$nf_pair * [round_width [expr {$ihalf / $idw_pair / $nf_pair}]]}]]

    # Size the degeneration resistors
    set l_n [resistor_length [expr {$drop_n / $ibc}]]
    set l_x [resistor_length [expr {$drop_x / $ihalf}]]

    # List the CDU
    set devices [dict create]
    dict set devices mrc [device pfet ibc ibc vdd vdd $source_w $source_l]
    units devices mcz [expr {2 * $kc}] pfet zs ibc vdd vdd $source_w $source_l
    dict set devices mczc [device pfet z vcp zs vdd $cascode_w $cascode_l]
    units devices mcn $kc pfet gns ibc vdd vdd $source_w $source_l
    dict set devices mcnc [device pfet gn vcp gns vdd $cascode_w $cascode_l]
    units devices mcr [expr {$kc / $kr}] pfet nr ibc vdd vdd $source_w $source_l
    dict set devices mnr [device nfet nr nr vss vss $source_w $source_l]
    units devices mps $kr nfet p nr vss vss $source_w $source_l
    dict set devices mpg [device nfet z vcn p vss $gate_w $gate_l]
    dict set devices mng [device nfet gn vcn n vss $gate_w $gate_l]
    dict set devices mn2 [device nfet n gn sn2 vss $n_mirror_w $n_mirror_l]
    dict set devices rn2 [resistor sn2 vss $res_w $l_n]
    dict set devices mn3 [device nfet n3 gn sn3 vss $n_mirror_w $n_mirror_l]
    dict set devices rn3 [resistor sn3 vss $res_w $l_n]
    dict set devices mn3c [device nfet z vcn n3 vss $gate_w $gate_l]

    # List the ib reference and the transconductors
    dict set devices mrb1 [device pfet ibm ib vdd vdd $tail_w $tail_l]
    dict set devices mrb2 [device pfet ib ib ibm vdd $tail_w $tail_l]
    foreach out $outputs tag {a b m} {
        for {set i 1} {$i <= $kb} {incr i} {
            dict set devices mt1${tag}_$i [device pfet t${tag}_$i ib vdd vdd $tail_w $tail_l]
            dict set devices mt2${tag}_$i [device pfet cs$tag ib t${tag}_$i vdd $tail_w $tail_l]
        }
        # The load's diode sits on the drain of the device whose gate falls as the
        # output should rise: z for xp1 and xp2, vref for xm.
        lassign [expr {$out eq "xm" ? {vref z} : {z vref}}] g_diode g_out
        dict set devices m1$tag [device pfet d$tag $g_diode cs$tag cs$tag $w_pair $pair_l]
        dict set devices m2$tag [device pfet $out $g_out cs$tag cs$tag $w_pair $pair_l]
        dict set devices m1$tag nf $nf_pair
        dict set devices m2$tag nf $nf_pair
        dict set devices md$tag [device nfet d$tag d$tag sd$tag vss $x_mirror_w $x_mirror_l]
        dict set devices rd$tag [resistor sd$tag vss $res_w $l_x]
        dict set devices mc$tag [device nfet $out d$tag sc$tag vss $x_mirror_w $x_mirror_l]
        dict set devices rc$tag [resistor sc$tag vss $res_w $l_x]
    }

    set r [dict create cell cdta gm_target_s $gm ib_tail_a $ib ib_port_a [expr {$ib / $kb}] \
        ibc_a $ibc ibc_port_a [expr {$ibc / $kc}] vref_v $vref vcn_v $vcn vcp_v $vcp \
        drop_n_v $drop_n drop_x_v $drop_x gmid_pair $gmid_pair idw_pair $idw_pair ihalf_a $ihalf \
        ports {p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss} devices $devices]
    dict set r budget supply [supply_budget $ib $ibc]
    dict set r budget phase [phase_budget $r]
    dict set r budget mismatch [mismatch_budget $r]
    dict set r gm_pred_s [predict_gm $r]
    return $r
}

# Excess phase at the chip's f0 from the loop's poles at every corner, each node as
# C (R + 1/gm) with the tables' Cgg and a junction and a wiring term a node:
#   an   the follower's gate gn: both mirror gates through the degenerated 1/gm
#   ap   the common-gate input p, loaded by the other cell's output, through 1/gm of mpg
#   gm   the load mirror's gate: half the signal passes it, the other half goes
#        straight from the pair's drain
# The loop has an1, ap2 and the two gm paths. The cell bench drives p from an ideal
# source, so its alpha_phase_deg compares with the an term and its gm_phase_deg with
# the gm term.
proc ::distil::size::phase_budget {r} {
    variable f_phase; variable junction; variable wiring_gn; variable wiring_d; variable wiring_p
    variable gate_w; variable gate_l; variable cascode_w
    variable n_mirror_w; variable n_mirror_l; variable x_mirror_w; variable x_mirror_l
    set ibc [dict get $r ibc_a]; set ihalf [dict get $r ihalf_a]
    set wpair [dict get $r devices m1a w]
    set gm_lag {}; set alpha_lag {}; set p_lag {}; set loop {}
    foreach c [::distil::corners::names] {
        set nm [degenerated $c nfet $n_mirror_w $n_mirror_l $ibc [dict get $r drop_n_v] 0.35]
        set r_gn [expr {[dict get $nm factor] / [dict get $nm gm]}]
        set fo [point nfet $c $gate_l 0.4 0.8 $ibc $gate_w]
        set cs [point pfet $c 1.0 1.2 0 $ibc $cascode_w]
        set c_gn [expr {2.0 * [dict get $nm gate] + ([dict get $fo cgdw] + $junction) * $gate_w \
            + ([dict get $cs cgdw] + $junction) * $cascode_w + $wiring_gn}]
        set lag_n [lag_deg $f_phase [pole $r_gn $c_gn]]

        set cg [point nfet $c $gate_l 0.6 0.8 $ibc $gate_w]
        set pp [point pfet $c 1.0 1.0 0 $ihalf $wpair]
        set c_p [expr {([dict get $pp cgdw] + $junction) * $wpair + $junction * ($gate_w + $x_mirror_w) + $wiring_p}]
        set lag_p [lag_deg $f_phase [pole [expr {1.0 / ([dict get $cg gmid] * $ibc)}] $c_p]]

        set xm [degenerated $c nfet $x_mirror_w $x_mirror_l $ihalf [dict get $r drop_x_v] 0.8]
        set r_d [expr {[dict get $xm factor] / [dict get $xm gm]}]
        set c_d [expr {2.0 * [dict get $xm gate] + ([dict get $pp cgdw] + $junction) * $wpair + $junction * $x_mirror_w + $wiring_d}]
        set lag_g [expr {0.5 * [lag_deg $f_phase [pole $r_d $c_d]]}]

        dict set gm_lag $c $lag_g
        dict set alpha_lag $c $lag_n
        dict set p_lag $c $lag_p
        dict set loop $c [expr {$lag_n + $lag_p + 2.0 * $lag_g}]
    }
    lassign [worst $gm_lag] gc gv
    lassign [worst $alpha_lag] ac av
    lassign [worst $loop] lc lv
    return [dict create gm_phase_deg $gm_lag alpha_phase_deg $alpha_lag p_input_deg $p_lag loop_deg $loop \
        worst_gm_phase [list $gc $gv] worst_alpha_phase [list $ac $av] worst_loop [list $lc $lv]]
}

# The cells' share of sigma(f0)/f0 at a fixed code. With x1 into p2 and x2 into n1,
# w0^2 = an1 ap2 k1 k2 gm1 gm2 / (C1 C2), so each term enters f0 with weight 1/2:
#   an   the n input's degenerated mirror
#   ap   the common-gate input passes its current with no mirror, so no term
#   k    the transconductor's load mirror carries half the signal
#   gm   the tail's ratio to the ib reference unit
proc ::distil::size::mismatch_budget {r} {
    variable n_mirror_w; variable n_mirror_l; variable x_mirror_w; variable x_mirror_l; variable kb
    set ibc [dict get $r ibc_a]; set ihalf [dict get $r ihalf_a]
    set nm [degenerated tt nfet $n_mirror_w $n_mirror_l $ibc [dict get $r drop_n_v] 0.35]
    set xm [degenerated tt nfet $x_mirror_w $x_mirror_l $ihalf [dict get $r drop_x_v] 0.8]
    set an [mirror_sigma nfet $n_mirror_w $n_mirror_l $nm [dict get $r devices rn2 l]]
    set k [expr {0.5 * [mirror_sigma nfet $x_mirror_w $x_mirror_l $xm [dict get $r devices rda l]]}]
    set tail [tail_sigma tt [dict get $r ib_port_a]]
    set gm [expr {hypot($k, $tail)}]
    set f0 [expr {0.5 * sqrt($an ** 2 + 2.0 * $gm ** 2)}]
    return [dict create alpha_n_sigma $an alpha_p_sigma 0.0 x_copy_sigma $k tail_sigma $tail \
        gm_sigma $gm f0_sigma_cells $f0]
}

# gm of z to xp1 at every corner at the nominal port currents
proc ::distil::size::predict_gm {r} {
    set out {}
    foreach c [::distil::corners::names] {
        dict set out $c [gm_at $r $c [dict get $r ib_port_a]]
    }
    return $out
}

# gm of z to xp1 at a corner with iport into the ib port: gm/ID(pair) x I(tail)/2.
# The tail's units copy the ib reference unit at VSD = vdd - V(cs) against its VSG;
# the tables' gds/ID of the stack corrects the ratio.
proc ::distil::size::gm_at {r corner iport} {
    variable vref; variable pair_l; variable tail_w; variable kb
    set wpair [dict get $r devices m1a w]
    set vdd [dict get [::distil::corners::get $corner] vdd]
    set ref [::distil::tables::lookup pfet $corner -L 32 -vds 1.5 -vsb 0 -idw [expr {$iport / $tail_w}]]
    set vsg_ref [dict get $ref vgs]
    set ref [::distil::tables::lookup pfet $corner -L 32 -vds $vsg_ref -vsb 0 -idw [expr {$iport / $tail_w}]]
    set ihalf [expr {$kb * $iport / 2.0}]

    # Iterate the tail current
    # The pair's VSG sets the tail's VSD, which sets the tail current, which sets
    # the pair's VSG.
    for {set i 0} {$i < 3} {incr i} {
        set pp [::distil::tables::lookup pfet $corner -L $pair_l -vds 1.45 -vsb 0 -idw [expr {$ihalf / $wpair}]]
        set vsd_tail [expr {$vdd - $vref - [dict get $pp vgs]}]
        set ratio [expr {1.0 + [dict get $ref gdsid] * ($vsd_tail - $vsg_ref)}]
        set ihalf [expr {$kb * $iport * $ratio / 2.0}]
    }
    set pp [::distil::tables::lookup pfet $corner -L $pair_l -vds 1.45 -vsb 0 -idw [expr {$ihalf / $wpair}]]
    return [expr {[dict get $pp gmid] * $ihalf}]
}

# The cell's own capacitance on z at a corner with iport into the ib port. Each pair
# gate on z adds Cgg less the half of Cgs that its source follows, and each drain or
# source on z its junction.
proc ::distil::size::z_device_f {r corner iport} {
    variable pair_l; variable junction; variable kb
    set ihalf [expr {$kb * $iport / 2.0}]
    set total 0.0
    dict for {name dev} [dict get $r devices] {
        if {[dict get $dev kind] eq "res"} continue
        if {[dict get $dev g] eq "z"} {
            if {[dict get $dev l] != $pair_l} { error "size: $name has its gate on z but is no pair device" }
            set w [dict get $dev w]
            set pp [::distil::tables::lookup pfet $corner -L $pair_l -vds 1.45 -vsb 0 -idw [expr {$ihalf / $w}]]
            set total [expr {$total + ([dict get $pp cggw] - 0.5 * [dict get $pp cgsw]) * $w}]
        }
        foreach t {d s} {
            if {[dict get $dev $t] eq "z"} { set total [expr {$total + $junction * [dict get $dev w]}] }
        }
    }
    return $total
}

# Size one CDTA for gm: try every branch current and pair of drops, keep the designs
# whose cells' sigma(f0), loop lag, cell supply and biquad supply all hold, and take
# the one of least loop lag (then least supply).
proc ::distil::size::cdta {gm {lag_budget_deg 1e9}} {
    variable ibc_choices; variable drop_n_choices; variable drop_x_choices
    variable f0_sigma_max; variable isupply_max; variable biquad_max
    set best ""; set misses {}
    foreach ibc $ibc_choices {
        foreach drop_n $drop_n_choices {
            foreach drop_x $drop_x_choices {
                set r [design $gm $ibc $drop_n $drop_x]
                set why [budget_misses $r $lag_budget_deg]
                if {[llength $why]} { lappend misses $why; continue }
                set key [list [lindex [dict get $r budget phase worst_loop] 1] [dict get $r budget supply nominal_a]]
                if {$best eq "" || [lindex $key 0] < [lindex $best 0] - 1e-12 ||
                    (abs([lindex $key 0] - [lindex $best 0]) <= 1e-12 && [lindex $key 1] < [lindex $best 1])} {
                    set best [list {*}$key $r]
                }
            }
        }
    }
    if {$best eq ""} {
        error "size: no branch current and degeneration meets the budgets for gm [format %.3g [expr {$gm * 1e6}]] uS ([join [lindex $misses end] {, }])"
    }
    return [lindex $best 2]
}

# The budgets a design misses, as short phrases; empty when it meets all four. A
# budget figure that is not a number stops, since it can neither pass nor miss.
proc ::distil::size::budget_misses {r lag_budget_deg} {
    variable f0_sigma_max; variable isupply_max; variable isupply_margin; variable biquad_max
    variable mismatch_terms
    set out {}
    set s [figure $r budget mismatch f0_sigma_cells]
    if {$s > $f0_sigma_max} { lappend out [format "sigma(f0) %.2f %% over %.2f %%" [expr {100 * $s}] [expr {100 * $f0_sigma_max}]] }
    dict for {term share} $mismatch_terms {
        set s [figure $r budget mismatch $term]
        if {$s > $share} { lappend out [format "%s %.2f %% over %.2f %%" $term [expr {100 * $s}] [expr {100 * $share}]] }
    }
    lassign [dict get $r budget phase worst_loop] c v
    if {[finite "the loop lag" $v] > $lag_budget_deg} { lappend out [format "loop lag %.3g deg at %s over %.3g deg" $v $c $lag_budget_deg] }
    set i [figure $r budget supply nominal_a]
    if {$i > $isupply_margin * $isupply_max} { lappend out [format "cell supply %.3f uA over %.2f uA" [expr {$i * 1e6}] [expr {$isupply_margin * $isupply_max * 1e6}]] }
    lassign [dict get $r budget supply biquad_worst] c v
    if {[finite "the biquad supply" $v] > $biquad_max} { lappend out [format "biquad supply %.2f uA at %s over %.1f uA" [expr {$v * 1e6}] $c [expr {$biquad_max * 1e6}]] }
    return $out
}

# A budget figure of a result: a finite number, or a stop naming it
proc ::distil::size::figure {r args} {
    if {![dict exists $r {*}$args]} { error "size: the design has no [join $args { }]" }
    return [finite [lindex $args end] [dict get $r {*}$args]]
}

proc ::distil::size::finite {what v} {
    if {![string is double -strict $v] || $v != $v || abs($v) > 1e300} {
        error "size: $what of the design is '$v', not a number"
    }
    return $v
}

# Check the picked devices with operating points
# Every point the budgets of design R looked up in the tables is simulated as the
# device itself, its width and fingers included, at every corner: its drain sits
# VDS and its source VSB off the body, and a DC sweep of its gate finds the VGS of
# its drain current. The measured
# points then stand in for the tables, and the budgets are taken again. Returns
# the design with those budgets; the table-based ones go to budget_tables.
proc ::distil::size::op_check {r} {
    variable measured; variable measured_last; variable wanted
    set measured {}
    set wanted {}
    design [dict get $r gm_target_s] [dict get $r ibc_a] [dict get $r drop_n_v] [dict get $r drop_x_v]
    set keys [dict keys $wanted]
    if {![llength $keys]} { error "size: the budgets looked up no device, so nothing can be checked" }

    # Write one deck a corner
    set root [file join $::distil::root build size op]
    set cmds {}; set decks {}
    foreach corner [::distil::corners::names] {
        set dir [::distil::util::mkdir [file join $root $corner]]
        set deck [file join $dir op.sp]
        ::distil::util::write $deck [op_deck $corner [lsearch -all -inline -index 1 $keys $corner]]
        lappend cmds [::distil::util::ngspice_cmd $deck [file join $dir op.log]]
        lappend decks $corner $dir
    }

    # Run the decks
    set results [::distil::util::pool $cmds]
    foreach {corner dir} $decks result $results {
        set log [file join $dir op.log]
        if {![file exists $log]} { error "size: the operating point check at $corner wrote no log ([lindex $result 1])" }
        set text [::distil::util::read $log]
        set bad [::distil::util::spice_errors $text]
        if {[llength $bad] || [lindex $result 0]} { error "size: the operating point check at $corner failed: [lindex $bad 0]" }
        set measured [dict merge $measured [op_points $text [lsearch -all -inline -index 1 $keys $corner] $corner]]
    }

    # Take the budgets again
    set checked [design [dict get $r gm_target_s] [dict get $r ibc_a] [dict get $r drop_n_v] [dict get $r drop_x_v]]
    set measured_last $measured
    set measured {}
    dict set checked budget_tables [dict get $r budget]
    return $checked
}

# The op_check deck of one corner for the points KEYS: each device with its drain
# VDS and its source VSB off the body, a DC sweep of its gate that finds the VGS of
# its drain current, then one op that prints its nine values.
proc ::distil::size::op_deck {corner keys} {
    variable pair_finger_w
    set models {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    set circuit [list "* operating points of the picked devices, corner $corner; written by distil-gm size" \
        [string trimright [::distil::corners::header $corner] \n]]
    set sweeps {}; set prints {}
    set k 0
    foreach key $keys {
        lassign $key kind c l vds vsb id w
        incr k
        set model [dict get $models $kind]
        set nf [expr {$w > $pair_finger_w ? int(ceil($w / $pair_finger_w)) : 1}]
        set sign [expr {$kind eq "nfet" ? 1 : -1}]
        lappend circuit "vs$k s$k 0 [expr {$sign * $vsb}]" "vd$k d$k 0 [expr {$sign * ($vsb + $vds)}]" \
            "vg$k g$k 0 [expr {$sign * $vsb}]" "x$k d$k g$k s$k 0 $model w=$w l=$l nf=$nf m=1"
        lappend sweeps "dc vg$k [expr {$sign * $vsb}] [expr {$sign * ($vsb + 3.0)}] [expr {$sign * 0.002}]" \
            "meas dc m$k when i(vd$k)=[expr {-$sign * $id}]" "alter vg$k dc = m$k"
        lappend prints "print v(g$k)-v(s$k) v(d$k)-v(s$k)"
        foreach q {id gm cgg cgs cgd cgso cgdo} { lappend prints "print @m.x$k.m$model\[$q\]" }
    }
    return "[join [concat $circuit .control $sweeps op $prints .endc .end] \n]\n"
}

# The operating points printed by an op_check deck: nine values a device (VGS, VDS,
# ID, gm and the five capacitances, in the order of KEYS), each a number, and each
# device at the VDS and ID of its key. Returns key -> {gmid vgs cggw cgsw cgdw}.
proc ::distil::size::op_points {text keys corner} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name v]} { lappend values $v }
    }
    if {[llength $values] != 9 * [llength $keys]} {
        error "size: the operating point check at $corner printed [llength $values] values where [expr {9 * [llength $keys]}] were due"
    }
    set out {}
    set j 0
    foreach key $keys {
        lassign $key kind c l vds vsb id w
        lassign [lrange $values [expr {9 * $j}] [expr {9 * $j + 8}]] vgs vdrain i gm cgg cgs cgd cgso cgdo
        incr j
        foreach v [list $vgs $vdrain $i $gm $cgg $cgs $cgd $cgso $cgdo] {
            if {![string is double -strict $v] || $v != $v} { error "size: the operating point check at $corner gave '$v' for $kind W $w L $l" }
        }
        if {abs(abs($vdrain) - $vds) > 1e-6 || abs(abs($i) - $id) > 1e-3 * $id} {
            error "size: the operating point of $kind W $w L $l at $corner missed its bias (VDS [format %.4g $vdrain] V, ID [format %.4g $i] A)"
        }
        dict set out $key [dict create gmid [expr {abs($gm / $i)}] vgs [expr {abs($vgs)}] \
            cggw [expr {($cgg + $cgso + $cgdo) / $w}] cgsw [expr {(-$cgs + $cgso) / $w}] cgdw [expr {(-$cgd + $cgdo) / $w}]]
    }
    return $out
}

# The sizing result of a chip: CDTA1 at gm1 of the chip's Table 1 solution, with its
# phase estimated at the chip's f0. The loop's lag phi gives 1/Q_eff = 1/Q - phi, so
# the estimate at every corner is held to the solver's budget, which scales with 1/Q;
# Q_eff per corner goes into the result.
proc ::distil::size::chip {chip} {
    variable f_phase
    set c [::distil::chip::load $chip]
    set s [::distil::solve::table1 $c]
    set q [dict get $c targets Q]
    set f_phase [dict get $c targets f0]
    set budget_deg [::distil::solve::phase_budget $q]
    set r [op_check [cdta [dict get $s gm1] $budget_deg]]
    set misses [budget_misses $r $budget_deg]
    if {[llength $misses]} {
        error "size: the picked design misses its budgets on the devices' own operating points ([join $misses {, }])"
    }
    set qeff {}
    dict for {corner lag} [dict get $r budget phase loop_deg] {
        dict set qeff $corner [::distil::solve::q_with_lag $q [expr {$lag * acos(-1) / 180.0}]]
    }
    dict set r chip [dict get $c name]
    dict set r budget phase loop_budget_deg $budget_deg
    dict set r budget phase q_eff $qeff
    return $r
}

proc ::distil::size::result_path {} { return [file join $::distil::root build size cdta.dict] }

# The saved result of `distil-gm size`, for the benches
proc ::distil::size::result {} {
    if {[info exists ::env(DISTIL_SIZE_RESULT)] && $::env(DISTIL_SIZE_RESULT) ne ""} {
        set path $::env(DISTIL_SIZE_RESULT)
    } else {
        set path [result_path]
    }
    set d [::distil::util::read $path]
    if {[catch {dict size $d}] || ![dict exists $d gm_pred_s]} { error "size: $path is not a sizing result" }
    return $d
}

# The saved result, refused when it is not this chip's
proc ::distil::size::chip_result {chip} {
    set c [::distil::chip::load $chip]
    set r [result]
    if {![dict exists $r chip] || [dict get $r chip] ne [dict get $c name]} {
        error "the sizing result is not chip [dict get $c name]'s (run distil-gm size $chip first)"
    }
    return $r
}

proc ::distil::size::report {r} {
    set out {}
    foreach {k unit scale} {gm_target_s us 1e6 ib_tail_a ua 1e6 ib_port_a ua 1e6 ibc_a ua 1e6 ibc_port_a ua 1e6
        vref_v v 1 vcn_v v 1 vcp_v v 1 drop_n_v v 1 drop_x_v v 1 gmid_pair per_v 1} {
        set name [regsub {_(s|a|v)$} $k ""]
        lappend out [format "%s_%s = %.5g" $name $unit [expr {[dict get $r $k] * $scale}]]
    }
    set s [dict get $r budget supply]
    lappend out [format "isupply_nominal_ua = %.4g" [expr {[dict get $s nominal_a] * 1e6}]]
    lappend out [format "isupply_worst_ua = %.4g (%s, currents following a constant-gm core)" [expr {[dict get $s worst_a] * 1e6}] [dict get $s worst_corner]]
    lassign [dict get $s biquad_worst] c v
    lappend out [format "isupply_biquad_worst_ua = %.4g (%s, two cells and the bias generator)" [expr {$v * 1e6}] $c]
    set ph [dict get $r budget phase]
    lassign [dict get $ph worst_gm_phase] c v; lappend out [format "gm_phase_deg_est = %.3g (%s)" $v $c]
    lassign [dict get $ph worst_alpha_phase] c v; lappend out [format "alpha_phase_deg_est = %.3g (%s)" $v $c]
    lassign [dict get $ph worst_loop] c v; lappend out [format "loop_lag_deg_est = %.3g (%s)" $v $c]
    if {[dict exists $ph loop_budget_deg]} {
        lappend out [format "loop_lag_budget_deg = %.3g" [dict get $ph loop_budget_deg]]
        lassign [worst [dict get $ph q_eff]] c v
        lappend out [format "q_with_loop_lag = %.4g (%s)" $v $c]
    }
    set m [dict get $r budget mismatch]
    foreach k {alpha_n_sigma x_copy_sigma tail_sigma gm_sigma f0_sigma_cells} {
        lappend out [format "%s_pct = %.3g (tt, Pelgrom)" $k [expr {[dict get $m $k] * 100}]]
    }
    if {[dict exists $r budget_tables]} {
        set t [dict get $r budget_tables]
        lappend out [format "op_check_loop_lag_deg = %.3g (the tables: %.3g)" [lindex [dict get $ph worst_loop] 1] [lindex [dict get $t phase worst_loop] 1]]
        lappend out [format "op_check_f0_sigma_cells_pct = %.3g (the tables: %.3g)" [expr {100 * [dict get $m f0_sigma_cells]}] [expr {100 * [dict get $t mismatch f0_sigma_cells]}]]
    }
    dict for {c g} [dict get $r gm_pred_s] { lappend out [format "gm_pred_us_%s = %.4g" $c [expr {$g * 1e6}]] }
    return [join $out \n]
}
