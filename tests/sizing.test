# Sizing of the reference chip
source [file join [file dirname [file normalize [info script]]] common.tcl]

puts "sizing.test: sizing chips/ref.tcl"
set ::r [distil::size::chip [file join $::root chips ref.tcl]]
set ::corners [distil::corners::names]

proc sig4 {x} { format %.4g $x }
proc close_to {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }

# ---- the design constants -----------------------------------------------------------
# The golden values below follow from these; a change to one of them is a change of
# design and must show here first.
set ::constants {
    vref 1.24   vcn 1.98   vcp 1.57   kb 8   kc 8   kr 8   outputs {xp1 xp2 xm}
    pair_l 1.0   pair_doubling 0.98   pair_finger_w 10.0
    tail_w 1.68   tail_l 20.0   source_w 0.42   source_l 8.0
    gate_w 4.0   gate_l 1.0   cascode_w 2.0   cascode_l 1.0
    n_mirror_w 0.5   n_mirror_l 2.0   x_mirror_w 1.0   x_mirror_l 2.0
    res_w 0.69   res_mismatch 4.64e-2
    ibc_choices {0.3e-6 0.4e-6 0.5e-6 0.6e-6}   drop_n_choices {0.3 0.4 0.5}   drop_x_choices {0.15 0.2 0.25}
    f0_sigma_max 0.017   isupply_max 5.0e-6   isupply_margin 0.96   biquad_max 20.0e-6
    bias_share 2.0e-6   w_grid 0.01   w_min 0.42
    junction 0.45e-15   wiring_gn 23e-15   wiring_d 33e-15   wiring_p 45e-15
    mismatch_terms {alpha_n_sigma 0.010 alpha_p_sigma 0.003 gm_sigma 0.012}
}

test sizing-constants {the size stage's design constants} -body {
    set bad {}
    dict for {name value} $::constants {
        set have [set ::distil::size::$name]
        if {[llength $value] > 1 || ![string is double -strict $value]} {
            if {$have ne $value} { lappend bad "$name = $have, not $value" }
        } elseif {$have != $value} {
            lappend bad "$name = $have, not $value"
        }
    }
    set bad
} -result {}

# ---- golden values ------------------------------------------------------------------
# The pair runs at the largest ID/W whose gm/ID keeps 98 % at twice the current: gm/ID
# = 19.65 /V at tt, so IB = 2 x 10 uS / 19.65 = 1.018 uA and each half 0.5090 uA. At
# ID/W = 14.70 nA/um a half needs 34.62 um, four fingers of 8.66 um (the 10 nm grid).
# The n mirror's resistor drops 0.3 V at ibc = 0.4 uA: 750 kOhm, and with the tables'
# 2176.66 Ohm a square and -1.534 Ohm an end, L = (750000 + 3.068) x 0.69 / 2176.66
# = 237.75 um. The load mirror's drops 0.15 V at 0.5090 uA: 294.7 kOhm, L = 93.43 um.
test sizing-golden {one sizing of the reference chip: pair, currents, drops, resistors, gm at tt} -body {
    set r $::r
    list [dict get $r devices m1a w] [dict get $r devices m1a nf] \
        [sig4 [expr {[dict get $r ib_tail_a] * 1e6}]] [sig4 [expr {[dict get $r ibc_a] * 1e6}]] \
        [dict get $r drop_n_v] [dict get $r drop_x_v] \
        [dict get $r devices rn2 l] [dict get $r devices rda l] \
        [sig4 [expr {[dict get $r gm_pred_s tt] * 1e6}]] [sig4 [dict get $r gmid_pair]]
} -result {34.64 4 1.018 0.4 0.3 0.15 237.75 93.43 9.978 19.65}

test sizing-golden-ports {the result's ports, bias voltages and port currents} -body {
    set r $::r
    list [dict get $r ports] [dict get $r vref_v] [dict get $r vcn_v] [dict get $r vcp_v] \
        [sig4 [expr {[dict get $r ib_port_a] * 1e6}]] [sig4 [expr {[dict get $r ibc_port_a] * 1e6}]]
} -result {{p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss} 1.24 1.98 1.57 0.1272 0.05}

test sizing-golden-gm {the predicted gm at every corner, uS} -body {
    dict map {c g} [dict get $::r gm_pred_s] { sig4 [expr {$g * 1e6}] }
} -result {tt 9.978 ss 9.978 ff 9.975 sf 9.958 fs 9.998 tt_cold 12.48 tt_hot 7.646}

