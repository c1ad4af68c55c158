# Mirror mismatch from Pelgrom coefficients
source [file join [file dirname [info script]] common.tcl]

proc mirror_mc {w l id vds n seed dir} {
    set m sky130_fd_pr__nfet_g5v0d10v5
    set d "* 40 nfet mirrors with mismatch; written by tests/pelgrom.test\n"
    append d [distil::corners::header tt 1 $seed]
    append d "vdc dc 0 $vds\n"
    set vecs {}
    for {set k 1} {$k <= $n} {incr k} {
        append d "ii$k 0 g$k $id\n"
        append d "xa$k g$k g$k 0 0 $m w=$w l=$l nf=1 m=1\n"
        append d "vc$k dc dd$k 0\n"
        append d "xb$k dd$k g$k 0 0 $m w=$w l=$l nf=1 m=1\n"
        lappend vecs "i(vc$k)"
    }
    append d ".control\nop\n"
    foreach v $vecs { append d "print $v\n" }
    append d ".endc\n.end\n"
    set deck [file join $dir mc.sp]
    ::distil::util::write $deck $d
    set text [::distil::util::ngspice $deck]
    set r {}
    foreach line [split $text \n] {
        if {[regexp {^i\(vc\d+\)\s*=\s*(\S+)} $line -> v]} { lappend r [expr {$v / $id}] }
    }
    if {[llength $r] != $n} { error "pelgrom test: [llength $r] of $n mirrors printed" }
    return $r
}

proc sigma {xs} {
    set n [llength $xs]
    set mean [expr {[::tcl::mathop::+ {*}$xs] / $n}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $mean) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}

# 40 mirrors of the cell's CDU nfet size with the kit's mismatch models (section
# tt_mm, fixed seed), each input fed ibc, the copy held at the VDS that its cascode
# sets. 40 samples estimate sigma only to about +/-11 %, so the estimate and the
# simulation must agree within 30 %: tight enough to catch a factor of 2 (sqrt(2) of
# a pair against one device, or gm/ID left out).
test pelgrom-mirror-1 {Pelgrom estimate of the CDU nfet mirror against 40 mismatch samples} -body {
    set dir [scratch pelgrom]
    set dev [dict create kind nfet w 0.61 l 4.0 m 1]
    set est [distil::size::mirror_sigma tt $dev 0.25e-6 0.7]
    set sim [sigma [mirror_mc 0.61 4 0.25e-6 0.7 40 11 $dir]]
    set ratio [expr {$est / $sim}]
    if {$ratio < 0.7 || $ratio > 1.3} { return "estimate [format %.4g $est] against simulated [format %.4g $sim]" }
    return ok
} -result ok

cleanupTests
