# CDTA sizing
namespace eval ::distil::size {
    # The cascodes' gates sit on vref, so nfet mirrors run at VDS = vref - VGS(casc),
    # about 0.7 V, and pfet mirrors at VSD = vdd - vref - VSG(casc), about 0.8 V; the
    # pair's common source then sits near 2.4 V, leaving the tail about 0.9 V.
    variable vref 1.5             ;# cascode gates and the pair's reference input, V
    variable ibc 0.25e-6          ;# CDU branch current, five times the 50 nA THD level, A
    variable kb 8                 ;# tail over its reference diode
    variable kc 8                 ;# CDU source over its reference diode
    variable pair_l 1.0           ;# pair length, um
    variable pair_doubling 0.98   ;# least gm/ID at 2 ID over gm/ID at ID (gm doubles within 2 %)
    variable pair_finger_w 10.0   ;# widest pair finger, um
    variable cdu_n_l 4.0          ;# CDU nfet mirror length, um
    variable cdu_p_l 4.0          ;# CDU pfet mirror length, um
    variable gm_n_l 4.0           ;# transconductor nfet mirror length, um
    variable gm_p_l 4.0           ;# transconductor pfet mirror length, um
    variable src_l 8.0            ;# current source and reference diode length, um
    variable casc_l 1.0           ;# cascode length, um
    variable mirror_gmid 10.0     ;# mirrors in strong inversion for matching and ro, 1/V
    variable casc_gmid 18.0       ;# cascodes in weak inversion for headroom, 1/V
    variable src_gmid 8.0         ;# current sources, 1/V
    variable isupply_max 5.0e-6   ;# the cell's isupply_ua row, A
    variable w_grid 0.01          ;# width grid, um
    variable w_min 0.42           ;# the kit's least width of the 5 V devices, um
    variable f_phase 159.155e3    ;# where the lags are taken (the chip's f0), Hz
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

# The pair's operating point at a corner: {ID/W gm/ID}. Its drains sit on nfet
# diodes near 0.95 V and its source near 2.4 V: VSD about 1.45 V, VSB = 0 (own well).
proc ::distil::size::pair_point {corner} {
    variable pair_l
    set idw [pair_density $corner 1.45]
    set p [::distil::tables::lookup pfet $corner -L $pair_l -vds 1.45 -vsb 0 -idw $idw]
    return [list $idw [dict get $p gmid]]
}

# Width of one device of total current id at gm/ID target gmid.
proc ::distil::size::width_for {dev corner l vds vsb id gmid} {
    set p [::distil::tables::lookup $dev $corner -L $l -vds $vds -vsb $vsb -gmid $gmid]
    return [list [round_width [expr {$id / [dict get $p idw]}]] $p]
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

proc ::distil::size::device {kind d g s b w l {nf 1} {m 1}} {
    return [dict create kind $kind d $d g $g s $s b $b w $w l $l nf $nf m $m]
}

# Size one CDTA for transconductance gm (S) at corner tt. Returns the result dict:
# currents, device list, budgets and the gm predicted at every corner.
proc ::distil::size::cdta {gm} {
    variable vref; variable ibc; variable kb; variable kc
    variable pair_l; variable pair_finger_w
    variable cdu_n_l; variable cdu_p_l; variable gm_n_l; variable gm_p_l
    variable src_l; variable casc_l; variable mirror_gmid; variable casc_gmid; variable src_gmid
    variable isupply_max
    if {![string is double -strict $gm] || $gm <= 0} { error "size: gm '$gm' is not a positive number" }
    set corner tt

    # The mirrors' VDS are fixed values from the simulated cell, not refined from the
    # picked devices.
    set vds_n 0.7; set vsd_p 0.8

    # Size the pair
    lassign [pair_point $corner] idw_pair gmid_pair
    set ihalf [expr {$gm / $gmid_pair}]
    set ib [expr {2 * $ihalf}]
    set nf_pair [expr {max(1, int(ceil($ihalf / $idw_pair / $pair_finger_w)))}]
    # Each finger on the 10 nm grid, so the generator draws exactly W/nf.
    set w_pair [format %.2f [expr {$nf_pair * [round_width [expr {$ihalf / $idw_pair / $nf_pair}]]}]]

    # Check the supply budget
    set isup [supply_formula $ib $ibc]
    if {$isup > $isupply_max} {
        error "size: gm [format %.3g [expr {$gm * 1e6}]] uS needs IB = [format %.3f [expr {$ib * 1e6}]] uA and a cell supply of [format %.3f [expr {$isup * 1e6}]] uA, over the budget of [format %.2f [expr {$isupply_max * 1e6}]] uA (largest gm within it: [format %.3f [expr {[gm_max $gmid_pair] * 1e6}]] uS)"
    }

    # Size the mirrors and cascodes
    # A cascode's source sits at the mirror's VDS above its rail.
    lassign [width_for nfet $corner $cdu_n_l $vds_n 0 $ibc $mirror_gmid] w_cn p_cn
    lassign [width_for pfet $corner $cdu_p_l $vsd_p 0 $ibc $mirror_gmid] w_cp p_cp
    lassign [width_for nfet $corner $casc_l 0.3 $vds_n $ibc $casc_gmid] w_kn p_kn
    lassign [width_for pfet $corner $casc_l 0.3 $vsd_p $ibc $casc_gmid] w_kp p_kp

    # Size the transconductor's mirrors
    # They are built of unit devices at ihalf/2: m = 2 carries a branch of ihalf, m = 1
    # the half-current e1 branch.
    set iunit [expr {$ihalf / 2.0}]
    lassign [width_for nfet $corner $gm_n_l 0.95 0 $iunit $mirror_gmid] w_tn p_tn
    lassign [width_for pfet $corner $gm_p_l 1.2 0 $iunit $mirror_gmid] w_tp p_tp

    # Size the sources and reference diodes
    lassign [width_for pfet $corner $src_l 1.2 0 [expr {$ibc / $kc}] $src_gmid] w_sc p_sc
    lassign [width_for pfet $corner $src_l 1.2 0 [expr {$ib / $kb}] $src_gmid] w_sb p_sb

    # List the devices
    set devices [dict create]
    dict set devices mrc  [device pfet ibc ibc vdd vdd $w_sc $src_l 1 1]
    dict set devices mcp  [device pfet p ibc vdd vdd $w_sc $src_l 1 $kc]
    dict set devices mcn  [device pfet n ibc vdd vdd $w_sc $src_l 1 $kc]
    dict set devices mp1  [device nfet p1c p vss vss $w_cn $cdu_n_l]
    dict set devices mp1c [device nfet p vref p1c vss $w_kn $casc_l]
    dict set devices mp2  [device nfet p2c p vss vss $w_cn $cdu_n_l]
    dict set devices mp2c [device nfet a vref p2c vss $w_kn $casc_l]
    dict set devices mpa  [device pfet a1c a vdd vdd $w_cp $cdu_p_l]
    dict set devices mpac [device pfet a vref a1c vdd $w_kp $casc_l]
    dict set devices mpb  [device pfet b1c a vdd vdd $w_cp $cdu_p_l]
    dict set devices mpbc [device pfet z vref b1c vdd $w_kp $casc_l]
    dict set devices mn1  [device nfet n1c n vss vss $w_cn $cdu_n_l]
    dict set devices mn1c [device nfet n vref n1c vss $w_kn $casc_l]
    dict set devices mn2  [device nfet n2c n vss vss $w_cn $cdu_n_l]
    dict set devices mn2c [device nfet z vref n2c vss $w_kn $casc_l]
    dict set devices mrb  [device pfet ib ib vdd vdd $w_sb $src_l 1 1]
    dict set devices mt   [device pfet cs ib vdd vdd $w_sb $src_l 1 $kb]
    dict set devices m1   [device pfet d1 z cs cs $w_pair $pair_l $nf_pair 1]
    dict set devices m2   [device pfet d2 vref cs cs $w_pair $pair_l $nf_pair 1]
    dict set devices md1  [device nfet d1 d1 vss vss $w_tn $gm_n_l 1 2]
    dict set devices md2  [device nfet d2 d2 vss vss $w_tn $gm_n_l 1 2]
    dict set devices me1  [device nfet e1 d1 vss vss $w_tn $gm_n_l 1 1]
    dict set devices mf1  [device pfet e1 e1 vdd vdd $w_tp $gm_p_l 1 1]
    dict set devices me2  [device nfet e2 d2 vss vss $w_tn $gm_n_l 1 2]
    dict set devices mf2  [device pfet e2 e2 vdd vdd $w_tp $gm_p_l 1 2]
    dict set devices mx1p [device pfet xp1 e2 vdd vdd $w_tp $gm_p_l 1 2]
    dict set devices mx1n [device nfet xp1 d1 vss vss $w_tn $gm_n_l 1 2]
    dict set devices mx2p [device pfet xp2 e2 vdd vdd $w_tp $gm_p_l 1 2]
    dict set devices mx2n [device nfet xp2 d1 vss vss $w_tn $gm_n_l 1 2]
    dict set devices mxmp [device pfet xm e1 vdd vdd $w_tp $gm_p_l 1 2]
    dict set devices mxmn [device nfet xm d2 vss vss $w_tn $gm_n_l 1 2]

    set r [dict create cell cdta gm_target_s $gm ib_tail_a $ib ib_port_a [expr {$ib / $kb}] \
        ibc_a $ibc ibc_port_a [expr {$ibc / $kc}] vref_v $vref gmid_pair $gmid_pair \
        idw_pair $idw_pair ihalf_a $ihalf \
        ports {p n z xp1 xp2 xm ib ibc vref vdd vss} devices $devices]
    dict set r budget supply [supply_budget $ib $ibc]
    dict set r budget phase [phase_budget $r]
    dict set r budget mismatch [mismatch_budget $r]
    dict set r gm_pred_s [predict_gm $r]
    return $r
}

# Supply of one cell at its nominal currents: tail IB, the folded branches (e1 at
# IB/4, e2 at IB/2), three x outputs at IB/2 each, the four CDU branches and the two
# reference diodes.
proc ::distil::size::supply_formula {ib ibc} {
    variable kb; variable kc
    return [expr {$ib * (1.0 + 0.25 + 0.5 + 1.5 + 1.0 / $kb) + $ibc * (4.0 + 1.0 / $kc)}]
}

# The largest gm whose cell supply stays within the row, at pair gm/ID gmid.
proc ::distil::size::gm_max {gmid} {
    variable isupply_max; variable ibc
    # IB_max = (max - supply(0, ibc)) / supply(1, 0), as the supply is linear in IB.
    set ib [expr {($isupply_max - [supply_formula 0.0 $ibc]) / [supply_formula 1.0 0.0]}]
    return [expr {$gmid * $ib / 2.0}]
}

# Supply budget: nominal at 27 C, and at each corner where every current follows a
# constant-gm core (IB proportional to absolute temperature, x1.33 at 125 C as the
# kit simulates the resistor), so that the biquad's worst corner is tt_hot.
proc ::distil::size::supply_budget {ib ibc} {
    set nominal [supply_formula $ib $ibc]
    set per {}
    foreach c [::distil::corners::names] {
        set t [dict get [::distil::corners::get $c] temp]
        dict set per $c [expr {$nominal * ($t + 273.15) / 300.15}]
    }
    lassign [worst $per] wc wv
    return [dict create nominal_a $nominal per_corner_a $per worst_corner $wc worst_a $wv]
}

# Pole of a mirror node: gm of the diode over the Cgg of every gate on the node.
proc ::distil::size::node_pole {corner diode others vds} {
    set kind [dict get $diode kind]
    set l [dict get $diode l]
    set id [dict get $diode id]
    set idw [expr {$id / ([dict get $diode w] * [dict get $diode m])}]
    set p [::distil::tables::lookup $kind $corner -L $l -vds $vds -vsb 0 -idw $idw]
    set gmd [expr {[dict get $p gmid] * $id}]
    set c 0.0
    foreach dv [concat [list $diode] $others] {
        set c [expr {$c + [dict get $p cggw] * [dict get $dv w] * [dict get $dv m]}]
    }
    return [expr {$gmd / (2 * acos(-1) * $c)}]
}

proc ::distil::size::lag_deg {f fp} { return [expr {atan($f / $fp) * 180.0 / acos(-1)}] }

# Excess phase at 159 kHz from the mirror poles at every corner: z to xp1 is the
# mean of the I1 path (node d1) and the I2 path (d2, then e2); p to z passes the p
# node and node a; n to z passes the n node. The biquad loop has two p-to-z, one
# n-to-z and two z-to-x paths.
proc ::distil::size::phase_budget {r} {
    variable f_phase
    set devices [dict get $r devices]
    set ihalf [dict get $r ihalf_a]; set ibc [dict get $r ibc_a]
    set gm {}; set al {}; set loop {}
    foreach c [::distil::corners::names] {
        set d [dict get $devices mp1]; dict set d id $ibc
        set fp_p [node_pole $c $d [list [dict get $devices mp2]] 0.7]
        set d [dict get $devices mn1]; dict set d id $ibc
        set fp_n [node_pole $c $d [list [dict get $devices mn2]] 0.7]
        set d [dict get $devices mpa]; dict set d id $ibc
        set fp_a [node_pole $c $d [list [dict get $devices mpb]] 0.8]
        set d [dict get $devices md1]; dict set d id $ihalf
        set fp_d1 [node_pole $c $d [list [dict get $devices me1] [dict get $devices mx1n] [dict get $devices mx2n]] 0.95]
        set d [dict get $devices md2]; dict set d id $ihalf
        set fp_d2 [node_pole $c $d [list [dict get $devices me2] [dict get $devices mxmn]] 0.95]
        set d [dict get $devices mf2]; dict set d id $ihalf
        set fp_e2 [node_pole $c $d [list [dict get $devices mx1p] [dict get $devices mx2p]] 1.2]
        set f $f_phase
        set g [expr {([lag_deg $f $fp_d1] + [lag_deg $f $fp_d2] + [lag_deg $f $fp_e2]) / 2.0}]
        set ap [expr {[lag_deg $f $fp_p] + [lag_deg $f $fp_a]}]
        set an [lag_deg $f $fp_n]
        dict set gm $c $g
        dict set al $c [expr {max($ap, $an)}]
        dict set loop $c [expr {2 * $g + 2 * $ap + $an}]
    }
    lassign [worst $gm] gc gv
    lassign [worst $al] ac av
    lassign [worst $loop] lc lv
    return [dict create gm_phase_deg $gm alpha_phase_deg $al loop_deg $loop \
        worst_gm_phase [list $gc $gv] worst_alpha_phase [list $ac $av] worst_loop [list $lc $lv]]
}

# Pelgrom: sigma(dI/I) of a 1:1 mirror of two devices = sqrt((gm/ID)^2 sVT^2 + sB^2)
# with sVT = A_VT / sqrt(W L m) (of the pair difference) and sB = A_beta / sqrt(W L m).
proc ::distil::size::mirror_sigma {corner dev id vds} {
    set pel [::distil::tables::pelgrom [dict get $dev kind]]
    set area [expr {[dict get $dev w] * [dict get $dev l] * [dict get $dev m]}]
    set idw [expr {$id / ([dict get $dev w] * [dict get $dev m])}]
    set p [::distil::tables::lookup [dict get $dev kind] $corner -L [dict get $dev l] -vds $vds -vsb 0 -idw $idw]
    set svt [expr {[dict get $pel avt_mv_um] * 1e-3 / sqrt($area)}]
    set sb [expr {[dict get $pel abeta_pct_um] * 1e-2 / sqrt($area)}]
    return [expr {sqrt(pow([dict get $p gmid] * $svt, 2) + $sb * $sb)}]
}

# sigma of alpha_p (two mirrors), alpha_n (one), an x copy (its nfet and pfet halves
# each carry half of gm), and their share of sigma(f0)/f0 in the biquad: f0 goes with
# the square root of the loop product ap1 an1 k1 k2 ap2, so each loop factor enters
# with weight 1/2.
proc ::distil::size::mismatch_budget {r} {
    set devices [dict get $r devices]
    set ihalf [dict get $r ihalf_a]; set ibc [dict get $r ibc_a]
    set s_cn [mirror_sigma tt [dict get $devices mp1] $ibc 0.7]
    set s_cp [mirror_sigma tt [dict get $devices mpa] $ibc 0.8]
    set s_tn [mirror_sigma tt [dict get $devices md1] $ihalf 0.95]
    set s_fold [mirror_sigma tt [dict get $devices me2] $ihalf 0.95]
    set s_tp [mirror_sigma tt [dict get $devices mf2] $ihalf 1.2]
    set ap [expr {sqrt($s_cn ** 2 + $s_cp ** 2)}]
    set an $s_cn
    set xcopy [expr {0.5 * sqrt($s_tn ** 2 + $s_fold ** 2 + $s_tp ** 2)}]
    set loop [expr {0.5 * sqrt(2 * $ap ** 2 + $an ** 2 + 2 * $xcopy ** 2)}]
    return [dict create alpha_p_sigma $ap alpha_n_sigma $an x_copy_sigma $xcopy f0_sigma_cells $loop]
}

# gm of z to xp1 at every corner at the nominal port currents. The tail copies the ib
# diode 8:1 with VSD(tail) = vdd - vref - VSG(pair) against VSG(diode): the tables'
# gds/ID corrects the ratio. gm = gm/ID(pair) x I(tail)/2.
proc ::distil::size::predict_gm {r} {
    variable vref; variable pair_l; variable src_l
    set devices [dict get $r devices]
    set out {}
    set ihalf0 [dict get $r ihalf_a]
    set wpair [dict get $devices m1 w]
    set iport [dict get $r ib_port_a]
    set wsrc [dict get $devices mrb w]
    foreach c [::distil::corners::names] {
        set vdd [dict get [::distil::corners::get $c] vdd]
        set ref [::distil::tables::lookup pfet $c -L $src_l -vds 1.2 -vsb 0 -idw [expr {$iport / $wsrc}]]
        set vsg_ref [dict get $ref vgs]
        set ref [::distil::tables::lookup pfet $c -L $src_l -vds $vsg_ref -vsb 0 -idw [expr {$iport / $wsrc}]]
        set ihalf $ihalf0
        # Iterate the tail current
        # The pair's VSG sets the tail's VSD, which sets the tail current, which sets
        # the pair's VSG.
        for {set i 0} {$i < 3} {incr i} {
            set pp [::distil::tables::lookup pfet $c -L $pair_l -vds 1.45 -vsb 0 -idw [expr {$ihalf / $wpair}]]
            set vsd_tail [expr {$vdd - $vref - [dict get $pp vgs]}]
            set ratio [expr {1.0 + [dict get $ref gdsid] * ($vsd_tail - $vsg_ref)}]
            set ihalf [expr {[dict get $r ib_tail_a] * $ratio / 2.0}]
        }
        set pp [::distil::tables::lookup pfet $c -L $pair_l -vds 1.45 -vsb 0 -idw [expr {$ihalf / $wpair}]]
        dict set out $c [expr {[dict get $pp gmid] * $ihalf}]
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
    set r [cdta [dict get $s gm1]]
    set budget_deg [::distil::solve::phase_budget $q]
    set qeff {}
    dict for {corner lag} [dict get $r budget phase loop_deg] {
        dict set qeff $corner [::distil::solve::q_with_lag $q [expr {$lag * acos(-1) / 180.0}]]
    }
    lassign [dict get $r budget phase worst_loop] wc wv
    if {$wv > $budget_deg} {
        error "size: the loop's estimated lag [format %.3g $wv] deg at $wc is over the budget of [format %.3g $budget_deg] deg for Q = $q (Q would read [format %.3g [dict get $qeff $wc]])"
    }
    dict set r chip [dict get $c name]
    dict set r budget phase loop_budget_deg $budget_deg
    dict set r budget phase q_eff $qeff
    return $r
}

proc ::distil::size::result_path {} { return [file join $::distil::root build size cdta.dict] }

# The saved result of `distil-gm size`, for the benches.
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

proc ::distil::size::report {r} {
    set out {}
    foreach {k unit scale} {gm_target_s us 1e6 ib_tail_a ua 1e6 ib_port_a ua 1e6 ibc_a ua 1e6 ibc_port_a ua 1e6 vref_v v 1 gmid_pair per_v 1} {
        set name [regsub {_(s|a|v)$} $k ""]
        lappend out [format "%s_%s = %.5g" $name $unit [expr {[dict get $r $k] * $scale}]]
    }
    set s [dict get $r budget supply]
    lappend out [format "isupply_nominal_ua = %.4g" [expr {[dict get $s nominal_a] * 1e6}]]
    lappend out [format "isupply_worst_ua = %.4g (%s, currents following a constant-gm core)" [expr {[dict get $s worst_a] * 1e6}] [dict get $s worst_corner]]
    set ph [dict get $r budget phase]
    lassign [dict get $ph worst_gm_phase] c v; lappend out [format "gm_phase_deg_est = %.3g (%s)" $v $c]
    lassign [dict get $ph worst_alpha_phase] c v; lappend out [format "alpha_phase_deg_est = %.3g (%s)" $v $c]
    lassign [dict get $ph worst_loop] c v; lappend out [format "loop_lag_deg_est = %.3g (%s)" $v $c]
    if {[dict exists $ph loop_budget_deg]} {
        lappend out [format "loop_lag_budget_deg = %.3g" [dict get $ph loop_budget_deg]]
        lassign [worst [dict get $ph q_eff]] c v
        lappend out [format "q_with_loop_lag = %.4g (%s, mirror poles only)" $v $c]
    }
    set m [dict get $r budget mismatch]
    foreach k {alpha_p_sigma alpha_n_sigma x_copy_sigma f0_sigma_cells} {
        lappend out [format "%s_pct = %.3g (tt, Pelgrom)" $k [expr {[dict get $m $k] * 100}]]
    }
    dict for {c g} [dict get $r gm_pred_s] { lappend out [format "gm_pred_us_%s = %.4g" $c [expr {$g * 1e6}]] }
    return [join $out \n]
}