test sizing-golden-lag {the loop lag at every corner, deg} -body {
    dict map {c v} [dict get $::r budget_tables phase loop_deg] { sig4 $v }
} -result {tt 3.809 ss 3.802 ff 3.818 sf 3.807 fs 3.811 tt_cold 3.49 tt_hot 4.275}

# The budgets below are those of the tables; the size stage then takes them again on
# the picked devices' own operating points (opcheck.test), and reports those.
test sizing-golden-checked {the loop lag and sigma(f0) on the devices' own operating points} -body {
    list [sig4 [lindex [dict get $::r budget phase worst_loop] 1]] [sig4 [expr {100 * [dict get $::r budget mismatch f0_sigma_cells]}]]
} -result {4.282 0.7636}

test sizing-golden-budgets {supply, loop budget and mismatch of the reference sizing} -body {
    set b [dict get $::r budget_tables]
    list [sig4 [expr {[dict get $b supply nominal_a] * 1e6}]] [dict get $b supply worst_corner] \
        [sig4 [expr {[lindex [dict get $b supply biquad_worst] 1] * 1e6}]] \
        [sig4 [dict get $::r budget phase loop_budget_deg]] \
        [dict map {k v} [dict get $b mismatch] { sig4 [expr {$v * 100}] }]
} -result {4.481 tt_hot 14.54 6.231 {alpha_n_sigma 0.5971 alpha_p_sigma 0 x_copy_sigma 0.5245 tail_sigma 0.8397 gm_sigma 0.9901 f0_sigma_cells 0.7611}}

# ---- every device against the design table ------------------------------------------
# name (NAME_* for units), count, kind, d g s b (r0 r1 b of a resistor), W, L, nf.
# PAIR stands for the pair's width, RN and RLOAD for the two resistor lengths; in the
# transconductor rows X is the tag (a, b, m) and OUT its output.
set ::cdu_table {
    mrc     1  pfet {ibc ibc vdd vdd}  0.42 8.0  1
    mcz_*  16  pfet {zs ibc vdd vdd}   0.42 8.0  1
    mczc    1  pfet {z vcp zs vdd}     2.0  1.0  1
    mcn_*   8  pfet {gns ibc vdd vdd}  0.42 8.0  1
    mcnc    1  pfet {gn vcp gns vdd}   2.0  1.0  1
    mcr_*   1  pfet {nr ibc vdd vdd}   0.42 8.0  1
    mnr     1  nfet {nr nr vss vss}    0.42 8.0  1
    mps_*   8  nfet {p nr vss vss}     0.42 8.0  1
    mpg     1  nfet {z vcn p vss}      4.0  1.0  1
    mng     1  nfet {gn vcn n vss}     4.0  1.0  1
    mn2     1  nfet {n gn sn2 vss}     0.5  2.0  1
    rn2     1  res  {sn2 vss vss}      0.69 RN   -
    mn3     1  nfet {n3 gn sn3 vss}    0.5  2.0  1
    rn3     1  res  {sn3 vss vss}      0.69 RN   -
    mn3c    1  nfet {z vcn n3 vss}     4.0  1.0  1
    mrb1    1  pfet {ibm ib vdd vdd}   1.68 20.0 1
    mrb2    1  pfet {ib ib ibm vdd}    1.68 20.0 1
}
set ::x_table {
    mt1X_*  8  pfet {tX_I ib vdd vdd}  1.68 20.0 1
    mt2X_*  8  pfet {csX ib tX_I vdd}  1.68 20.0 1
    m1X     1  pfet {dX G1 csX csX}    PAIR 1.0  NF
    m2X     1  pfet {OUT G2 csX csX}   PAIR 1.0  NF
    mdX     1  nfet {dX dX sdX vss}    1.0  2.0  1
    rdX     1  res  {sdX vss vss}      0.69 RLOAD -
    mcX     1  nfet {OUT dX scX vss}   1.0  2.0  1
    rcX     1  res  {scX vss vss}      0.69 RLOAD -
}

