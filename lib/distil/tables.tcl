# gm/ID tables: ngspice sweeps of the two 5 V devices at every corner of the
# specification, the unit values of res_xhigh_po and cap_mim_m3_1 there, and the
# Pelgrom coefficients of both devices at tt; a loader and lookups on the result.
#
# Sweep: one deck per (device, corner) with every length as its own instance on
# shared gate, drain and body nodes (each drain through its own 0 V ammeter), a DC
# sweep of VGS inside .control for each (VDS, VSB) pair, written with wrdata. The
# pfet is driven with negative gate, drain and positive body voltages and stored as
# magnitudes (|VSG|, |VSD|, |VBS|, |ID|, |VT|) so that one lookup serves both.
#
# ID is the drain terminal current, so the drain junction leakage is in it: that is
# the floor that bends gm/ID down at the lowest current densities. gm, gds and the
# capacitances are the model's operating-point values. @m[cgg] leaves out the
# overlap capacitances (cgso, cgdo); the table adds them, so Cgg/W is the gate
# capacitance a circuit sees (at L = 4 um, tt, VGS = 2 V: 43.1 fF intrinsic, 46.3 fF
# from the gate current of an AC run, 46.3 fF with the overlaps added).
#
# The kit's bins end at L = 20.2 um, so a longer device is a stack of equal segments
# in series with one gate (L = 32 um: two 16 um devices). For a stack gm is
# ID * dln(ID)/dVGS from the sweep, gds is from two copies at VDS -/+ 5 mV, VT is
# that of the segment at the source, and Cgg is the segments' sum corrected for the
# internal node following the gate (without it, 6 to 17 % above an AC run);
# Cgd is the top segment's, the rest counts as Cgs.
namespace eval ::distil::tables {
    variable models {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    variable lengths {0.5 1 2 4 8 16 32}
    variable vds_grid {0.1 0.2 0.3 0.5 0.8 1.1 1.5 2.0 2.5 3.3}
    variable vsb_grid {0 0.35 0.7 1.2 1.8}
    variable vgs_step 0.01
    variable vgs_max 3.3
    variable width 5
    # longest segment the kit's bins model (lmax = 20.2 um)
    variable lbin 20.2
    # drain step of the stack copies that give gds by central difference, V
    variable dvds 0.005
    variable columns {l_um vds_v vsb_v vgs_v idw_a_per_um gmid_per_v gdsid_per_v vt_v cggw_f_per_um cgsw_f_per_um cgdw_f_per_um}
    variable keys {l vds vsb vgs idw gmid gdsid vt cggw cgsw cgdw}
    # resistor: the two drawn widths, two lengths each (um); capacitor: two squares (um)
    variable res_widths {0.69 1.41}
    variable res_lengths {10 40}
    variable cap_sides {10 30}
    # mismatch: pairs in the linear region (|VDS| = 0.1 V), ID at two gate voltages
    # about 0.5 and 1 V above VT at tt (0.81 V nfet, 0.97 V pfet at L = 1 um);
    # sizes W/L in um
    variable mm_pairs 40
    variable mm_sizes {{2 1} {8 4}}
    variable mm_seed 7
    variable mm_vds 0.1
    variable mm_vgs {nfet {1.3 1.8} pfet {1.5 2.0}}
    # the offset in sqrt(phi2 + VSB) that makes the kit's VT(VSB) linear, V: fitted
    # on L = 1 and 4 um at tt, tt_hot and tt_cold (leave-one-out error of VT at
    # VSB = 0.35, 0.7, 1.2 V within 1 mV for the nfet, 1.3 mV for the pfet)
    variable phi2 {nfet 0.65 pfet 0.95}
    variable T
    array set T {}
    # decoded columns, see col
    variable D
    array set D {}
}
namespace eval ::distil::cli {}

proc ::distil::tables::default_dir {} { return [file join $::distil::root build tables] }

proc ::distil::tables::model {dev} {
    variable models
    if {![dict exists $models $dev]} {
        error "tables: device '$dev' is not nfet or pfet"
    }
    return [dict get $models $dev]
}

# +1 for the nfet, -1 for the pfet: the sign that turns magnitudes into node voltages.
proc ::distil::tables::sign {dev} { return [expr {[model $dev] eq [dict get $::distil::tables::models nfet] ? 1 : -1}] }

proc ::distil::tables::v {x} {
    if {$x == 0} { return 0 }
    return [::distil::util::num $x]
}

# Segments of a length: the fewest equal pieces no longer than the kit's last bin.
proc ::distil::tables::segments {l} {
    variable lbin
    return [expr {int(ceil($l / $lbin - 1e-9))}]
}

# ---------------------------------------------------------------- decks

# The vectors one length contributes to a block of wrdata, in the order the parser
# expects; pre is the instance name prefix.
proc ::distil::tables::fet_vectors {dev k l} {
    set m [model $dev]
    set n [segments $l]
    if {$n == 1} {
        set out [list i(vm$k)]
        foreach p {gm gds vth cgg cgs cgd cgso cgdo} { lappend out "@m.xm$k.m$m\[$p\]" }
        return $out
    }
    set out [list i(vm$k) i(vm${k}p) i(vm${k}n) "@m.xm${k}_1.m$m\[vth\]"]
    for {set j 1} {$j <= $n} {incr j} {
        foreach p {cgg cgs cgd cgso cgdo} { lappend out "@m.xm${k}_$j.m$m\[$p\]" }
    }
    for {set j 1} {$j < $n} {incr j} { lappend out "v(n${k}_$j)" }
    return $out
}

proc ::distil::tables::fet_deck {dev corner rundir} {
    variable lengths; variable vds_grid; variable vsb_grid; variable vgs_step
    variable vgs_max; variable width; variable dvds
    set m [model $dev]
    set s [sign $dev]
    set d "* gm/ID sweep of $m (w = $width um, nf = 1) at corner $corner\n"
    append d "* generated by distil::tables::fet_deck (lib/distil/tables.tcl)\n"
    append d [::distil::corners::header $corner]
    append d "vg g 0 0\nvd d 0 0\nvb b 0 0\n"
    set k 0
    foreach l $lengths {
        incr k
        set n [segments $l]
        if {$n == 1} {
            append d "vm$k d d$k 0\nxm$k d$k g 0 b $m w=$width l=[v $l] nf=1 m=1\n"
            continue
        }
        set ls [v [expr {double($l) / $n}]]
        append d "* L = $l um as $n segments of $ls um in series (the kit's bins end at 20.2 um)\n"
        foreach c {"" p n} off [list 0 [expr {-$s * $dvds}] [expr {$s * $dvds}]] {
            # V(d) - V(dk) = off, so the copy p sits at |VDS| + dvds and n at |VDS| - dvds
            append d "vm$k$c d d$k$c [v $off]\n"
            set below 0
            for {set j 1} {$j <= $n} {incr j} {
                set name [expr {$c eq "" ? "xm${k}_$j" : "xm${k}${c}_$j"}]
                set top [expr {$j == $n ? "d$k$c" : "n$k${c}_$j"}]
                append d "$name $top g $below b $m w=$width l=$ls nf=1 m=1\n"
                set below $top
            }
        }
    }
    set vecs {}
    set k 0
    foreach l $lengths { incr k; lappend vecs {*}[fet_vectors $dev $k $l] }
    append d ".control\n"
    append d "save [join $vecs { }]\n"
    append d "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    set i 0
    foreach vds $vds_grid {
        foreach vsb $vsb_grid {
            set out [file join $rundir block_$i.txt]
            append d "alter vd dc = [v [expr {$s * $vds}]]\n"
            append d "alter vb dc = [v [expr {-$s * $vsb}]]\n"
            append d "dc vg 0 [v [expr {$s * $vgs_max}]] [v [expr {$s * $vgs_step}]]\n"
            append d "wrdata $out [join $vecs { }]\n"
            incr i
        }
    }
    append d "echo sweep_done = 1\n.endc\n.end\n"
    return $d
}

# Resistors at two lengths for each width (0.1 V across, substrate on the low end, so
# the voltage and substrate coefficients stay out of the unit value), capacitors as
# two squares, read by an AC run at 1 MHz.
proc ::distil::tables::passive_deck {corner} {
    variable res_widths; variable res_lengths; variable cap_sides
    set d "* unit values of res_xhigh_po and cap_mim_m3_1 at corner $corner\n"
    append d "* generated by distil::tables::passive_deck (lib/distil/tables.tcl)\n"
    append d [::distil::corners::header $corner]
    append d "vr r 0 0.1\n"
    set prints {}
    foreach w $res_widths {
        set tag [string map {. p} [format %.2f $w]]
        foreach l $res_lengths {
            append d "vmr_${tag}_$l r r_${tag}_$l 0\n"
            append d "xr_${tag}_$l r_${tag}_$l 0 0 sky130_fd_pr__res_xhigh_po_$tag l=[v $l] mult=1\n"
            lappend prints "let r_${tag}_$l = 0.1/i(vmr_${tag}_$l)" "print r_${tag}_$l"
        }
    }
    set aprints {}
    foreach a $cap_sides {
        append d "vc$a c$a 0 dc 0 ac 1\nxc$a c$a 0 sky130_fd_pr__cap_mim_m3_1 w=[v $a] l=[v $a] mult=1\n"
        lappend aprints "let c_$a = -imag(i(vc$a))/(2*pi*1e6)" "print c_$a"
    }
    append d ".control\nop\n[join $prints \n]\nac lin 1 1e6 1e6\n[join $aprints \n]\n.endc\n.end\n"
    return $d
}

# Pairs of each device at two sizes under the kit's mismatch section; every
# instance draws its own AGAUSS deviates, and the seed fixes them.
proc ::distil::tables::mismatch_deck {rundir seed} {
    variable mm_pairs; variable mm_sizes; variable mm_vds; variable mm_vgs
    set d "* Pelgrom pairs of both 5 V devices at tt with the kit's mismatch models, seed $seed\n"
    append d "* generated by distil::tables::mismatch_deck (lib/distil/tables.tcl)\n"
    append d [::distil::corners::header tt 1 $seed]
    set vecs {}
    foreach dev {nfet pfet} {
        set m [model $dev]; set s [sign $dev]
        append d "vg$dev g$dev 0 0\nvd$dev d$dev 0 [v [expr {$s * $mm_vds}]]\n"
        set z 0
        foreach size $mm_sizes {
            lassign $size w l
            for {set p 1} {$p <= $mm_pairs} {incr p} {
                foreach side {a b} {
                    set name ${dev}_${z}_${p}$side
                    append d "vm$name d$dev dd$name 0\n"
                    append d "xm$name dd$name g$dev 0 0 $m w=[v $w] l=[v $l] nf=1 m=1\n"
                    lappend vecs i(vm$name) "@m.xm$name.m$m\[vth\]" "@m.xm$name.m$m\[gm\]"
                }
            }
            incr z
        }
    }
    append d ".control\nsave [join $vecs { }]\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    foreach j {0 1} {
        append d "alter vgnfet dc = [v [lindex [dict get $mm_vgs nfet] $j]]\n"
        append d "alter vgpfet dc = [v [expr {-[lindex [dict get $mm_vgs pfet] $j]}]]\n"
        append d "op\nwrdata [file join $rundir point_$j.txt] [join $vecs { }]\n"
    }
    append d "echo sweep_done = 1\n.endc\n.end\n"
    return $d
}

