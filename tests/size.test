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

# The supply of a cell is linear in IB and ibc, so the largest gm is known in closed
# form. The first design's gm_max and its message "over the budget of 5.00 uA" no
# longer apply: the second design's size stage tries every ibc and keeps what meets
# 0.96 x 5.0 uA = 4.8 uA. The least ibc tried, 0.3 uA, leaves the most for IB:
#   IB max = (4.8 - 0.3 x (3 + 1/8 + 1/8)) / (3 + 1/8) = (4.8 - 0.975) / 3.125 = 1.224 uA
#   gm max = (gm/ID of the pair) x IB max / 2
# A target 1 % above it is refused with the cell supply named, 1 % below it is sized.
proc gm_max {} {
    lassign [distil::size::pair_point tt] idw gmid
    set ibc [tcl::mathfunc::min {*}$distil::size::ibc_choices]
    expr {$gmid * (0.96 * 5.0e-6 - $ibc * (3 + 1/8.0 + 1/8.0)) / (3 + 1/8.0) / 2.0}
}

test size-budget-0 {the hand value of the largest IB: 1.224 uA} -body {
    lassign [distil::size::pair_point tt] idw gmid
    format %.4f [expr {2.0 * [gm_max] / $gmid * 1e6}]
} -result 1.2240

test size-budget-1 {a gm target just past the supply budget is refused} -body {
    distil::size::cdta [expr {[gm_max] * 1.01}]
} -returnCodes error -match glob -result {size: no branch current and degeneration meets the budgets for gm * uS (*cell supply * uA over 4.80 uA*)}

test size-budget-2 {a gm target just inside the supply budget is sized, at the least ibc} -body {
    set r [distil::size::cdta [expr {[gm_max] * 0.99}]]
    list [expr {[dict get $r budget supply nominal_a] <= 0.96 * 5.0e-6}] [dict get $r ibc_a]
} -result {1 0.3e-6}

test size-budget-3 {a gm that is not a number is refused} -body {
    distil::size::cdta 1O0u
} -returnCodes error -match glob -result {size: gm '1O0u' is not a positive number}

test size-budget-4 {a negative gm is refused} -body {
    distil::size::cdta -10e-6
} -returnCodes error -match glob -result {size: gm '-10e-6' is not a positive number}

# Hand calculation of the supply formula ib (3 + 1/kb) + ibc (3 + 1/kc + 1/kr) at
# IB = 1 uA, ibc = 0.25 uA, kb = kc = kr = 8:
#   1 x (3 + 0.125) + 0.25 x (3 + 0.125 + 0.125) = 3.125 + 0.8125 = 3.9375 uA.
# The first design's formula (4.40625 uA at these currents) no longer applies.
test size-supply-1 {the supply formula against a hand calculation} -body {
    format %.5f [expr {[distil::size::supply_formula 1e-6 0.25e-6] * 1e6}]
} -result 3.93750

# The same with IB and ibc swapped tells the two coefficients apart:
#   0.25 x 3.125 + 1 x 3.25 = 0.78125 + 3.25 = 4.03125 uA.
test size-supply-2 {the supply formula with IB and ibc swapped} -body {
    format %.5f [expr {[distil::size::supply_formula 0.25e-6 1e-6] * 1e6}]
} -result 4.03125

# At 4.481 uA nominal the cell scales with T/300.15 K: 398.15 / 300.15 = 1.32650 at
# tt_hot, 4.481 x 1.32650 = 5.944 uA; the biquad is (2 x 4.481 + 2.0) x 1.32650 =
# 14.54 uA.
test size-supply-3 {the supply budget per corner and the biquad's worst at tt_hot} -body {
    set ib [expr {(4.481e-6 - 0.4e-6 * 3.25) / 3.125}]
    set s [distil::size::supply_budget $ib 0.4e-6]
    list [format %.3f [expr {[dict get $s nominal_a] * 1e6}]] [dict get $s worst_corner] \
        [format %.3f [expr {[dict get $s worst_a] * 1e6}]] [lindex [dict get $s biquad_worst] 0] \
        [format %.2f [expr {[lindex [dict get $s biquad_worst] 1] * 1e6}]]
} -result {4.481 tt_hot 5.944 tt_hot 14.54}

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


# ---- the four budgets, each just past its limit and just inside ----------------------
puts "size.test: one design at gm 10 uS, ibc 0.4 uA, drops 0.3 V and 0.15 V"
set ::r0 [distil::size::design 10e-6 0.4e-6 0.3 0.15]

proc with {args} {
    set r $::r0
    foreach {path value} $args { dict set r {*}$path $value }
    return $r
}

test size-misses-none {the reference design meets all four budgets under a lag budget of 6.23 deg} -body {
    distil::size::budget_misses $::r0 6.23
} -result {}

foreach {name path past inside lag pattern} {
    sigma   {budget mismatch f0_sigma_cells} 0.01702            0.017              6.23 {{sigma(f0) 1.70 % over 1.70 %}}
    lag     {budget phase worst_loop}        {tt_hot 6.2301}    {tt_hot 6.23}      6.23 {{loop lag 6.23 deg at tt_hot over 6.23 deg}}
    cell    {budget supply nominal_a}        4.8001e-6          4.8e-6             6.23 {{cell supply 4.800 uA over 4.80 uA}}
    biquad  {budget supply biquad_worst}     {tt_hot 20.001e-6} {tt_hot 20.0e-6}   6.23 {{biquad supply 20.00 uA at tt_hot over 20.0 uA}}
} {
    test size-misses-$name-past "a design just past the $name budget is named by budget_misses" -body {
        distil::size::budget_misses [with $path $past] $lag
    } -result $pattern
    test size-misses-$name-inside "a design at the $name limit meets it" -body {
        distil::size::budget_misses [with $path $inside] $lag
    } -result {}
}