# The expected device dict of the table, the pair and resistors from the result
proc expected_devices {r} {
    set map [list PAIR [dict get $r devices m1a w] NF [dict get $r devices m1a nf] \
        RN [dict get $r devices rn2 l] RLOAD [dict get $r devices rda l]]
    set rows $::cdu_table
    foreach tag {a b m} out {xp1 xp2 xm} g1 {z z vref} g2 {vref vref z} {
        lappend rows {*}[string map [list X $tag OUT $out G1 $g1 G2 $g2] $::x_table]
    }
    set out {}
    foreach {name count kind nets w l nf} [string map $map $rows] {
        for {set i 1} {$i <= $count} {incr i} {
            set n [string map [list * $i] $name]
            set terminals [string map [list _I _$i] $nets]
            if {$kind eq "res"} {
                lassign $terminals r0 r1 b
                dict set out $n [dict create kind res r0 $r0 r1 $r1 b $b w $w l $l]
            } else {
                lassign $terminals d g s b
                dict set out $n [dict create kind $kind d $d g $g s $s b $b w $w l $l nf $nf m 1]
            }
        }
    }
    return $out
}

proc device_errors {have want} {
    set bad {}
    dict for {n d} $want {
        if {![dict exists $have $n]} { lappend bad "$n missing"; continue }
        set h [dict get $have $n]
        if {[lsort [dict keys $h]] ne [lsort [dict keys $d]]} { lappend bad "$n has keys [dict keys $h]"; continue }
        dict for {k v} $d {
            set hv [dict get $h $k]
            if {[string is double -strict $v] ? $hv != $v : $hv ne $v} { lappend bad "$n $k = $hv, not $v" }
        }
    }
    dict for {n d} $have {
        if {![dict exists $want $n]} { lappend bad "$n is not in the design table" }
    }
    return $bad
}

test sizing-devices {every device's kind, nets, W, L and unit count against the design table} -body {
    device_errors [dict get $::r devices] [expected_devices $::r]
} -result {}

test sizing-devices-count {112 devices: 2 kc + kc + kc/kr source units, kr sink units, 2 kb tail units a transconductor} -body {
    set n 0
    foreach pattern {mcz_* mcn_* mcr_* mps_* mt1a_* mt2a_* mt1b_* mt2b_* mt1m_* mt2m_*} {
        lappend n [llength [dict keys [dict get $::r devices] $pattern]]
    }
    list {*}[lrange $n 1 end] [dict size [dict get $::r devices]]
} -result {16 8 1 8 8 8 8 8 8 8 112}

# A planted fault must show: one unit less, a length changed, one net moved.
test sizing-devices-planted {the table check names a missing unit, a changed L and a moved net} -body {
    set d [dict get $::r devices]
    dict unset d mcz_16
    dict set d mt2b_3 l 10.0
    dict set d mn3c s n
    device_errors $d [expected_devices $::r]
} -result {{mcz_16 missing} {mn3c s = n, not n3} {mt2b_3 l = 10.0, not 20.0}}