# ---------------------------------------------------------------- raw results

# A wrdata file written with wr_singlescale and wr_vecnames: a dict with the names
# and the rows. The count of columns must be the scale plus the vectors asked for.
proc ::distil::tables::read_wrdata {path nvec} {
    set text [::distil::util::read $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} { error "tables: $path holds no data rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != $nvec + 1} {
        error "tables: $path has [llength $names] columns, expected [expr {$nvec + 1}]"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[catch {llength $line} c] || $c != $nvec + 1} {
            error "tables: $path line $n is not [expr {$nvec + 1}] numbers"
        }
        foreach x $line {
            if {![string is double -strict $x] || [string is alpha [string index $x end]]} {
                error "tables: $path line $n has '$x' where a number belongs"
            }
        }
        lappend rows $line
    }
    return [dict create names $names rows $rows]
}

# One block of a fet sweep into table rows for every length.
proc ::distil::tables::block_rows {dev raw vds vsb} {
    variable lengths; variable width; variable dvds
    set s [sign $dev]
    set rows [dict get $raw rows]
    set out {}
    set col 1
    foreach l $lengths {
        set n [segments $l]
        if {$n == 1} {
            foreach r $rows {
                set vgs [expr {abs([lindex $r 0])}]
                lassign [lrange $r $col [expr {$col + 8}]] i gm gds vth cgg cgs cgd cgso cgdo
                set id [expr {$s * $i}]
                if {$id <= 0} {
                    error "tables: $dev L=$l vds=$vds vsb=$vsb vgs=$vgs: drain current $id A is not positive"
                }
                lappend out [list $l $vds $vsb $vgs [expr {$id / $width}] [expr {$gm / $id}] \
                    [expr {$gds / $id}] [expr {abs($vth)}] [expr {($cgg + $cgso + $cgdo) / $width}] \
                    [expr {(-$cgs + $cgso) / $width}] [expr {(-$cgd + $cgdo) / $width}]]
            }
            incr col 9
            continue
        }
        set np [llength $rows]
        set ids {}; set gdss {}
        foreach r $rows {
            lassign [lrange $r $col [expr {$col + 2}]] i ip in
            set id [expr {$s * $i}]
            if {$id <= 0} { error "tables: $dev L=$l vds=$vds vsb=$vsb: stack drain current $id A is not positive" }
            lappend ids $id
            lappend gdss [expr {$s * ($ip - $in) / (2 * $dvds)}]
        }
        for {set p 0} {$p < $np} {incr p} {
            set r [lindex $rows $p]
            set vgs [expr {abs([lindex $r 0])}]
            # d ln(ID)/dVGS: central inside the sweep, one-sided at its ends
            set a [expr {$p == 0 ? 0 : $p - 1}]
            set b [expr {$p == $np - 1 ? $p : $p + 1}]
            set va [expr {abs([lindex $rows $a 0])}]; set vb [expr {abs([lindex $rows $b 0])}]
            set gmid [expr {(log([lindex $ids $b]) - log([lindex $ids $a])) / ($vb - $va)}]
            set id [lindex $ids $p]
            set vth [lindex $r [expr {$col + 3}]]
            set cg 0.0; set cs 0.0; set cd 0.0
            for {set j 1} {$j <= $n} {incr j} {
                set c0 [expr {$col + 4 + 5 * ($j - 1)}]
                lassign [lrange $r $c0 [expr {$c0 + 4}]] cgg cgs cgd cgso cgdo
                set cg [expr {$cg + $cgg + $cgso + $cgdo}]
                set cs [expr {$cs - $cgs + $cgso}]
                if {$j == $n} {
                    set cd [expr {-$cgd + $cgdo}]
                } else {
                    set cs [expr {$cs - $cgd + $cgdo}]
                }
            }
            # the internal nodes follow the gate: Cgg = sum of the segments' Cgg +
            # sum over nodes of dQg/dVn dVn/dVg, with dQg/dVn = (cgd - cgdo) of the
            # segment below plus (cgs - cgso) of the one above (the model's cgs and
            # cgd are dQg/dV, negative); the same charge leaves the Cgs share
            for {set j 1} {$j < $n} {incr j} {
                set cb [expr {$col + 4 + 5 * ($j - 1)}]
                set ca [expr {$cb + 5}]
                set dq [expr {[lindex $r [expr {$cb + 2}]] - [lindex $r [expr {$cb + 4}]] + [lindex $r [expr {$ca + 1}]] - [lindex $r [expr {$ca + 3}]]}]
                set cn [expr {$col + 4 + 5 * $n + $j - 1}]
                set dvn [expr {double([lindex $rows $b $cn] - [lindex $rows $a $cn]) / ([lindex $rows $b 0] - [lindex $rows $a 0])}]
                set cg [expr {$cg + $dq * $dvn}]
                set cs [expr {$cs + $dq * $dvn}]
            }
            lappend out [list $l $vds $vsb $vgs [expr {$id / $width}] $gmid \
                [expr {[lindex $gdss $p] / $id}] [expr {abs($vth)}] [expr {$cg / $width}] \
                [expr {$cs / $width}] [expr {$cd / $width}]]
        }
        incr col [expr {4 + 5 * $n + $n - 1}]
    }
    return $out
}