foreach {name past inside} {
    alpha_n_sigma 0.01001 0.010
    alpha_p_sigma 0.00301 0.003
    gm_sigma      0.01201 0.012
} {
    test size-misses-term-$name-past "a design just past the $name share is named by budget_misses" -body {
        distil::size::budget_misses [with [list budget mismatch $name] $past] 6.23
    } -result [list [format "%s %.2f %% over %.2f %%" $name [expr {100 * $past}] [expr {100 * $inside}]]]
    test size-misses-term-$name-inside "a design at the $name share meets it" -body {
        distil::size::budget_misses [with [list budget mismatch $name] $inside] 6.23
    } -result {}
}

test size-misses-all {a design past all four budgets names all four, in order} -body {
    llength [distil::size::budget_misses [with {budget mismatch f0_sigma_cells} 0.02 {budget phase worst_loop} {ss 7.0} \
        {budget supply nominal_a} 5e-6 {budget supply biquad_worst} {tt_hot 21e-6}] 6.23]
} -result 4

test size-misses-no-budget {a design without its budgets is refused} -body {
    distil::size::budget_misses [dict remove $::r0 budget] 6.23
} -returnCodes error -match glob -result *

# A value that is not a number must not read as a budget met.
foreach {name path value} {
    sigma-empty {budget mismatch f0_sigma_cells} {}
    sigma-nan   {budget mismatch f0_sigma_cells} NaN
    cell-nan    {budget supply nominal_a}        NaN
    term-nan    {budget mismatch gm_sigma}       NaN
} {
    test size-misses-garbled-$name "a garbled budget value ($name) is refused, not met" -body {
        distil::size::budget_misses [with $path $value] 6.23
    } -returnCodes error -match glob -result *
}

# ---- the selection, with stand-in designs -------------------------------------------
# An interpreter of its own with two candidates (ibc 1 and 2, one drop each) whose
# design proc returns the given budgets, so that cdta's choice is seen alone.
proc pick {a b {lag_budget 1e9}} {
    set i [interp create]
    $i eval [list lappend auto_path [file join $::root lib]]
    $i eval {package require distil}
    $i eval [list set ::candidates [dict create 1 $a 2 $b]]
    $i eval {
        set ::distil::size::ibc_choices {1 2}
        set ::distil::size::drop_n_choices {0.3}
        set ::distil::size::drop_x_choices {0.15}
        proc ::distil::size::design {gm ibc drop_n drop_x} {
            lassign [dict get $::candidates $ibc] lag supply sigma
            dict create ibc_a $ibc budget [dict create mismatch [dict create f0_sigma_cells $sigma \
                    alpha_n_sigma 0.005 alpha_p_sigma 0.0 gm_sigma 0.008] \
                phase [dict create worst_loop [list tt $lag]] \
                supply [dict create nominal_a $supply biquad_worst [list tt_hot 10e-6]]]
        }
    }
    set rc [catch {$i eval [list ::distil::size::cdta 10e-6 $lag_budget]} r]
    interp delete $i
    if {$rc} { return "error: $r" }
    return [dict get $r ibc_a]
}

test size-pick-lag-1 {the lesser loop lag wins, listed second} -body {
    pick {3.0 4e-6 0.01} {2.0 4e-6 0.01}
} -result 2
test size-pick-lag-2 {the lesser loop lag wins, listed first} -body {
    pick {2.0 4e-6 0.01} {3.0 4e-6 0.01}
} -result 1
test size-pick-lag-3 {the lesser loop lag wins over a lesser supply} -body {
    list [pick {2.0 4.5e-6 0.01} {3.0 4e-6 0.01}] [pick {3.0 4e-6 0.01} {2.0 4.5e-6 0.01}]
} -result {1 2}
test size-pick-tie {equal lags: the lesser supply wins, in both orders} -body {
    list [pick {2.0 4.5e-6 0.01} {2.0 4e-6 0.01}] [pick {2.0 4e-6 0.01} {2.0 4.5e-6 0.01}]
} -result {2 1}
test size-pick-miss {a candidate of less lag past a budget is passed over, in both orders} -body {
    list [pick {1.0 4e-6 0.02} {2.0 4e-6 0.01}] [pick {2.0 4e-6 0.01} {1.0 4e-6 0.02}] \
        [pick {1.0 4.9e-6 0.01} {2.0 4e-6 0.01}] [pick {2.0 4e-6 0.01} {1.0 4.9e-6 0.01}]
} -result {2 1 2 1}
test size-pick-none {no candidate within the budgets: refused, naming the last miss} -body {
    pick {2.0 4e-6 0.02} {3.0 4.9e-6 0.01}
} -match glob -result {error: size: no branch current and degeneration meets the budgets for gm 10 uS (cell supply 4.900 uA over 4.80 uA)}

cleanupTests
