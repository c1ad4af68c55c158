# Operating point check of the sizing
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::cases [file join $::testdir cases opcheck]
set ::key {nfet tt 2.0 0.35 0.3 4e-07 0.5}

# The expected values: gm/ID = 4.0499 / 0.39999934 = 10.1248, Cgg/W = (2.18816 + 0.16017 + 0.16017)
# / 0.5 = 5.0170 fF/um and Cgs/W = (1.58305 + 0.16017) / 0.5 = 3.4864 fF/um.
test opcheck-points-1 {a device's nine values give gm/ID, VGS and the capacitances a um} -body {
    set p [dict get [distil::size::op_points [distil::util::read [file join $::cases good.txt]] [list $::key] tt] $::key]
    list [format %.4f [dict get $p gmid]] [format %.4f [dict get $p vgs]] \
        [format %.4f [expr {[dict get $p cggw] * 1e15}]] [format %.4f [expr {[dict get $p cgsw] * 1e15}]]
} -result {10.1248 1.0656 5.0170 3.4864}

test opcheck-points-nan {a value that is no number stops} -body {
    distil::size::op_points [distil::util::read [file join $::cases nan.txt]] [list $::key] tt
} -returnCodes error -match glob -result {size: the operating point check at tt gave 'nan' for nfet W 0.5 L 2.0}

test opcheck-points-short {a device with a value missing stops} -body {
    distil::size::op_points [distil::util::read [file join $::cases short.txt]] [list $::key] tt
} -returnCodes error -match glob -result {size: the operating point check at tt printed 8 values where 9 were due}

test opcheck-points-bias {a device 1 % off its drain current stops} -body {
    distil::size::op_points [distil::util::read [file join $::cases off_bias.txt]] [list $::key] tt
} -returnCodes error -match glob -result {size: the operating point of nfet W 0.5 L 2.0 at tt missed its bias*}

# The n input's mirror device, 0.5 um wide, against the tables swept at 5 um: the
# tables read gm/ID 10.18 /V and VGS 1.074 V there, the device itself 10.12 /V and
# 1.066 V at tt.
puts "opcheck.test: the picked devices of the reference design at the seven corners"
set ::r [distil::size::design 10e-6 0.4e-6 0.3 0.15]
set ::checked [distil::size::op_check $::r]

test opcheck-narrow {the narrow n mirror device: its own gm/ID within 5 % and VGS within 0.1 V of the tables} -body {
    set table [distil::tables::lookup nfet tt -L 2.0 -vds 0.35 -vsb 0.3 -idw 0.8e-6]
    set p [dict get $::distil::size::measured_last $::key]
    puts [format "opcheck.test: gm/ID %.4f against %.4f, VGS %.4f against %.4f V" [dict get $p gmid] [dict get $table gmid] [dict get $p vgs] [dict get $table vgs]]
    list [expr {abs([dict get $p gmid] / [dict get $table gmid] - 1) < 0.05}] [expr {abs([dict get $p vgs] - [dict get $table vgs]) < 0.1}]
} -result {1 1}

test opcheck-budgets {the budgets on the devices' own points within 10 % of the tables'} -body {
    set a [dict get $::checked budget]; set b [dict get $::checked budget_tables]
    list [expr {abs([lindex [dict get $a phase worst_loop] 1] / [lindex [dict get $b phase worst_loop] 1] - 1) < 0.1}] \
        [expr {abs([dict get $a mismatch f0_sigma_cells] / [dict get $b mismatch f0_sigma_cells] - 1) < 0.1}]
} -result {1 1}

test opcheck-cleared {the measured points are cleared after the check} -body {
    dict size $::distil::size::measured
} -result 0

cleanupTests