proc ::distil::tables::write_atomic {path text} {
    ::distil::util::write $path.tmp $text
    file rename -force $path.tmp $path
    return $path
}

proc ::distil::tables::generator_line {what corner run} {
    variable width
    set c [::distil::corners::get $corner]
    return "# generated by distil::tables::build (lib/distil/tables.tcl): $what, corner $corner (process [dict get $c process], [dict get $c temp] C), kit sky130A, run $run"
}

proc ::distil::tables::fet_table {dev corner rundir run} {
    variable lengths; variable vds_grid; variable vsb_grid; variable columns; variable width
    set byblock {}
    set i 0
    set nvec 0
    set k 0
    foreach l $lengths { incr k; incr nvec [llength [fet_vectors $dev $k $l]] }
    foreach vds $vds_grid {
        foreach vsb $vsb_grid {
            set raw [read_wrdata [file join $rundir block_$i.txt] $nvec]
            dict set byblock $vds,$vsb [block_rows $dev $raw $vds $vsb]
            incr i
        }
    }
    set text "[generator_line "[model $dev] w = $width um nf = 1, magnitudes (pfet: |VSG| |VSD| |VBS|), Cgg Cgs Cgd with overlaps, L = 32 um as 2 x 16 um in series" $corner $run]\n"
    append text "[join $columns { }]\n"
    # rows ordered by L, then VDS, then VSB, then VGS
    foreach l $lengths {
        foreach vds $vds_grid {
            foreach vsb $vsb_grid {
                foreach r [dict get $byblock $vds,$vsb] {
                    if {[lindex $r 0] != $l} { continue }
                    set f {}
                    foreach x $r { lappend f [format %.7g $x] }
                    append text "[join $f { }]\n"
                }
            }
        }
    }
    return $text
}

