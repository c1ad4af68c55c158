# Symbolic cross-check of the solver
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::dir [scratch crosscheck]
set ::script [file join $::testdir crosscheck.py]

# lcapy is installed by .ci/run for these tests; outside CI a machine without it
# skips the lcapy tests (and says so in the count), in CI they run and fail.
testConstraint lcapy [expr {[info exists ::env(CI)] || ![catch {exec python3 -c "import lcapy" 2>@1}]}]

# Points: closed forms at {gm1 gm2 g1 C1 C2}, Table 1 at chips {f0 Q C1 C2}.
set ::closed {
    {10e-6 10e-6 10e-6 10e-12 10e-12}
    {12e-6 6e-6 12e-6 12e-12 6e-12}
    {6e-6 12e-6 6e-6 6e-12 12e-12}
    {10e-6 10e-6 8e-6 10e-12 10e-12}
    {3.3e-6 17e-6 5e-6 2.2e-12 47e-12}
    {17e-6 3.3e-6 5e-6 2.2e-12 47e-12}
    {5e-6 20e-6 5e-6 10e-12 10e-12}
}
set ::table1 {}
foreach path [lsort [glob -directory [file join $::root chips] *.tcl]] {
    set d [distil::chip::load $path]
    lappend ::table1 [list [dict get $d targets f0] [dict get $d targets Q] [dict get $d C1] [dict get $d C2]]
}
lappend ::table1 {100e3 2.0 20e-12 4e-12}

set f [open [file join $::dir points] w]
foreach p $::closed { puts $f "closed $p" }
foreach p $::table1 { puts $f "table1 $p" }
close $f

# tests/crosscheck.py derives the BP and LP responses symbolically from the same
# topology (sympy from the node equations of the CDTA, lcapy from a netlist of
# controlled sources); they are evaluated at points with gm1 != gm2 != g1 and C1 !=
# C2 in both orders and compared with distil::solve to 1e-9.
# Run the script once per engine; its name = value lines as a dict, or the error.
proc derive {how} {
    if {[info exists ::derived($how)]} { return $::derived($how) }
    if {[catch {exec python3 $::script $how [file join $::dir points] 2>@1} out]} {
        error "crosscheck.py $how failed: [lindex [split [string trim $out] \n] end]"
    }
    set ::derived($how) [distil::util::values $out]
    return $::derived($how)
}

proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

# Compare the derived forms with the solver at every point; returns the mismatches.
proc compare {v} {
    set bad {}
    set k 0
    foreach p $::closed {
        lassign $p gm1 gm2 g1 C1 C2
        foreach {name mine} [list f0_hz [distil::solve::f0 {*}$p] q [distil::solve::q {*}$p] \
                h0_bp [distil::solve::h0_bp {*}$p] h0_lp [distil::solve::h0_lp {*}$p]] {
            if {![near $mine [dict get $v p${k}_$name]]} { lappend bad "p$k $name: solver $mine, derived [dict get $v p${k}_$name]" }
        }
        # Table 1's own Q form, where g1 = gm1 holds.
        if {$g1 == $gm1} {
            set mine [distil::solve::q_case1 $gm1 $gm2 $C1 $C2]
            if {![near $mine [dict get $v p${k}_q]]} { lappend bad "p$k q_case1: solver $mine, derived [dict get $v p${k}_q]" }
        }
        incr k
    }
    foreach p $::table1 {
        lassign $p f0 Q C1 C2
        set r [distil::solve::table1 [dict create targets [dict create f0 $f0 Q $Q H0 1.0] C1 $C1 C2 $C2 trim_bits 5] 0]
        foreach name {gm1 gm2 g1} {
            if {![near [dict get $r $name] [dict get $v p${k}_$name]]} {
                lappend bad "p$k $name: solver [dict get $r $name], derived [dict get $v p${k}_$name]"
            }
        }
        incr k
    }
    return $bad
}

test crosscheck-sympy-eq3-eq4 {sympy: the node equations of equation (1) give equations (3) and (4); xm tied back is g1 = gm1} -body {
    set v [derive sympy]
    list [dict get $v eq3] [dict get $v eq4] [dict get $v xm_is_g1]
} -result {1 1 1}

test crosscheck-sympy-closed-forms {sympy: f0, Q, H0 and Table 1's conductances equal the solver's at every point} -body {
    compare [derive sympy]
} -result {}

test crosscheck-lcapy-eq3-eq4 {lcapy: the netlist of controlled sources gives equations (3) and (4)} -constraints lcapy -body {
    set v [derive lcapy]
    list [dict get $v eq3] [dict get $v eq4] [dict get $v xm_is_g1]
} -result {1 1 1}

test crosscheck-lcapy-closed-forms {lcapy: f0, Q, H0 and Table 1's conductances equal the solver's at every point} -constraints lcapy -body {
    compare [derive lcapy]
} -result {}

test crosscheck-garbled-points {a garbled points file makes the script stop with one line} -body {
    set path [file join $::dir garbled]
    set f [open $path w]; puts $f "closed 1e-5 1e-5 1O0k 1e-11 1e-11"; close $f
    list [catch {exec python3 $::script sympy $path} msg] [string trim $msg]
} -result [list 1 "crosscheck: points file [file join $::dir garbled] line 1 is garbled: 'closed 1e-5 1e-5 1O0k 1e-11 1e-11'"]

cleanupTests
