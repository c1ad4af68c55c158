# Filter core
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::dir [scratch core]
set ::ref [distil::chip::load [file join $::root chips ref.tcl]]
set ::c2x2 [distil::chip::load [file join $::root chips c2x2.tcl]]

# The instances of a SPICE text's first subcircuit as name -> {nets model params}.
proc instances {text} {
    set out {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^(\*\*)?\.ends} $line]} break
        if {![regexp -nocase {^(x\S+)\s+(.*)$} $line -> name rest]} continue
        set nets {}; set params {}; set model ""
        foreach w [regexp -all -inline {\S+} $rest] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                if {$model ne ""} { lappend nets $model }
                set model $w
            }
        }
        dict set out [string tolower $name] [list $nets $model $params]
    }
    return $out
}
proc pins_of {inst} {
    return [dict create {*}[concat {*}[lmap p $::distil::core::cdta_ports n [lindex $inst 0] { list $p $n }]]]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- ports and capacitors -----------------------------------------------------------
puts "core.test: ports and capacitors"

test core-ports-ref {the reference chip's core takes iin io1 io2, then the bias and the supplies} -body {
    distil::core::ports $::ref
} -result {iin io1 io2 ib1 ib2 ibc1 ibc2 vcn vcp vref vdd vss}

test core-ports-order {a chip that lists io2 before iin moves them, the bias ports stay} -body {
    set c $::ref
    dict set c pins {io2 vdd vss iin io1 trim[4] trim[3] trim[2] trim[1] trim[0]}
    distil::core::ports $c
} -result {io2 iin io1 ib1 ib2 ibc1 ibc2 vcn vcp vref vdd vss}

test core-ports-missing {a chip without io2 stops} -body {
    set c $::ref
    dict set c pins {iin io1 vdd vss}
    distil::core::ports $c
} -returnCodes error -result {core: the chip dict's pins have no io2}

test core-cap-ref {10 pF is eight units of 24.85 um, within 0.1 %} -body {
    set u [distil::core::unit_cap 10e-12]
    list [dict get $u count] [dict get $u side_um] [near [dict get $u total_f] 10e-12 1e-14]
} -result {8 24.85 1}

test core-cap-counts {6 pF and 12 pF are 5 and 10 units of one size} -body {
    set a [distil::core::unit_cap 6e-12]
    set b [distil::core::unit_cap 12e-12]
    list [dict get $a count] [dict get $b count] [expr {[dict get $a side_um] == [dict get $b side_um]}]
} -result {5 10 1}

test core-cap-garbled {a capacitance with a SPICE suffix stops} -body {
    distil::core::unit_cap 10p
} -returnCodes error -result {core: capacitance '10p' is not a positive number}

test core-cap-tables {a missing passives table stops} -body {
    distil::core::unit_cap 10e-12 tt [file join $::dir none]
} -returnCodes error -match glob -result {*passives_tt.txt is missing*}

# ---- netlist ----------------------------------------------------------------------
puts "core.test: netlist connections"

test core-netlist-loop {x1 drives p2, x2 feeds n1, xm1 sits on z1, the copies leave as io1 and io2} -body {
    set i [instances [distil::core::spice $::ref]]
    set a [pins_of [dict get $i xcdta1]]
    set b [pins_of [dict get $i xcdta2]]
    list [expr {[dict get $a xp1] eq [dict get $b p]}] [dict get $b p] \
        [expr {[dict get $b xp1] eq [dict get $a n]}] [dict get $a n] \
        [dict get $a xm] [dict get $a z] [dict get $a p] [dict get $a xp2] [dict get $b xp2] \
        [dict get $b xm] [dict get $b z] [dict get $b n]
} -result {1 p2 1 n1 z1 z1 iin io1 io2 vss z2 n2}

test core-netlist-bias {each CDTA has its own ib and ibc port and no m=} -body {
    set i [instances [distil::core::spice $::ref]]
    set a [pins_of [dict get $i xcdta1]]
    set b [pins_of [dict get $i xcdta2]]
    list [dict get $a ib] [dict get $a ibc] [dict get $b ib] [dict get $b ibc] \
        [dict exists [lindex [dict get $i xcdta1] 2] m] [dict exists [lindex [dict get $i xcdta2] 2] m]
} -result {ib1 ibc1 ib2 ibc2 0 0}

test core-netlist-caps {C1 is eight instances from z1 to vss, C2 eight from z2} -body {
    set i [instances [distil::core::spice $::ref]]
    set on {}
    dict for {name inst} $i {
        if {[lindex $inst 1] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        dict incr on [join [lindex $inst 0] -]
        if {[dict exists [lindex $inst 2] m]} { error "$name has m=" }
    }
    set on
} -result {z1-vss 8 z2-vss 8}

test core-netlist-xm2 {CDTA2's xm returns to vss or vref, never to z2} -body {
    distil::core::spice $::ref z2
} -returnCodes error -result {core: CDTA2's xm returns to vss or vref, not 'z2'}

test core-xschem {xschem's netlist of the core schematic equals the generated subcircuit} -body {
    set d [file join $::dir views]
    distil::core::write $::ref $d
    file mkdir [file join $d home .xschem]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec env HOME=[file join $d home] xschem -n -s -q -x --rcfile $rc \
        --tcl "append XSCHEM_LIBRARY_PATH :[file join $d xschem] :[file join $::root build xschem]" \
        -o [file join $d out] [file join $d xschem core.sch] 2>@1
    set a [instances [distil::util::read [file join $d out core.spice]]]
    set b [instances [distil::util::read [file join $d cells core.spice]]]
    set same 1
    dict for {name inst} $b {
        set x $name
        if {![dict exists $a $x]} { set same "no $x"; break }
        set other [dict get $a $x]
        if {[lindex $other 0] ne [lindex $inst 0] || [lindex $other 1] ne [lindex $inst 1]} { set same "$x differs"; break }
        foreach k {w l} {
            if {[dict exists [lindex $inst 2] $k] && [dict get [lindex $other 2] $k] != [dict get [lindex $inst 2] $k]} { set same "$x $k differs" }
        }
    }
    list $same [dict size $a] [dict size $b]
} -result {1 18 18}

# ---- bench setup -------------------------------------------------------------------
puts "core.test: bench setup"

test core-dut-missing {a core without vcp stops the bench} -body {
    distil::core::dut_line {iin io1 io2 ib1 ib2 ibc1 ibc2 vcn vref vdd vss}
} -returnCodes error -result {bench: core has no port vcp, which the bench drives}

test core-dut-extra {a port the bench does not drive stops} -body {
    distil::core::dut_line {iin io1 io2 ib1 ib2 ibc1 ibc2 vcn vcp vref vdd vss trim0}
} -returnCodes error -match glob -result {bench: port trim0 of core is not a node of the bench*}

test core-setup-option {an unknown option stops} -body {
    distil::core::setup ac {--corners tt}
} -returnCodes error -match glob -result {ac: unknown option --corners*}

test core-setup-signoff {without --corner and without SIGNOFF_CORNER the bench stops} -body {
    foreach k {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} { unset -nocomplain ::env($k) }
    distil::core::setup ac {}
} -returnCodes error -match glob -result {ac: SIGNOFF_CORNER is not set and no --corner is given*}

test core-ac-missing {the ac bench with a missing netlist exits 1 with one line} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root benches ac.tcl] --corner tt \
        --netlist [file join $::dir none.spice] --dir [file join $::dir ac_missing]} msg]
    list $rc [llength [split [string trim $msg] \n]] [string match "ac: netlist *none.spice is missing or unreadable" $msg]
} -result {1 1 1}