proc ::distil::tables::passive_values {corner log run} {
    variable res_widths; variable res_lengths; variable cap_sides
    set vals [::distil::util::values [::distil::util::read $log]]
    set text "[generator_line "res_xhigh_po unit values from two lengths (0.1 V across), cap_mim_m3_1 from two squares at 1 MHz" $corner $run]\n"
    lassign $res_lengths l1 l2
    foreach w $res_widths {
        set tag [string map {. p} [format %.2f $w]]
        foreach l $res_lengths {
            if {![dict exists $vals r_${tag}_$l]} { error "tables: $log has no r_${tag}_$l" }
        }
        set r1 [dict get $vals r_${tag}_$l1]; set r2 [dict get $vals r_${tag}_$l2]
        # R = 2 Rend + Rsq L / W with the drawn W and L
        set rsq [expr {$w * ($r2 - $r1) / ($l2 - $l1)}]
        set rend [expr {($r1 - $rsq * $l1 / $w) / 2.0}]
        append text "res_rsq_w${tag}_ohm = [format %.6g $rsq]\n"
        append text "res_rend_w${tag}_ohm = [format %.6g $rend]\n"
        foreach l $res_lengths { append text "res_w${tag}_l${l}_ohm = [format %.6g [dict get $vals r_${tag}_$l]]\n" }
    }
    lassign $cap_sides a1 a2
    foreach a $cap_sides {
        if {![dict exists $vals c_$a]} { error "tables: $log has no c_$a" }
    }
    set c1 [expr {[dict get $vals c_$a1] * 1e15}]; set c2 [expr {[dict get $vals c_$a2] * 1e15}]
    # C = Ca a^2 + Cp 4a for the two squares
    set det [expr {double($a1) * $a1 * 4 * $a2 - double($a2) * $a2 * 4 * $a1}]
    set ca [expr {($c1 * 4 * $a2 - $c2 * 4 * $a1) / $det}]
    set cp [expr {($a1 * $a1 * $c2 - $a2 * $a2 * $c1) / $det}]
    append text "cap_ca_ff_per_um2 = [format %.6g $ca]\n"
    append text "cap_cp_ff_per_um = [format %.6g $cp]\n"
    append text "cap_${a1}x${a1}_ff = [format %.6g $c1]\n"
    append text "cap_${a2}x${a2}_ff = [format %.6g $c2]\n"
    return $text
}

proc ::distil::tables::stddev {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}

# Pelgrom coefficients of a pair, sigma(dP) = A / sqrt(W L) with drawn W and L.
# dVT is the difference of the model's own thresholds (@m[vth]); the kit varies
# only delvto of these devices (sw_mm_vth0, 8.2 mV um for the nfet and 12 mV um for
# the pfet a device, so 11.6 and 17.0 mV um a pair). The current factor's mismatch
# is what is left of the current difference once the threshold is taken out,
# dbeta/beta = dID/ID + (gm/ID) dVT, at the higher gate voltage. Beside them, the
# threshold a measurement would extrapolate from the two linear-region points
# (ID = beta (VGS - VT - VDS/2) VDS): mobility degradation makes that one larger.
proc ::distil::tables::mismatch_values {rundir run seed} {
    variable mm_pairs; variable mm_sizes; variable mm_vds; variable mm_vgs
    set nvec [expr {6 * $mm_pairs * [llength $mm_sizes] * 2}]
    set p0 [lindex [dict get [read_wrdata [file join $rundir point_0.txt] $nvec] rows] 0]
    set p1 [lindex [dict get [read_wrdata [file join $rundir point_1.txt] $nvec] rows] 0]
    set text "[generator_line "Pelgrom coefficients of pairs, sigma(dP) = A/sqrt(W L), $mm_pairs pairs a size, kit section tt_mm, seed $seed, linear region |VDS| = $mm_vds V" tt $run]\n"
    set col 1
    foreach dev {nfet pfet} {
        set s [sign $dev]
        lassign [dict get $mm_vgs $dev] g0 g1
        set sum {avt 0.0 abeta 0.0 avtx 0.0}
        foreach size $mm_sizes {
            lassign $size w l
            set dvt {}; set db {}; set dvtx {}
            for {set p 1} {$p <= $mm_pairs} {incr p} {
                set vtx {}; set vth {}; set id {}; set gmid {}
                foreach side {a b} {
                    set i0 [expr {$s * [lindex $p0 $col]}]
                    set i1 [expr {$s * [lindex $p1 $col]}]
                    if {!($i0 > 0 && $i1 > $i0)} { error "tables: pelgrom pair $dev $w/$l $p$side: currents $i0, $i1 A do not rise with the gate" }
                    lappend vth [expr {abs([lindex $p1 [expr {$col + 1}]])}]
                    lappend id $i1
                    lappend gmid [expr {[lindex $p1 [expr {$col + 2}]] / $i1}]
                    set k [expr {($i1 - $i0) / ($g1 - $g0)}]
                    lappend vtx [expr {$g0 - $i0 / $k - $mm_vds / 2.0}]
                    incr col 3
                }
                set d [expr {[lindex $vth 0] - [lindex $vth 1]}]
                lappend dvt $d
                lappend dvtx [expr {[lindex $vtx 0] - [lindex $vtx 1]}]
                set di [expr {2 * ([lindex $id 0] - [lindex $id 1]) / ([lindex $id 0] + [lindex $id 1])}]
                lappend db [expr {$di + ([lindex $gmid 0] + [lindex $gmid 1]) / 2.0 * $d}]
            }
            set rt [expr {sqrt($w * $l)}]
            set svt [expr {[stddev $dvt] * 1e3}]
            set sb [expr {[stddev $db] * 100}]
            set svtx [expr {[stddev $dvtx] * 1e3}]
            set tag w${w}_l$l
            append text "${dev}_${tag}_sigma_dvt_mv = [format %.4g $svt]\n"
            append text "${dev}_${tag}_sigma_dbeta_pct = [format %.4g $sb]\n"
            append text "${dev}_${tag}_sigma_dvt_extrapolated_mv = [format %.4g $svtx]\n"
            dict set sum avt [expr {[dict get $sum avt] + ($svt * $rt) ** 2}]
            dict set sum abeta [expr {[dict get $sum abeta] + ($sb * $rt) ** 2}]
            dict set sum avtx [expr {[dict get $sum avtx] + ($svtx * $rt) ** 2}]
        }
        # pooled over the sizes: A^2 = mean of sigma^2 W L
        set n [llength $mm_sizes]
        append text "${dev}_avt_mv_um = [format %.4g [expr {sqrt([dict get $sum avt] / $n)}]]\n"
        append text "${dev}_abeta_pct_um = [format %.4g [expr {sqrt([dict get $sum abeta] / $n)}]]\n"
        append text "${dev}_avt_extrapolated_mv_um = [format %.4g [expr {sqrt([dict get $sum avtx] / $n)}]]\n"
    }
    return $text
}

# ---------------------------------------------------------------- build

proc ::distil::tables::check_log {log} {
    if {![file exists $log]} { error "tables: ngspice left no log $log" }
    set text [::distil::util::read $log]
    set bad [::distil::util::spice_errors $text]
    if {[llength $bad]} { error "tables: $log: [lindex $bad 0]" }
    return $text
}