# ---- the loop lag as the sum of its terms -------------------------------------------
# Each node as C (R + 1/gm) with the tables' values, written out here with their own
# operating points. A degenerated gate loads its node with Cgg - Cgs (1 - 1/(1 + gm R)),
# since its source follows it; junctions count 0.45 fF a um of width on the node.
#   lag_n  the follower's gate gn: nfet L 2 um at VDS 0.35 V, VSB the n drop, ibc in
#          W = 0.5 um; R = (1 + gm R) / gm; C = two gates, Cgd and junctions of mng
#          (nfet L 1 um W 4 um, VDS 0.4 V, VSB 0.8 V) and of mcnc (pfet L 1 um W 2 um,
#          VSD 1.2 V), and 23 fF of wiring
#   lag_p  the common-gate input p: R = 1 / gm of mpg (nfet L 1 um W 4 um, VDS 0.6 V,
#          VSB 0.8 V, ibc); C = Cgd and junction of a pair device (pfet L 1 um, VSD
#          1.0 V), junctions of mpg and a load copy, and 45 fF of wiring
#   lag_g  the load mirror's gate: nfet L 2 um W 1 um at VDS 0.8 V, VSB the x drop,
#          the pair's half current; C = two gates, Cgd and junction of the pair, the
#          diode's junction and 33 fF of wiring; half its lag
proc lag {fp} { expr {atan(159.155e3 / $fp) * 180.0 / acos(-1)} }
proc fp {r c} { expr {1.0 / (2.0 * acos(-1) * $r * $c)} }
proc gate {op w dn} {
    set f [expr {1.0 + [dict get $op gmid] * $dn}]
    expr {([dict get $op cggw] - [dict get $op cgsw] * (1.0 - 1.0 / $f)) * $w}
}
proc lag_terms {r c} {
    set j 0.45e-15
    set ibc [dict get $r ibc_a]; set ih [dict get $r ihalf_a]; set wp [dict get $r devices m1a w]
    set dn [dict get $r drop_n_v]; set dx [dict get $r drop_x_v]
    set n [distil::tables::lookup nfet $c -L 2.0 -vds 0.35 -vsb $dn -idw [expr {$ibc / 0.5}]]
    set fo [distil::tables::lookup nfet $c -L 1.0 -vds 0.4 -vsb 0.8 -idw [expr {$ibc / 4.0}]]
    set cs [distil::tables::lookup pfet $c -L 1.0 -vds 1.2 -vsb 0 -idw [expr {$ibc / 2.0}]]
    set gm [expr {[dict get $n gmid] * $ibc}]
    set c_gn [expr {2.0 * [gate $n 0.5 $dn] + ([dict get $fo cgdw] + $j) * 4.0 + ([dict get $cs cgdw] + $j) * 2.0 + 23e-15}]
    set lag_n [lag [fp [expr {(1.0 + [dict get $n gmid] * $dn) / $gm}] $c_gn]]
    set g [distil::tables::lookup nfet $c -L 1.0 -vds 0.6 -vsb 0.8 -idw [expr {$ibc / 4.0}]]
    set p [distil::tables::lookup pfet $c -L 1.0 -vds 1.0 -vsb 0 -idw [expr {$ih / $wp}]]
    set c_p [expr {([dict get $p cgdw] + $j) * $wp + $j * (4.0 + 1.0) + 45e-15}]
    set lag_p [lag [fp [expr {1.0 / ([dict get $g gmid] * $ibc)}] $c_p]]
    set x [distil::tables::lookup nfet $c -L 2.0 -vds 0.8 -vsb $dx -idw [expr {$ih / 1.0}]]
    set gmx [expr {[dict get $x gmid] * $ih}]
    set cx [expr {2.0 * [gate $x 1.0 $dx] + ([dict get $p cgdw] + $j) * $wp + $j * 1.0 + 33e-15}]
    set lag_g [expr {0.5 * [lag [fp [expr {(1.0 + [dict get $x gmid] * $dx) / $gmx}] $cx]]}]
    return [list $lag_n $lag_p $lag_g]
}

foreach corner $::corners {
    test sizing-lag-$corner "loop lag at $corner = lag_n + lag_p + 2 lag_g, each term from the tables" -body {
        lassign [lag_terms $::r $corner] lag_n lag_p lag_g
        set ph [dict get $::r budget_tables phase]
        list [close_to [dict get $ph loop_deg $corner] [expr {$lag_n + $lag_p + 2.0 * $lag_g}]] \
            [close_to [dict get $ph gm_phase_deg $corner] $lag_g] \
            [close_to [dict get $ph alpha_phase_deg $corner] $lag_n]
    } -result {1 1 1}
}

test sizing-lag-worst {the worst loop lag is the largest of the corners', at tt_hot} -body {
    set ph [dict get $::r budget_tables phase]
    set top [tcl::mathfunc::max {*}[dict values [dict get $ph loop_deg]]]
    list [lindex [dict get $ph worst_loop] 0] [expr {[lindex [dict get $ph worst_loop] 1] == $top}]
} -result {tt_hot 1}

# The gn node at tt, worked from the tables. They give, for nfet L = 2 um, VDS = 0.35 V,
# VSB = 0.3 V, ID/W = 0.4 uA / 0.5 um = 0.8 uA/um: gm/ID = 10.1833 /V, Cgg/W =
# 5.0805 fF/um and Cgs/W = 3.5790 fF/um; Cgd/W is 0.3687 fF/um for mng and 0.2138
# fF/um for mcnc. Then gm = 4.0733 uS, 1 + gm R = 1 + 10.1833 x 0.3 = 4.0550,
# R = 4.0550 / 4.0733 uS = 0.99550 MOhm, a gate loads (5.0805 - 3.5790 x 0.75339) x
# 0.5 = 1.1921 fF, C = 2 x 1.1921 + (0.3687 + 0.45) x 4 + (0.2138 + 0.45) x 2 + 23 =
# 29.987 fF, fp = 1 / (2 pi x 0.99550 MOhm x 29.987 fF) = 5.3315 MHz and the lag at
# 159.155 kHz is atan(0.159155 / 5.3315) = 1.7102 deg.
test sizing-pole-gn {the gn node's pole and lag at tt against the hand calculation} -body {
    set n [distil::tables::lookup nfet tt -L 2.0 -vds 0.35 -vsb 0.3 -idw 0.8e-6]
    set op [distil::size::degenerated tt nfet 0.5 2.0 0.4e-6 0.3 0.35]
    list [format %.4f [dict get $n gmid]] [format %.4f [expr {[dict get $n cggw] * 1e15}]] \
        [format %.4f [expr {[dict get $n cgsw] * 1e15}]] [format %.4f [dict get $op factor]] \
        [format %.4f [expr {[dict get $op gate] * 1e15}]] \
        [format %.3f [dict get $::r budget_tables phase alpha_phase_deg tt]]
} -result {10.1833 5.0805 3.5790 4.0550 1.1921 1.710}