test core-mc-seed {a seed that is no count stops the mc bench} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root benches mc.tcl] --corner tt --seed x \
        --dir [file join $::dir mc_bad]} msg]
    list $rc $msg
} -result {1 {mc: seed 'x' is not a positive integer}}

# The ac deck of the core at tt with the options OPTIONS, as the lines of the deck
# that ::distil::core::ac writes. A stand-in for ngspice that simulates nothing
# stops the run right after the deck is written.
proc ac_deck {name options} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::testdir cases nosim]:$saved
    set rc [catch {
        set run [distil::core::setup ac [list --corner tt --dir [file join $::dir $name]]]
        distil::core::ac $run $options
    } msg]
    set ::env(PATH) $saved
    if {!$rc || ![string match "ac: ngspice: no log from ac.sp*" $msg]} { error "the ac deck did not stop at ngspice: $msg" }
    return [split [distil::util::read [file join $::dir $name ac.sp]] \n]
}

test core-ac-hold-default {without a hold the first op holds io1 and io2 at 1 V, then moves them to v(iin)} -body {
    set lines [ac_deck ac_default {}]
    list [lsearch -inline -glob $lines "vio1 *"] [lsearch -inline -glob $lines "vio2 *"] \
        [lsearch -inline -glob $lines "let vhold*"] [lsearch -inline -glob $lines "alter vio1*"]
} -result {{vio1 io1 vss dc 1} {vio2 io2 vss dc 1} {let vhold = v(iin)} {alter vio1 dc = vhold}}