# One job of the build, run in its own tclsh by the pool: the deck through ngspice
# (one thread), then its table or values file. A failure prints one line and exits 1.
proc ::distil::tables::work {kind dev corner rd dir run seed} {
    set deck [lindex [glob -directory $rd *.spice] 0]
    set log [file rootname $deck].log
    ::distil::util::ngspice $deck $log
    set text [check_log $log]
    if {$kind ne "passives" && ![regexp -line {^sweep_done = 1} $text]} {
        error "tables: $deck stopped before its last sweep"
    }
    switch $kind {
        fet {
            set path [write_atomic [file join $dir ${dev}_$corner.tab] [fet_table $dev $corner $rd $run]]
            foreach f [glob -nocomplain -directory $rd block_*.txt] { file delete $f }
        }
        passives { set path [write_atomic [file join $dir passives_$corner.txt] [passive_values $corner $log $run]] }
        pelgrom  { set path [write_atomic [file join $dir pelgrom.txt] [mismatch_values $rd $run $seed]] }
    }
    return $path
}

# build ?-jobs N? ?-corners {names}? ?-dir DIR? ?-seed N?
proc ::distil::tables::build {args} {
    if {[llength $args] % 2} { error "tables: option '[lindex $args end]' has no value" }
    set opts [dict create -jobs 3 -corners {} -dir [default_dir] -seed $::distil::tables::mm_seed]
    foreach {k val} $args {
        if {![dict exists $opts $k]} { error "tables: unknown option '$k' (-jobs -corners -dir -seed)" }
        dict set opts $k $val
    }
    set jobs [dict get $opts -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "tables: -jobs '$jobs' is not a positive count" }
    set seed [dict get $opts -seed]
    if {![string is integer -strict $seed]} { error "tables: -seed '$seed' is not an integer" }
    set corners [dict get $opts -corners]
    if {[llength $corners] == 0} { set corners [::distil::corners::names] }
    foreach c $corners { ::distil::corners::get $c }
    ::distil::util::kit_path sky130A
    set dir [file normalize [dict get $opts -dir]]
    set t0 [clock milliseconds]
    set run "[clock format [clock seconds] -format %Y%m%dT%H%M%S -gmt 1]Z"
    # one run folder a job; the sweeps first, as they take longest
    set work {}
    foreach c $corners {
        foreach dev {nfet pfet} {
            set rd [file join $dir run ${dev}_$c]
            file delete -force $rd; file mkdir $rd
            ::distil::util::write [file join $rd sweep.spice] [fet_deck $dev $c $rd]
            lappend work [list fet $dev $c $rd]
        }
    }
    foreach c $corners {
        set rd [file join $dir run passives_$c]
        file delete -force $rd; file mkdir $rd
        ::distil::util::write [file join $rd passives.spice] [passive_deck $c]
        lappend work [list passives {} $c $rd]
    }
    if {"tt" in $corners} {
        set rd [file join $dir run pelgrom]
        file delete -force $rd; file mkdir $rd
        ::distil::util::write [file join $rd pelgrom.spice] [mismatch_deck $rd $seed]
        lappend work [list pelgrom {} tt $rd]
    }
    set cmds {}
    set lib [file dirname $::distil::libdir]
    foreach wk $work {
        lassign $wk kind dev c rd
        set script [file join $rd worker.tcl]
        ::distil::util::write $script [join [list \
            "# generated by distil::tables::build (lib/distil/tables.tcl): one job of the table build" \
            [list lappend auto_path $lib] \
            "package require distil" \
            "if {\[catch {::distil::tables::work [list $kind $dev $c $rd $dir $run $seed]} msg\]} { puts \$msg; exit 1 }" \
            "puts \"wrote = \$msg\"" ""] \n]
        lappend cmds [list [info nameofexecutable] $script]
    }
    set results [::distil::util::pool $cmds $jobs]
    set out {}
    set bad {}
    foreach wk $work res $results {
        lassign $res rc msg
        if {$rc != 0 || ![regexp -line {^wrote = (.*)$} $msg -> path]} {
            lappend bad "[lindex [split [string trim $msg] \n] 0] ([lindex $wk 0] [lindex $wk 1] [lindex $wk 2], exit $rc)"
            continue
        }
        lappend out $path
    }
    if {[llength $bad]} { error "[lindex $bad 0][expr {[llength $bad] > 1 ? " (and [expr {[llength $bad] - 1}] more failed jobs)" : ""}]" }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [dict create files $out tables_s $secs runs [llength $cmds] jobs $jobs]
}

proc ::distil::cli::tables {args} {
    set r [::distil::tables::build {*}$args]
    puts "tables_files = [llength [dict get $r files]]"
    puts "tables_runs = [dict get $r runs]"
    puts "tables_jobs = [dict get $r jobs]"
    puts "tables_s = [format %.1f [dict get $r tables_s]]"
}

# ---------------------------------------------------------------- loader

# The file line of the i-th data row of a curve whose first row is on line first
# (comment lines inside a curve counted).
proc ::distil::tables::line_of {text first i} {
    set lines [split $text \n]
    set n $first
    set k 0
    while {$k < $i} {
        set line [lindex $lines $n]
        incr n
        if {[string index $line 0] ne "#" && [string trim $line] ne ""} { incr k }
    }
    while {[string index [lindex $lines [expr {$n - 1}]] 0] eq "#"} { incr n }
    return $n
}