# The estimate against the extracted cell's testbench at every corner, within 25 %.
# The fixture holds the sign-off's figures of the last extraction.
test sizing-lag-extracted {the lag estimates of the gm and n paths against the extracted testbench, within 25 %} -body {
    set bad {}
    set n 0
    foreach line [split [distil::util::read [file join $::testdir fixtures cdta_extracted_lags.csv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line ,] row corner value
        set est [dict get $::r budget phase $row $corner]
        incr n
        if {abs($est / $value - 1) > 0.25} { lappend bad [format "%s at %s: %.3f against %.3f" $row $corner $est $value] }
    }
    list $n $bad
} -result {14 {}}

# ---- the mismatch budget ------------------------------------------------------------
# The n input's mirror worked out, mirror_sigma nfet 0.5 2.0 {gm/ID 10.1833, 1 + gm R
# 4.0550, slope 0.55460} 237.75 with the tables' A_VT = 13.23 mV um and A_beta =
# 0.1305 % um. The slope is 1 + ln(9.76008 / 10.1833) / ln(1.1), from gm/ID at 1.1 ID.
#   sigma VT = 13.23 mV / sqrt(0.5 x 2.0) = 13.23 mV, sigma beta = 0.1305 %
#   device   = hypot(0.55460 x 10.1833 x 0.01323 / 4.0550, 0.001305) / 4.0550 = 0.0045555
#   resistor = sqrt(2) x 0.0464 / sqrt(0.69 x 237.75) x 3.0550 / 4.0550 = 0.0038598
#   sigma    = hypot(0.0045555, 0.0038598) = 0.0059708
test sizing-mismatch-mirror {one degenerated mirror's sigma against the hand value 0.0059708} -body {
    set pel [distil::tables::pelgrom nfet]
    set op [distil::size::degenerated tt nfet 0.5 2.0 0.4e-6 0.3 0.35]
    list [dict get $pel avt_mv_um] [dict get $pel abeta_pct_um] [format %.5f [dict get $op slope]] \
        [format %.5g [distil::size::mirror_sigma nfet 0.5 2.0 {gmid 10.1833 factor 4.0550 slope 0.55460} 237.75]]
} -result {13.23 0.1305 0.55460 0.0059708}

test sizing-mismatch-an {alpha_n_sigma of the budget is the n mirror's sigma at its operating point} -body {
    set op [distil::size::degenerated tt nfet 0.5 2.0 0.4e-6 0.3 0.35]
    close_to [dict get $::r budget_tables mismatch alpha_n_sigma] [distil::size::mirror_sigma nfet 0.5 2.0 $op 237.75]
} -result 1

test sizing-mismatch-x {x_copy_sigma is half the load mirror's sigma at its operating point} -body {
    set ih [dict get $::r ihalf_a]
    set op [distil::size::degenerated tt nfet 1.0 2.0 $ih 0.15 0.8]
    close_to [dict get $::r budget_tables mismatch x_copy_sigma] [expr {0.5 * [distil::size::mirror_sigma nfet 1.0 2.0 $op 93.43]}]
} -result 1

test sizing-mismatch-f0 {f0_sigma_cells = 0.5 sqrt(an^2 + 2 gm^2), gm = hypot(x copy, tail)} -body {
    set m [dict get $::r budget_tables mismatch]
    set gm [expr {hypot([dict get $m x_copy_sigma], [dict get $m tail_sigma])}]
    list [close_to [dict get $m gm_sigma] $gm] \
        [close_to [dict get $m f0_sigma_cells] [expr {0.5 * sqrt([dict get $m alpha_n_sigma] ** 2 + 2.0 * $gm ** 2)}]]
} -result {1 1}

cleanupTests