test core-ac-hold-fixed {a given hold stays where it is put} -body {
    set lines [ac_deck ac_fixed {hold 0.8354}]
    list [lsearch -inline -glob $lines "vio1 *"] [lsearch -inline -glob $lines "vio2 *"] \
        [lsearch -inline -glob $lines "let vhold*"]
} -result {{vio1 io1 vss dc 0.8354} {vio2 io2 vss dc 0.8354} {}}

# ---- measurements -------------------------------------------------------------------
puts "core.test: measurements"

test core-f0-ratio {f0 at 2 IB over f0 at IB} -body {
    format %.4f [distil::measure::f0_ratio 150e3 300.3e3]
} -result 2.0020

test core-f0-ratio-bad {a zero f0 stops the ratio} -body {
    distil::measure::f0_ratio 0 300e3
} -returnCodes error -result {measure: f0 ratio: '0' is not a frequency}

test core-stats {mean, sample sigma and sigma over mean} -body {
    set s [distil::measure::stats {1 2 3 4}]
    list [dict get $s mean] [format %.6f [dict get $s sigma]] [format %.6f [dict get $s sigma_over_mean]]
} -result {2.5 1.290994 0.516398}

test core-stats-one {one sample has no sigma} -body {
    distil::measure::stats {153.6}
} -returnCodes error -result {measure: stats: 1 value(s), at least 2 are needed}

test core-stats-garbled {a garbled sample stops the statistics} -body {
    distil::measure::stats {153.6 1O3.2}
} -returnCodes error -result {measure: stats: '1O3.2' is not a number}

test core-farthest {the value farthest from the centre, in either order} -body {
    list [distil::measure::farthest {0.9 1.12} 1.0] [distil::measure::farthest {1.12 0.9} 1.0] \
        [distil::measure::farthest {-0.3 0.2} 0.0] [distil::measure::farthest {0.2 -0.3} 0.0]
} -result {1.12 1.12 -0.3 -0.3}

test core-farthest-empty {no value has no farthest} -body {
    distil::measure::farthest {} 1.0
} -returnCodes error -result {measure: farthest: no value given}

test core-moved-limit {a node 10.01 mV off the op has moved, one 9.99 mV off has not} -body {
    distil::measure::moved_nodes {z1 1.5 z2 1.5} {z1 1.51001 z2 1.49001}
} -result {{z1 1.5 1.51001}}

test core-moved-order {moved nodes come largest move first, in either order} -body {
    list [distil::measure::moved_nodes {a 1.0 b 1.0} {a 1.1 b 0.5}] \
        [distil::measure::moved_nodes {b 1.0 a 1.0} {b 0.5 a 1.1}]
} -result {{{b 1.0 0.5} {a 1.0 1.1}} {{b 1.0 0.5} {a 1.0 1.1}}}

test core-moved-missing {an end state without a node of the op stops} -body {
    distil::measure::moved_nodes {z1 1.5 z2 1.5} {z1 1.5}
} -returnCodes error -result {measure: the end state has no node z2}

test core-settle-worst {the worst of z1 and z2, in either order} -body {
    list [format %.3f [distil::measure::settle_err_mv {z1 1.5 z2 1.49} {z1 1.503 z2 1.48} {z1 z2}]] \
         [format %.3f [distil::measure::settle_err_mv {z1 1.5 z2 1.49} {z1 1.51 z2 1.487} {z1 z2}]]
} -result {10.000 10.000}

test core-settle-garbled {a garbled end voltage stops the comparison} -body {
    distil::measure::settle_err_mv {z1 1.5} {z1 nan} {z1}
} -returnCodes error -result {measure: node z1 of the end state holds 'nan'}

test core-change {the largest change of the figures} -body {
    set c [distil::measure::figures_change {bp_f0_hz 150e3 q 1.0 bp_peak_gain_db 0.1 lp_gain_db 0.0} \
        {bp_f0_hz 151.5e3 q 0.98 bp_peak_gain_db 0.05 lp_gain_db 0.2}]
    list [format %.3f [dict get $c f0_pct]] [format %.3f [dict get $c q_pct]] [format %.3f [dict get $c gain_db]]
} -result {1.000 2.000 0.200}