# A table file into T: per (L, VDS, VSB) curve, one column of doubles along VGS
# (kept as binary, 8 bytes a value: a table as Tcl lists takes 150 MB), under the
# prefix "PATH,L VDS VSB". The grid must be complete and every curve must share
# the VGS points; a line that is not eleven finite numbers stops the load with its
# number. The file is read again when its time stamp changes.
proc ::distil::tables::load {dev corner {dir ""}} {
    variable T; variable columns; variable keys
    model $dev
    ::distil::corners::get $corner
    if {$dir eq ""} { set dir [default_dir] }
    set path [file normalize [file join $dir ${dev}_$corner.tab]]
    set key $path
    if {![file exists $path]} { error "tables: $path is missing (make tables builds it)" }
    set mtime [file mtime $path]
    if {[info exists T($key,mtime)] && $T($key,mtime) == $mtime} { return $key }
    set pat "[string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $key],*"
    array unset T $pat
    variable D
    array unset D $pat
    set f [open $path r]
    set text [read $f]
    close $f
    set n 0
    set seen 0
    set curves {}
    set cur ""
    # rows come curve by curve; each curve's columns gather in C(curve,column)
    foreach line [split $text \n] {
        incr n
        set c0 [string index $line 0]
        if {$c0 eq "#" || $c0 eq "" || ([string is space $c0] && [string trim $line] eq "")} { continue }
        if {!$seen} {
            if {[regexp -all -inline {\S+} $line] ne $columns} {
                error "tables: $path line $n is not the column line '[join $columns { }]'"
            }
            set seen 1
            continue
        }
        # letters other than the exponent's (nan, inf) and exponents of 1e100 and
        # more are no finite number this table can hold
        if {[regexp {[^-+0-9.eE \t\r]|[eE]\+?0*[1-9][0-9][0-9]} $line] || [catch {llength $line} c] || $c != 11} {
            error "tables: $path line $n is not 11 numbers: [string range $line 0 60]"
        }
        lassign $line l vds vsb vgs idw gmid gdsid vt cggw cgsw cgdw
        if {"$l $vds $vsb" ne $cur} {
            set cur "$l $vds $vsb"
            if {[dict exists $curves $cur]} {
                error "tables: $path line $n starts the curve L=$l VDS=$vds VSB=$vsb a second time (a curve's rows must be together)"
            }
            dict set curves $cur $n
        }
        lappend C($cur,vgs) $vgs
        lappend C($cur,idw) $idw
        lappend C($cur,gmid) $gmid
        lappend C($cur,gdsid) $gdsid
        lappend C($cur,vt) $vt
        lappend C($cur,cggw) $cggw
        lappend C($cur,cgsw) $cgsw
        lappend C($cur,cgdw) $cgdw
    }
    if {!$seen} { error "tables: $path has no column line" }
    if {[dict size $curves] == 0} { error "tables: $path has no data line" }
    set ls {}; set vdss {}; set vsbs {}
    foreach ck [dict keys $curves] {
        lassign $ck l vds vsb
        if {$l ni $ls} { lappend ls $l }
        if {$vds ni $vdss} { lappend vdss $vds }
        if {$vsb ni $vsbs} { lappend vsbs $vsb }
    }
    set ls [lsort -real $ls]; set vdss [lsort -real $vdss]; set vsbs [lsort -real $vsbs]
    set first [lindex [dict keys $curves] 0]
    set vgs $C($first,vgs)
    if {[llength $vgs] < 3} { error "tables: $path: the curve at L VDS VSB = $first has fewer than 3 VGS points" }
    for {set i 1} {$i < [llength $vgs]} {incr i} {
        if {!([lindex $vgs $i] > [lindex $vgs [expr {$i - 1}]])} {
            error "tables: $path line [expr {[dict get $curves $first] + $i}]: VGS does not rise along the curve L VDS VSB = $first"
        }
    }
    foreach l $ls {
        foreach vds $vdss {
            foreach vsb $vsbs {
                set ck "$l $vds $vsb"
                if {![dict exists $curves $ck]} {
                    error "tables: $path has no curve at L=$l VDS=$vds VSB=$vsb (the grid is incomplete)"
                }
                if {$C($ck,vgs) ne $vgs} {
                    error "tables: $path: the curve from line [dict get $curves $ck] (L=$l VDS=$vds VSB=$vsb) has other VGS points than the first ([llength $C($ck,vgs)] against [llength $vgs])"
                }
                # a token that is no number stops with the line it sits on
                set first [dict get $curves $ck]
                foreach k {vgs idw gmid gdsid vt cggw cgsw cgdw} {
                    if {[catch {binary format d* $C($ck,$k)} bin]} {
                        set i 0
                        foreach x $C($ck,$k) {
                            if {![string is double -strict $x]} break
                            incr i
                        }
                        error "tables: $path line [line_of $text $first $i] has $k '[lindex $C($ck,$k) $i]', not a number"
                    }
                    set T($key,$ck,$k) $bin
                }
                if {!([tcl::mathfunc::min {*}$C($ck,idw)] > 0)} {
                    set i [lsearch -exact [lmap x $C($ck,idw) {expr {$x > 0}}] 0]
                    error "tables: $path line [line_of $text $first $i] has ID/W [lindex $C($ck,idw) $i] A/um, not positive"
                }
                set T($key,$ck,logidw) [binary format d* [lmap x $C($ck,idw) {expr {log($x)}}]]
                unset T($key,$ck,idw)
                array unset C "$ck,*"
                marks "$key,$ck"
            }
        }
    }
    set T($key,l) $ls; set T($key,vds) $vdss; set T($key,vsb) $vsbs
    set T($key,dev) $dev
    set T($key,mtime) $mtime
    return $key
}

# Two marks on a curve. top: where the monotone branch starts, the last maximum of
# gm/ID seen from the strong-inversion end (the kit's 5 V models have a wavy
# weak-inversion plateau and, at L >= 4 um, a hump at the leakage floor, so the
# global maximum can sit at a few pA/um). floor: the global maximum of gm/ID; below
# its current density the drain leakage bends gm/ID down.
proc ::distil::tables::marks {p} {
    variable T
    set g [col $p gmid]
    set n [llength $g]
    set top [expr {$n - 1}]
    while {$top > 0 && [lindex $g [expr {$top - 1}]] > [lindex $g $top]} { incr top -1 }
    set floor 0
    for {set i 1} {$i < $n} {incr i} { if {[lindex $g $i] > [lindex $g $floor]} { set floor $i } }
    set T($p,top) $top
    set T($p,floor) $floor
}

# A column of a curve as a list, decoded from its binary once and kept while the
# cache holds fewer than 4000 columns.
proc ::distil::tables::col {p k} {
    variable T; variable D
    if {![info exists D($p,$k)]} {
        if {[array size D] > 4000} { array unset D }
        binary scan $T($p,$k) d* D($p,$k)
    }
    return $D($p,$k)
}

# ---------------------------------------------------------------- lookups

proc ::distil::tables::opts {args allowed required} {
    if {[llength $args] % 2} { error "tables: option '[lindex $args end]' has no value" }
    set o {}
    foreach {k val} $args {
        if {$k eq "-l"} { set k -L }
        if {$k ni $allowed} { error "tables: unknown option '$k' ([join $allowed { }])" }
        if {$k ne "-dir"} {
            if {![string is double -strict $val] || [catch {expr {abs($val) < 1e300}} ok] || !$ok} {
                error "tables: $k '$val' is not a finite number"
            }
        }
        dict set o $k $val
    }
    foreach k $required {
        if {![dict exists $o $k]} { error "tables: option $k is missing" }
    }
    return $o
}

