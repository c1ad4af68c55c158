# CDTA sizing
source [file join [file dirname [info script]] common.tcl]

test size-worst-1 {worst picks the larger of unequal values, larger first} -body {
    distil::size::worst {tt 2.0 tt_hot 1.0}
} -result {tt 2.0}

test size-worst-2 {worst picks the larger of unequal values, larger last} -body {
    distil::size::worst {tt 1.0 tt_hot 2.0}
} -result {tt_hot 2.0}

test size-worst-3 {worst of negative values is the least negative} -body {
    distil::size::worst {a -3 b -1 c -2}
} -result {b -1}

test size-worst-4 {worst refuses a value that is not a number} -body {
    distil::size::worst {tt 1.0 ss abc}
} -returnCodes error -match glob -result {size: value of ss is not a number*}

test size-worst-5 {worst refuses an empty set} -body {
    distil::size::worst {}
} -returnCodes error -match glob -result {size: no values*}

# The supply of a cell is linear in IB, so the largest gm is known in closed form:
# a target 1 % above it is refused, 1 % below it is sized.
test size-budget-1 {a gm target just past the supply budget is refused} -body {
    lassign [distil::size::pair_point tt] idw gmid
    set gmax [distil::size::gm_max $gmid]
    distil::size::cdta [expr {$gmax * 1.01}]
} -returnCodes error -match glob -result {size: gm * over the budget of 5.00 uA*}

test size-budget-2 {a gm target just inside the supply budget is sized} -body {
    lassign [distil::size::pair_point tt] idw gmid
    set gmax [distil::size::gm_max $gmid]
    set r [distil::size::cdta [expr {$gmax * 0.99}]]
    expr {[dict get $r budget supply nominal_a] <= 5.0e-6}
} -result 1

test size-budget-3 {a gm that is not a number is refused} -body {
    distil::size::cdta 1O0u
} -returnCodes error -match glob -result {size: gm '1O0u' is not a positive number}

# Hand calculation of the supply formula at IB = 1 uA, ibc = 0.25 uA, kb = kc = 8:
# 1 x (1 + 0.25 + 0.5 + 1.5 + 0.125) + 0.25 x (4 + 0.125) = 3.375 + 1.03125 = 4.40625 uA.
test size-supply-1 {the supply formula against a hand calculation} -body {
    format %.5f [expr {[distil::size::supply_formula 1e-6 0.25e-6] * 1e6}]
} -result 4.40625

test size-cell-1 {the reference cell: every width on the grid and at least 0.42 um, IB from gm and gm/ID} -body {
    set r [distil::size::cdta 10e-6]
    set bad {}
    dict for {n d} [dict get $r devices] {
        set w [dict get $d w]
        if {$w < 0.42 || abs($w * 100 - round($w * 100)) > 1e-6} { lappend bad $n=$w }
    }
    set ib [dict get $r ib_tail_a]
    set hand [expr {2 * 10e-6 / [dict get $r gmid_pair]}]
    list $bad [expr {abs($ib - $hand) / $hand < 1e-9}]
} -result {{} 1}

cleanupTests