test core-change-missing {figures without Q stop the comparison} -body {
    distil::measure::figures_change {bp_f0_hz 150e3 bp_peak_gain_db 0.1 lp_gain_db 0.0} \
        {bp_f0_hz 150e3 q 1 bp_peak_gain_db 0.1 lp_gain_db 0.0}
} -returnCodes error -result {measure: the biquad figures have no q}

test core-ac-figures-missing {biquad figures without the LP gain stop the ac figures} -body {
    distil::measure::core_ac_figures {bp_f0_hz 1e5 q 1 bp_peak_gain_db 0} {}
} -returnCodes error -result {measure: the biquad figures have no lp_gain_db}

test core-end-state {the end state keeps node voltages of the last row and leaves out branches} -body {
    set p [file join $::dir end.txt]
    distil::util::write $p " time vdd#branch xcore.z1 vdd\n 1e-6 -1e-6 1.2 3.0\n 2e-6 -2e-6 1.5 3.3\n"
    distil::bench::end_state $p
} -result {xcore.z1 1.5 vdd 3.3}

test core-end-state-garbled {a garbled end state stops} -body {
    set p [file join $::dir end_bad.txt]
    distil::util::write $p " time xcore.z1\n 1e-6 1.2x\n"
    distil::bench::end_state $p
} -returnCodes error -match glob -result {*line 2 is garbled*}

test core-meets-limits {a figure just past either bound misses, one on it meets} -body {
    list [distil::measure::meets 0.8499 0.85 1.15] [distil::measure::meets 0.85 0.85 1.15] \
        [distil::measure::meets 1.1501 0.85 1.15] [distil::measure::meets 10.001 "" 10.0] \
        [distil::measure::meets 2.0001 "" 2.0] [distil::measure::meets -1.0001 -1.0 1.0]
} -result {0 1 0 0 0 0}

test core-meets-garbled {a figure that is no number stops} -body {
    distil::measure::meets 1.O 0.85 1.15
} -returnCodes error -result {measure: '1.O' is not a figure}

# ---- against the ideal biquad -----------------------------------------------------
puts "core.test: schematic against the ideal biquad at tt"

test core-ideal {the core at tt matches the ideal biquad of the cell's measured gm: f0 within 5 %, Q within 10 %, gains within 1 dB} -body {
    foreach f {cdta.spice core.spice} {
        if {![file exists [file join $::root build cells $f]]} { error "build/cells/$f is missing (make core-views)" }
    }
    set cell [file join $::dir cell]
    exec [info nameofexecutable] [file join $::root benches cell.tcl] --corner tt \
        --netlist [file join $::root build cells cdta.spice] --dir $cell
    set gm [dict get [distil::util::values [distil::util::read [file join $cell cell.figures]]] gm_s]
    set out [exec [info nameofexecutable] [file join $::root benches ac.tcl] --corner tt --dir [file join $::dir ac]]
    set core [distil::util::values $out]
    set C1 [dict get [distil::core::unit_cap [dict get $::ref C1]] total_f]
    set C2 [dict get [distil::core::unit_cap [dict get $::ref C2]] total_f]
    set ideal [distil::ideal::run [distil::ideal::write_deck [file join $::dir ideal] \
        [dict create gm1 $gm gm2 $gm g1 $gm C1 $C1 C2 $C2]]]
    list [near [expr {[dict get $core bp_f0_khz] * 1e3 / [dict get $ideal bp_f0_hz]}] 1.0 0.05] \
        [near [expr {[dict get $core q] / [dict get $ideal q]}] 1.0 0.1] \
        [near [dict get $core bp_peak_gain_db] [dict get $ideal bp_peak_gain_db] 1.0] \
        [near [dict get $core lp_dc_gain_db] [dict get $ideal lp_gain_db] 1.0]
} -result {1 1 1 1}

# Seed 56 of the mismatch samples puts the op into the core's false DC solution (z2
# near vss); the bench must start it again from a supply ramp and measure the
# filter, not the latched state. Of seeds 1 to 80 only 56 latches with the tail
# at 1.68 um; seed 15 did with the tail at 0.84 um.
puts "core.test: mismatch seed 56, restarted from a supply ramp"
test core-restart-seed-56 {a latched op is started again from a supply ramp and gives the filter's figures} -body {
    set out [exec [info nameofexecutable] [file join $::root benches mc.tcl] --corner tt --seed 56 --dir [file join $::dir mc56]]
    set text [::distil::util::read [file join $::dir mc56 mc.figures]]
    regexp -line {^q = (\S+)$} $out -> q
    list [string match "*false DC solution*" $text] [expr {abs($q - 1.0) < 0.08}]
} -result {1 1}

cleanupTests