# The swept length equal to l (within 1e-6 relative); the tables do not interpolate in L.
proc ::distil::tables::pick_l {key l} {
    variable T
    foreach x $T($key,l) {
        if {abs($x - $l) <= 1e-6 * $x} { return $x }
    }
    error "tables: L $l um is not a swept length ([join $T($key,l) { }] um); the tables do not interpolate in L"
}

# Bracket x on a sorted grid: {i0 i1 t}, t the weight of i1 in the coordinate given
# by the transform (x itself, or sqrt(2 phiF + VSB) for the body axis, in which the
# threshold rises about linearly). Outside the grid is an error.
proc ::distil::tables::bracket {grid x name unit {transform {}}} {
    set n [llength $grid]
    set lo [lindex $grid 0]; set hi [lindex $grid end]
    set tol 1e-9
    if {$x < $lo - $tol || $x > $hi + $tol} {
        error "tables: $name $x $unit is outside the swept range $lo .. $hi $unit"
    }
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $grid $i] - $x) <= $tol} { return [list $i $i 0.0] }
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $grid $i]; set b [lindex $grid [expr {$i + 1}]]
        if {$x > $a && $x < $b} {
            if {$transform ne ""} {
                set a [{*}$transform $a]; set b [{*}$transform $b]; set x [{*}$transform $x]
            }
            return [list $i [expr {$i + 1}] [expr {double($x - $a) / ($b - $a)}]]
        }
    }
    error "tables: $name $x $unit could not be placed on the grid"
}

proc ::distil::tables::body_u {dev vsb} {
    variable phi2
    return [expr {sqrt([dict get $phi2 $dev] + $vsb)}]
}

# The values of a curve at fractional index i + t: log(ID/W) and the rest linear.
proc ::distil::tables::at_index {p i t} {
    variable T
    set j [expr {$t > 0 ? $i + 1 : $i}]
    set r {}
    foreach k {vgs logidw gmid gdsid vt cggw cgsw cgdw} {
        set c [col $p $k]
        set a [lindex $c $i]; set b [lindex $c $j]
        dict set r $k [expr {$a + $t * ($b - $a)}]
    }
    return $r
}

# Fractional index of VGS x on a curve's rising VGS list, or {} outside it.
proc ::distil::tables::vgs_index {vgs x} {
    set n [llength $vgs]
    if {$x < [lindex $vgs 0] - 1e-12 || $x > [lindex $vgs end] + 1e-12} { return {} }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $vgs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set a [lindex $vgs $lo]; set b [lindex $vgs $hi]
    set t [expr {max(0.0, min(1.0, double($x - $a) / ($b - $a)))}]
    if {$t >= 1.0} { return [list $hi 0.0] }
    return [list $lo $t]
}

# The curve at (L, VDS, VSB): a stored one on the grid, otherwise one built from the
# (up to four) neighbours at equal overdrive VGS - VT. Each neighbour's VT is
# taken where its monotone branch starts; the target's VT is their weighted sum,
# and every neighbour is read at VGS + VT(neighbour) - VT(target), so the body and
# drain effects on the threshold move the curve instead of smearing it (interpolated
# at fixed VGS across the 0.35 to 0.85 V body steps, weak-inversion ID/W missed by
# 15 to 250 %). VGS points where a neighbour runs off its sweep are left out.
proc ::distil::tables::curve {key l vds vsb} {
    variable T
    lassign [bracket $T($key,vds) $vds vds V] i0 i1 ti
    lassign [bracket $T($key,vsb) $vsb vsb V [list ::distil::tables::body_u $T($key,dev)]] j0 j1 tj
    if {$i0 == $i1 && $j0 == $j1} {
        return "$key,$l [lindex $T($key,vds) $i0] [lindex $T($key,vsb) $j0]"
    }
    set p "$key,syn $l $vds $vsb"
    if {[info exists T($p,vgs)]} { return $p }
    set nb {}
    foreach i [lsort -unique [list $i0 $i1]] {
        set wi [expr {$i0 == $i1 ? 1.0 : ($i == $i1 ? $ti : 1.0 - $ti)}]
        foreach j [lsort -unique [list $j0 $j1]] {
            set wj [expr {$j0 == $j1 ? 1.0 : ($j == $j1 ? $tj : 1.0 - $tj)}]
            set q "$key,$l [lindex $T($key,vds) $i] [lindex $T($key,vsb) $j]"
            lappend nb $q [expr {$wi * $wj}] [lindex [col $q vt] $T($q,top)]
        }
    }
    set vt0 0.0
    foreach {q w vt} $nb { set vt0 [expr {$vt0 + $w * $vt}] }
    set grid [col [lindex $nb 0] vgs]
    foreach k {vgs logidw gmid gdsid vt cggw cgsw cgdw} { set c($k) {} }
    foreach x $grid {
        set acc {}
        set ok 1
        foreach {q w vt} $nb {
            set at [vgs_index [col $q vgs] [expr {$x + $vt - $vt0}]]
            if {$at eq ""} { set ok 0; break }
            dict for {k val} [at_index $q {*}$at] {
                dict set acc $k [expr {([dict exists $acc $k] ? [dict get $acc $k] : 0.0) + $w * $val}]
            }
        }
        if {!$ok} { continue }
        dict set acc vgs $x
        dict for {k val} $acc { lappend c($k) $val }
    }
    if {[llength $c(vgs)] < 3} {
        error "tables: no VGS range is common to the neighbours of L=$l VDS=$vds VSB=$vsb"
    }
    foreach k [array names c] { set T($p,$k) [binary format d* $c($k)] }
    marks $p
    return $p
}

proc ::distil::tables::where {p} {
    lassign [lrange [split $p ,] end end] tail
    lassign [lrange $tail end-2 end] l vds vsb
    return "L=$l um VDS=$vds V VSB=$vsb V"
}

