# Degenerated mirror mismatch and pole
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::dir [scratch pelgrom]
set ::f_high 159.155e3

# N degenerated 1:1 mirrors in one deck with the kit's mismatch (section tt_mm, fixed
# seed), each its own diode, copy and two res_xhigh_po_0p69 instances. Each input is
# fed ID with an AC test current of 1 A through an ammeter; each copy's drain is held
# at the diode's nominal gate voltage VG. Returns {gain-at-1-kHz lag-at-f_high} a
# mirror, the gain being the copy's AC drain current over the input's.
proc mirror_ac {name w l id r_l vg n seed} {
    set m sky130_fd_pr__nfet_g5v0d10v5
    set res sky130_fd_pr__res_xhigh_po_0p69
    set d "* $n degenerated nfet mirrors with mismatch: written by tests/pelgrom.test\n"
    append d [distil::corners::header tt 1 $seed]
    append d "vdc dc 0 [::distil::util::num $vg]\n"
    set vecs {}
    for {set k 1} {$k <= $n} {incr k} {
        append d "ii$k 0 i$k dc [::distil::util::num $id] ac 1\nvi$k i$k a$k dc 0\n"
        append d "xa$k a$k a$k sa$k 0 $m w=$w l=$l nf=1 m=1\nxra$k sa$k 0 0 $res l=$r_l mult=1\n"
        append d "vc$k dc d$k dc 0\n"
        append d "xb$k d$k a$k sb$k 0 $m w=$w l=$l nf=1 m=1\nxrb$k sb$k 0 0 $res l=$r_l mult=1\n"
        lappend vecs i(vi$k) i(vc$k)
    }
    append d ".control\nset wr_vecnames\nset wr_singlescale\n"
    append d "ac lin 3 1k [::distil::util::num $::f_high]\nwrdata ac.txt [join $vecs]\n.endc\n.end\n"
    set run [file join $::dir $name]
    file mkdir $run
    ::distil::util::write [file join $run mc.sp] $d
    set here [pwd]
    cd $run
    set rc [catch {::distil::util::ngspice mc.sp mc.log} msg]
    cd $here
    if {$rc} { error $msg }
    set data [::distil::measure::read_results [file join $run ac.txt]]
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        set g1 [::distil::measure::gain $data i(vc$k) i(vi$k) 1e3]
        set g2 [::distil::measure::gain $data i(vc$k) i(vi$k) $::f_high]
        lappend out [list [::distil::measure::real_part $g1] [::distil::measure::phase_lag_deg $g2]]
    }
    return $out
}

proc mean {xs} { expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])} }
proc sigma {xs} {
    set m [mean $xs]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ([llength $xs] - 1))}]
}

# The two degenerated mirrors of the reference sizing: the n input's (mn2/mn3 with
# rn2/rn3, W 0.5 um L 2 um, ibc 0.4 uA, 0.3 V drop, VDS 0.35 V in the size stage) and
# the transconductor's load (md/mc with rd/rc, W 1 um L 2 um, 0.50895 uA, 0.15 V,
# VDS 0.8 V). Each runs once, 40 samples, and the cases below read the same run.
set ::mirrors {
    n {w 0.5 l 2.0 id 0.4e-6       drop 0.3  vds 0.35 seed 11}
    x {w 1.0 l 2.0 id 0.508954e-6  drop 0.15 vds 0.8  seed 13}
}
set ::runs {}
dict for {name m} $::mirrors {
    dict with m {
        set r_l [distil::size::resistor_length [expr {$drop / $id}]]
        set op [distil::size::degenerated tt nfet $w $l $id $drop $vds]
        puts "pelgrom.test: 40 mirrors $name, W $w um, L $l um, R $r_l um long"
        dict set ::runs $name [dict create op $op r_l $r_l \
            samples [mirror_ac $name $w $l $id $r_l [expr {[dict get $op vgs] + $drop}] 40 $seed]]
    }
}

# The first design's case pelgrom-mirror-1 (a plain CDU nfet mirror, W 0.61 um L 4 um,
# and mirror_sigma CORNER DEVICE ID VDS) no longer applies: the second design's
# mirrors are degenerated, and mirror_sigma takes KIND W L OP R_L. It is replaced by
# the two cases of each degenerated mirror below.

test pelgrom-deck {each deck prints 40 mirrors of gain within 2 % of 1} -body {
    set bad {}
    dict for {name run} $::runs {
        set g [lmap s [dict get $run samples] { lindex $s 0 }]
        if {[llength $g] != 40 || abs([mean $g] - 1.0) > 0.02} { lappend bad "$name: [llength $g] mirrors, mean [mean $g]" }
    }
    set bad
} -result {}

# 40 samples estimate sigma only to about +/-11 %, so the estimate and the simulation
# must agree within 30 %: tight enough to catch a factor of 2 (sqrt(2) of a pair
# against one device, or gm/ID left out).
dict for {name m} $::mirrors {
    test pelgrom-mirror-$name-gain "the size stage's mirror_sigma of mirror $name against the sigma of 40 AC current gains" -body {
        set run [dict get $::runs $name]
        set est [distil::size::mirror_sigma nfet [dict get $m w] [dict get $m l] [dict get $run op] [dict get $run r_l]]
        set sim [sigma [lmap s [dict get $run samples] { lindex $s 0 }]]
        set ratio [expr {$est / $sim}]
        if {$ratio < 0.7 || $ratio > 1.3} { return "estimate [format %.4g $est] against simulated [format %.4g $sim]" }
        return ok
    } -result ok
}

# The pole as the size stage takes it: gm_eff = gm / (1 + gm R) over the Cgg of the
# two gates (no wiring in this deck), the lag atan(f / fp) at 159.155 kHz against
# the mean lag of the 40 mirrors. The limit is pole.test's 10 %.
dict for {name m} $::mirrors {
    test pelgrom-mirror-$name-pole "mirror $name: the size stage's pole gives ngspice's lag at 159.155 kHz within 10 %" -body {
        set op [dict get $::runs $name op]
        set fp [distil::size::pole [expr {[dict get $op factor] / [dict get $op gm]}] [expr {2.0 * [dict get $op gate]}]]
        set pred [distil::size::lag_deg $::f_high $fp]
        set sim [mean [lmap s [dict get $::runs $name samples] { lindex $s 1 }]]
        set err [expr {($pred - $sim) / $sim}]
        puts "pelgrom.test: pole $name predicted [format %.4f $pred] deg, ngspice [format %.4f $sim] deg"
        if {abs($err) > 0.10} { return [format "predicted %.4f deg, ngspice %.4f deg (%+.1f %%)" $pred $sim [expr {100 * $err}]] }
        return ok
    } -result ok
}

cleanupTests