# Where a curve reaches the target on its monotone branch: by gm/ID (falling from
# the branch's start, the first crossing counts) or by log(ID/W) (rising, from the
# leakage-floor bend up).
proc ::distil::tables::solve {p by target} {
    variable T
    set vgs [col $p vgs]
    set n [llength $vgs]
    if {$by eq "gmid"} {
        set top $T($p,top)
        set g [col $p gmid]
        set hi [lindex $g $top]
        set lo [lindex $g end]
        if {$target > $hi} {
            error "tables: gmid $target 1/V is above the gm/ID peak [format %.4g $hi] 1/V (VGS = [format %.3f [lindex $vgs $top]] V) at [where $p]"
        }
        if {$target < $lo} {
            error "tables: gmid $target 1/V is below the strong-inversion end of the sweep ([format %.4g $lo] 1/V at VGS = [format %.3f [lindex $vgs end]] V) at [where $p]"
        }
        for {set i $top} {$i < $n - 1} {incr i} {
            set a [lindex $g $i]; set b [lindex $g [expr {$i + 1}]]
            if {$target <= $a && $target >= $b} {
                return [at_index $p $i [expr {$a == $b ? 0.0 : double($a - $target) / ($a - $b)}]]
            }
        }
        return [at_index $p [expr {$n - 1}] 0.0]
    }
    set floor $T($p,floor)
    set y [col $p logidw]
    set lt [expr {log($target)}]
    set lo [lindex $y $floor]; set hi [lindex $y end]
    if {$lt < $lo} {
        error "tables: idw $target A/um is below the leakage-floor bend at [format %.4g [expr {exp($lo)}]] A/um (the gm/ID maximum) at [where $p]"
    }
    if {$lt > $hi} {
        error "tables: idw $target A/um is above the sweep's largest current density [format %.4g [expr {exp($hi)}]] A/um at [where $p]"
    }
    for {set i $floor} {$i < $n - 1} {incr i} {
        set a [lindex $y $i]; set b [lindex $y [expr {$i + 1}]]
        if {$lt >= $a && $lt <= $b} {
            return [at_index $p $i [expr {$a == $b ? 0.0 : double($lt - $a) / ($b - $a)}]]
        }
    }
    return [at_index $p [expr {$n - 1}] 0.0]
}

proc ::distil::tables::finish {dev corner l o r} {
    set out [dict create dev $dev corner $corner l $l vds [dict get $o -vds] vsb [dict get $o -vsb]]
    dict set out vgs [dict get $r vgs]
    dict set out idw [expr {exp([dict get $r logidw])}]
    foreach k {gmid gdsid vt cggw cgsw cgdw} { dict set out $k [dict get $r $k] }
    return $out
}

proc ::distil::tables::prepare {dev corner o} {
    set key [load $dev $corner [expr {[dict exists $o -dir] ? [dict get $o -dir] : ""}]]
    set l [pick_l $key [dict get $o -L]]
    return [list $l [curve $key $l [dict get $o -vds] [dict get $o -vsb]]]
}

# lookup DEV CORNER -L L -vds V -vsb V (-gmid X | -idw A/um) ?-dir DIR?
proc ::distil::tables::lookup {dev corner args} {
    set o [opts $args {-L -vds -vsb -gmid -idw -dir} {-L -vds -vsb}]
    if {[dict exists $o -gmid] && [dict exists $o -idw]} { error "tables: give -gmid or -idw, not both" }
    if {![dict exists $o -gmid] && ![dict exists $o -idw]} { error "tables: option -gmid or -idw is missing" }
    set by [expr {[dict exists $o -gmid] ? "gmid" : "idw"}]
    set target [dict get $o -$by]
    if {!($target > 0)} { error "tables: $by $target is not positive" }
    model $dev
    lassign [prepare $dev $corner $o] l p
    return [finish $dev $corner $l $o [solve $p $by $target]]
}

# at_vgs DEV CORNER -L L -vds V -vsb V -vgs V ?-dir DIR?
proc ::distil::tables::at_vgs {dev corner args} {
    set o [opts $args {-L -vds -vsb -vgs -dir} {-L -vds -vsb -vgs}]
    model $dev
    lassign [prepare $dev $corner $o] l p
    variable T
    set x [dict get $o -vgs]
    set vgs [col $p vgs]
    set at [vgs_index $vgs $x]
    if {$at eq ""} {
        error "tables: vgs $x V is outside the swept range [format %.6g [lindex $vgs 0]] .. [format %.6g [lindex $vgs end]] V at [where $p]"
    }
    return [finish $dev $corner $l $o [at_index $p {*}$at]]
}

# peak DEV CORNER -L L -vds V -vsb V: the start of the monotone branch (the highest
# gm/ID a gm/ID lookup accepts), with floor_idw, floor_gmid: the global maximum.
proc ::distil::tables::peak {dev corner args} {
    set o [opts $args {-L -vds -vsb -dir} {-L -vds -vsb}]
    model $dev
    lassign [prepare $dev $corner $o] l p
    variable T
    set r [finish $dev $corner $l $o [at_index $p $T($p,top) 0.0]]
    set f [at_index $p $T($p,floor) 0.0]
    dict set r floor_idw [expr {exp([dict get $f logidw])}]
    dict set r floor_gmid [dict get $f gmid]
    dict set r floor_vgs [dict get $f vgs]
    return $r
}

# ---------------------------------------------------------------- passives, mismatch

proc ::distil::tables::read_values {path} {
    if {![file exists $path]} { error "tables: $path is missing (make tables builds it)" }
    set text [::distil::util::read $path]
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+$} $t]} {
            error "tables: $path line $n is not 'name = value': [string range $t 0 60]"
        }
    }
    if {[catch {::distil::util::values $text} d]} { error "tables: $path: $d" }
    dict for {k val} $d {
        if {[catch {expr {abs($val) < 1e300}} ok] || !$ok} { error "tables: $path: $k = $val is not a finite number" }
    }
    return $d
}

proc ::distil::tables::passives {corner {dir ""}} {
    ::distil::corners::get $corner
    if {$dir eq ""} { set dir [default_dir] }
    set d [read_values [file join $dir passives_$corner.txt]]
    foreach k {res_rsq_w0p69_ohm res_rend_w0p69_ohm res_rsq_w1p41_ohm res_rend_w1p41_ohm cap_ca_ff_per_um2 cap_cp_ff_per_um} {
        if {![dict exists $d $k]} { error "tables: [file join $dir passives_$corner.txt] has no $k" }
    }
    return $d
}

proc ::distil::tables::pelgrom {dev {dir ""}} {
    model $dev
    if {$dir eq ""} { set dir [default_dir] }
    set path [file join $dir pelgrom.txt]
    set d [read_values $path]
    set out {}
    foreach k {avt_mv_um abeta_pct_um avt_extrapolated_mv_um} {
        if {![dict exists $d ${dev}_$k]} { error "tables: $path has no ${dev}_$k" }
        dict set out $k [dict get $d ${dev}_$k]
    }
    return $out
}
