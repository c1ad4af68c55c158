# Biquad testbenches and their trim search
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::dir [scratch biquad]

# A sound operating point at code 16 with io1 and io2 held at 0.8354 V
proc sound_op {} {
    return [dict create iin 0.8354 io1 0.8354 io2 0.8354 bit4 3.3 bit3 0.0 bit2 0.0 bit1 0.0 bit0 0.0 \
        z1 1.5004 z2 1.4908 vref 1.4992 vcn 1.8752 vcp 1.5693 isupply_a 10.1e-6]
}

# A run dict as ::distil::biquad::setup gives it, without a netlist on disk
proc fake_run {{ports {iin io1 io2 trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss}}} {
    return [dict create bench biquad_ac cell biquad corner tt header /h.spice netlists {/n.spice} \
        ports $ports dir $::dir options {} vdd 3.3]
}

# ---- the code window and the best code ----------------------------------------------
puts "biquad.test: code window and best code"

test biquad-window-middle {three codes either side of code 16} -body {
    distil::measure::code_window 16 3 32
} -result {13 14 15 16 17 18 19}

test biquad-window-low {the window is clipped at code 0} -body {
    list [distil::measure::code_window 1 3 32] [distil::measure::code_window 0 3 32]
} -result {{0 1 2 3 4} {0 1 2 3}}

test biquad-window-high {the window is clipped at code 31} -body {
    list [distil::measure::code_window 30 3 32] [distil::measure::code_window 31 3 32]
} -result {{27 28 29 30 31} {28 29 30 31}}

test biquad-window-outside {a predicted code past the trim stops} -body {
    distil::measure::code_window 32 3 32
} -returnCodes error -result {measure: code window: predicted code 32 lies outside 0 to 31}

test biquad-window-garbled {a predicted code that is no whole number stops} -body {
    distil::measure::code_window 16.5 3 32
} -returnCodes error -result {measure: code window: predicted code '16.5' is not a whole number}

test biquad-best-orders {the code nearest 159.155 kHz, the codes given in either order} -body {
    list [distil::measure::best_code {16 155.661e3 17 160.387e3} 159.155e3] \
         [distil::measure::best_code {17 160.387e3 16 155.661e3} 159.155e3] \
         [distil::measure::best_code {8 159.287e3 7 152.689e3 9 165.866e3} 159.155e3] \
         [distil::measure::best_code {9 165.866e3 7 152.689e3 8 159.287e3} 159.155e3]
} -result {17 17 8 8}

test biquad-best-below {a code below the target wins when it is nearer} -body {
    list [distil::measure::best_code {26 158.9e3 27 159.5e3} 159.155e3] \
         [distil::measure::best_code {27 159.5e3 26 158.9e3} 159.155e3]
} -result {26 26}

test biquad-best-tie {of two codes equally near, the lower, in either order} -body {
    list [distil::measure::best_code {4 150e3 6 170e3} 160e3] [distil::measure::best_code {6 170e3 4 150e3} 160e3]
} -result {4 4}

test biquad-best-empty {no code has no best code} -body {
    distil::measure::best_code {} 159.155e3
} -returnCodes error -result {measure: best code: no code with its f0 given}

test biquad-best-garbled {a garbled f0 stops the pick} -body {
    distil::measure::best_code {16 155.661e3 17 1.6O387e5} 159.155e3
} -returnCodes error -result {measure: best code: f0 of code 17 is '1.6O387e5', not a frequency}

test biquad-best-nan {an f0 of NaN stops the pick} -body {
    distil::measure::best_code {16 NaN 17 160.387e3} 159.155e3
} -returnCodes error -result {measure: best code: f0 of code 16 is 'NaN', not a frequency}

test biquad-best-code {a code that is no number stops the pick} -body {
    distil::measure::best_code {x 155e3} 159.155e3
} -returnCodes error -result {measure: best code: 'x' is not a code}

test biquad-bits {trim bits of a code, the highest first} -body {
    list [distil::biquad::bits 16] [distil::biquad::bits 0] [distil::biquad::bits 31] [distil::biquad::bits 13]
} -result {{1 0 0 0 0} {0 0 0 0 0} {1 1 1 1 1} {0 1 1 0 1}}

test biquad-bits-outside {code 32 is past the trim} -body {
    distil::biquad::bits 32
} -returnCodes error -result {biquad: trim code '32' is not an integer from 0 to 31}

# ---- the testbench circuit ----------------------------------------------------------
puts "biquad.test: testbench circuit"

test biquad-circuit-bits {each trim pin follows its own bit node, set by a parameter of the code} -body {
    set lines [distil::biquad::circuit [fake_run] dc 17 0.8354 {}]
    list [lsearch -inline -glob $lines ".param *"] [lsearch -all -inline -glob $lines "vbit*"] \
        [lsearch -inline -glob $lines "vtrim4 *"]
} -result {{.param trim_bit4=1 trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=1 hold_v=0.8354} {{vbit4 bit4 vss dc {trim_bit4 * vdd}} {vbit3 bit3 vss dc {trim_bit3 * vdd}} {vbit2 bit2 vss dc {trim_bit2 * vdd}} {vbit1 bit1 vss dc {trim_bit1 * vdd}} {vbit0 bit0 vss dc {trim_bit0 * vdd}}} {vtrim4 trim[4] bit4 dc 0}}

test biquad-circuit-order {the DUT line takes the biquad's own port order} -body {
    set lines [distil::biquad::circuit [fake_run {vdd vss iin io1 io2 trim[4] trim[3] trim[2] trim[1] trim[0]}] dc 16 0.8354 {}]
    lsearch -inline -glob $lines "xdut *"
} -result {xdut vdd vss iin io1 io2 trim[4] trim[3] trim[2] trim[1] trim[0] biquad}

test biquad-circuit-missing {a biquad without trim[0] stops the bench} -body {
    distil::biquad::circuit [fake_run {iin io1 io2 trim[4] trim[3] trim[2] trim[1] vdd vss}] dc 16 0.8354 {}
} -returnCodes error -result {bench: biquad has no port trim[0], which the bench drives}

test biquad-circuit-ramp {in a ramp the bits that are set and the holds follow the supply} -body {
    set lines [distil::biquad::circuit [fake_run] ramp 16 0.8354 {} 10e-6]
    list [lsearch -inline -glob $lines "vdd *"] [lsearch -inline -glob $lines "bbit4 *"] \
        [lsearch -inline -glob $lines "bbit0 *"] [lsearch -inline -glob $lines "bio1 *"]
} -result {{vdd vdd 0 pwl(0 0 1e-05 3.3)} {bbit4 bit4 vss v = 1 * v(vdd)} {bbit0 bit0 vss v = 0 * v(vdd)} {bio1 io1 vss v = 0.8354 * v(vdd) / 3.3}}

test biquad-circuit-hold {a hold that is no voltage stops} -body {
    distil::biquad::circuit [fake_run] dc 16 0.8354V {}
} -returnCodes error -result {biquad: hold voltage '0.8354V' is not a positive number}

# ---- operating point checks ---------------------------------------------------------
puts "biquad.test: operating point checks"

test biquad-op-sound {a sound op has no fault} -body {
    distil::biquad::op_fault [sound_op] 16 0.8354 3.3 1.5
} -result {}

test biquad-op-z-limit {z2 0.1001 V off vref is false, 0.0999 V off is not} -body {
    set a [sound_op]; dict set a z2 [expr {1.4992 - 0.1001}]
    set b [sound_op]; dict set b z2 [expr {1.4992 - 0.0999}]
    list [distil::biquad::op_fault $a 16 0.8354 3.3 1.5] [distil::biquad::op_fault $b 16 0.8354 3.3 1.5]
} -result {{v(z2) = 1.399 V, more than 0.1 V off vref (1.499 V)} {}}

test biquad-op-latched {the core's latched state, z2 near vss, is false} -body {
    set a [sound_op]; dict set a z2 0.1371
    distil::biquad::op_fault $a 16 0.8354 3.3 1.5
} -result {v(z2) = 0.1371 V, more than 0.1 V off vref (1.499 V)}

test biquad-op-false-ss-hot {the false op that the extracted biquad once solved to at ss, 125 C, 3.3 V, code 16, z2 at 0.19 V and CDTA1's sn2 at 1.87 MV, is false on both counts} -body {
    set a [sound_op]; dict set a vref 1.3104; dict set a z1 1.3121; dict set a z2 0.1903
    list [distil::biquad::op_fault $a 16 0.8354 3.3 1.24] \
        [distil::biquad::rail_fault {xdut.z1 1.3121 xdut.z2 0.1903 xdut.xcdta1.sn2 1.87e6} 3.3]
} -result {{v(z2) = 0.1903 V, more than 0.1 V off vref (1.31 V)} {v(xdut.xcdta1.sn2) = 1.87e+06 V, outside the supply}}

test biquad-op-vref {the bias's false state, vref at 0.589 V, is false} -body {
    set a [sound_op]; dict set a vref 0.589; dict set a z1 0.610
    distil::biquad::op_fault $a 16 0.8354 3.3 1.5
} -result {v(vref) = 0.589 V, more than 0.3 V under its design value 1.5 V}

test biquad-op-vref-second-state {the second state of the bias at 0.6 V is false against the present design value 1.24 V} -body {
    set a [sound_op]; dict set a vref 0.6; dict set a z1 0.6; dict set a z2 0.6
    distil::biquad::op_fault $a 16 0.8354 3.3 1.24
} -result {v(vref) = 0.6 V, more than 0.3 V under its design value 1.24 V}

test biquad-op-vref-hot {a true op of the earlier design at fs, 125 C, vref 1.751 V against 1.5 V, is sound} -body {
    set a [sound_op]; dict set a vref 1.751; dict set a z1 1.755; dict set a z2 1.748
    distil::biquad::op_fault $a 16 0.8354 3.3 1.5
} -result {}

test biquad-op-vref-low-limit {vref 0.3001 V under its design value is false, 0.2999 V under is not} -body {
    set a [sound_op]; dict set a vref [expr {1.5 - 0.3001}]; dict set a z1 1.2; dict set a z2 1.2
    set b [sound_op]; dict set b vref [expr {1.5 - 0.2999}]; dict set b z1 1.2; dict set b z2 1.2
    list [distil::biquad::op_fault $a 16 0.8354 3.3 1.5] [distil::biquad::op_fault $b 16 0.8354 3.3 1.5]
} -result {{v(vref) = 1.2 V, more than 0.3 V under its design value 1.5 V} {}}

test biquad-op-vref-high-limit {vref 0.5001 V over its design value is false, 0.4999 V over is not} -body {
    set a [sound_op]; dict set a vref [expr {1.5 + 0.5001}]; dict set a z1 2.0; dict set a z2 2.0
    set b [sound_op]; dict set b vref [expr {1.5 + 0.4999}]; dict set b z1 2.0; dict set b z2 2.0
    list [distil::biquad::op_fault $a 16 0.8354 3.3 1.5] [distil::biquad::op_fault $b 16 0.8354 3.3 1.5]
} -result {{v(vref) = 2 V, more than 0.5 V over its design value 1.5 V} {}}

test biquad-op-code {a trim bit where the code does not set it stops} -body {
    distil::biquad::op_fault [sound_op] 17 0.8354 3.3 1.5
} -returnCodes error -result {biquad: trim[0] sits at 0 V where code 17 sets 3.3 V: the code did not take}

test biquad-op-hold {a hold that did not take stops} -body {
    set a [sound_op]; dict set a io2 1.0
    distil::biquad::op_fault $a 16 0.8354 3.3 1.5
} -returnCodes error -result {biquad: io2 sits at 1 V where it is held at 0.8354 V: the hold did not take}

test biquad-op-missing {an op without z1 stops} -body {
    set a [sound_op]; dict unset a z1
    distil::biquad::op_fault $a 16 0.8354 3.3 1.5
} -returnCodes error -result {biquad: the operating point has no z1}

test biquad-op-garbled {a garbled z1 stops} -body {
    set a [sound_op]; dict set a z1 1.5OO4
    distil::biquad::op_fault $a 16 0.8354 3.3 1.5
} -returnCodes error -result {biquad: the operating point has z1 = '1.5OO4', not a voltage}

test biquad-rail {a resistor's inner node near 1.2 MV is the kit model's false solution} -body {
    list [distil::biquad::rail_fault {xdut.z1 1.5 xdut.xcdta1.xrcb.x0.t1 1.2373e6} 3.3] \
         [distil::biquad::rail_fault {xdut.z1 1.5 xdut.xcdta1.sda -0.02} 3.3]
} -result {{v(xdut.xcdta1.xrcb.x0.t1) = 1.237e+06 V, outside the supply} {}}

test biquad-rail-limit {0.51 V past either rail is false, 0.49 V is not} -body {
    list [distil::biquad::rail_fault {a -0.51} 3.3] [distil::biquad::rail_fault {a 3.81} 3.3] \
         [distil::biquad::rail_fault {a -0.49 b 3.79} 3.3]
} -result {{v(a) = -0.51 V, outside the supply} {v(a) = 3.81 V, outside the supply} {}}

test biquad-rail-garbled {a node voltage that is no number stops} -body {
    distil::biquad::rail_fault {xdut.z1 nan} 3.3
} -returnCodes error -result {biquad: node xdut.z1 of the operating point holds 'nan', not a voltage}

test biquad-bias-moved {vref 12 mV apart over two codes is false, in either order} -body {
    set a [sound_op]; set b [sound_op]; dict set b vref [expr {1.4992 + 0.012}]
    list [distil::biquad::bias_moved [dict create 16 $a 17 $b]] [distil::biquad::bias_moved [dict create 17 $b 16 $a]] \
         [distil::biquad::bias_moved [dict create 16 $a 17 [sound_op]]]
} -result {{v(vref) moves by 12 mV over codes 16, 17, which no trim bit can do} {v(vref) moves by 12 mV over codes 17, 16, which no trim bit can do} {}}

test biquad-convergence {the log lines of an op that did not converge} -body {
    distil::biquad::convergence_lines "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nWarning: singular matrix:  check node xdut.xbias.sr2\nNote: Source stepping completed"
} -result {{Warning: source stepping failed} {Warning: singular matrix:  check node xdut.xbias.sr2}}

test biquad-convergence-range {a Newton step past the resistor model's power function counts} -body {
    distil::biquad::convergence_lines "Error: 3.52034e+199, 2 out of range for ^\n    in line b.xdut.xbias.xrc_4.x0.brbody\nNote: Source stepping completed"
} -result {{Error: 3.52034e+199, 2 out of range for ^}}

test biquad-log-parts {a log cut at each reset} -body {
    set parts [distil::biquad::log_parts "Circuit: x\nReset re-loads circuit x\nop 1\nReset re-loads circuit x\nWarning: source stepping failed"]
    list [llength $parts] [llength [distil::biquad::convergence_lines [lindex $parts 1]]] \
        [llength [distil::biquad::convergence_lines [lindex $parts 2]]]
} -result {3 0 1}

test biquad-read-op {an op file read into its figures, the supply current turned} -body {
    set p [file join $::dir op_16.txt]
    set names [distil::biquad::op_vectors]
    distil::util::write $p " vdd [join $names]\n 3.3 0.8354 0.8354 0.8354 3.3 0 0 0 0 1.5004 1.4908 1.4992 1.8752 1.5693 -1.01e-05\n"
    set op [distil::biquad::read_op $p]
    list [dict get $op z2] [dict get $op bit4] [format %.3g [dict get $op isupply_a]]
} -result {1.4908 3.3 1.01e-05}

test biquad-read-op-missing {an op file without v(io1) stops} -body {
    set p [file join $::dir op_bad.txt]
    distil::util::write $p " vdd v(iin) v(xdut.z1)\n 3.3 0.8354 1.5004\n"
    distil::biquad::read_op $p
} -returnCodes error -match glob -result {measure: results file *op_bad.txt has no vector v(io1)*}

test biquad-read-op-garbled {a garbled op file stops} -body {
    set p [file join $::dir op_garbled.txt]
    distil::util::write $p " v(iin) v(io1)\n 0.8354 0.83S4\n"
    distil::biquad::read_op $p
} -returnCodes error -match glob -result {*line 2 is garbled*}

test biquad-judge-missing {an op whose file ngspice did not write is false, not skipped} -body {
    lindex [distil::biquad::judge [fake_run] none_op.txt none_all.txt 16 0.8354 ""] 0
} -result {ngspice wrote no none_op.txt}

test biquad-state-op {a ramp's end state read as an op} -body {
    set state [dict create iin 0.8354 io1 0.8354 io2 0.8354 bit4 3.3 bit3 0 bit2 0 bit1 0 bit0 0 \
        xdut.z1 1.5004 xdut.z2 1.4908 xdut.vref 1.4992 xdut.vcn 1.8752 xdut.vcp 1.5693 xdut.xbias.gn 0.91]
    set op [distil::biquad::state_op $state]
    list [dict get $op z1] [dict exists $op isupply_a] [distil::biquad::op_fault $op 16 0.8354 3.3 1.5]
} -result {1.5004 0 {}}

test biquad-state-op-missing {an end state without xdut.vref stops} -body {
    distil::biquad::state_op [dict create iin 0.8354 io1 0.8354 io2 0.8354 bit4 3.3 bit3 0 bit2 0 bit1 0 bit0 0 xdut.z1 1.5 xdut.z2 1.5]
} -returnCodes error -result {biquad: the state has no node xdut.vref}

test biquad-inner {a nodeset takes iin and the nodes inside the biquad, not the driven ones} -body {
    distil::biquad::inner_state {vdd 3.3 iin 0.8354 io1 0.8354 bit4 3.3 xdut.z1 1.5004 xdut.xbias.gn 0.91}
} -result {iin 0.8354 xdut.z1 1.5004 xdut.xbias.gn 0.91}

test biquad-nearest-code {the nearest sound code, the lower one on a tie, in either order} -body {
    list [distil::biquad::nearest_code {17 18 20 21} 19] [distil::biquad::nearest_code {21 20 18 17} 19] \
        [distil::biquad::nearest_code {17 18} 23] [distil::biquad::nearest_code {22 23} 19]
} -result {18 18 18 22}

test biquad-nearest-code-none {no sound code leaves nothing to settle from} -body {
    distil::biquad::nearest_code {} 19
} -result {}

test biquad-ac-figures {the ac figures of one sweep and its supply current} -body {
    set f [distil::measure::ac_figures {bp_f0_hz 160387 q 1.0048 bp_peak_gain_db 0.1063 lp_gain_db 0.0039} 10.318e-6]
    list [dict get $f bp_f0_khz] [dict get $f lp_dc_gain_db] [format %.3f [dict get $f isupply_ua]]
} -result {160.387 0.0039 10.318}

test biquad-ac-figures-garbled {a supply current that is no number stops the figures} -body {
    distil::measure::ac_figures {bp_f0_hz 160387 q 1.0048 bp_peak_gain_db 0.1063 lp_gain_db 0.0039} 10.3uA
} -returnCodes error -result {measure: the supply current '10.3uA' is not a number}

# ---- the testbench scripts ----------------------------------------------------------
puts "biquad.test: testbench scripts"

test biquad-ac-codes {--codes takes window or all} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root benches biquad_ac.tcl] --corner tt \
        --codes some --dir [file join $::dir ac_codes]} msg]
    list $rc [lindex [split [string trim $msg] \n] end]
} -result {1 {biquad_ac: --codes takes window or all, not 'some'}}

test biquad-ac-missing {the ac bench with a missing netlist exits 1 with one line} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root benches biquad_ac.tcl] --corner tt \
        --netlist [file join $::dir none.spice] --dir [file join $::dir ac_missing]} msg]
    list $rc [llength [split [string trim $msg] \n]] [string match "biquad_ac: netlist *none.spice is missing or unreadable" $msg]
} -result {1 1 1}

test biquad-tune-signoff {without --corner and SIGNOFF_CORNER the tune bench stops} -body {
    set rc [catch {exec env -u SIGNOFF_CORNER [info nameofexecutable] [file join $::root benches biquad_tune.tcl]} msg]
    list $rc [string match "biquad_tune: SIGNOFF_CORNER is not set and no --corner is given*" $msg]
} -result {1 1}

# A testbench run with a stand-in for ngspice that simulates nothing stops after
# writing its first deck, start.sp, the op at the code the bench holds.
set ::nosim [file join $::testdir cases nosim]

proc first_deck {bench} {
    set dir [file join $::dir first_$bench]
    set rc [catch {exec env PATH=$::nosim:$::env(PATH) [info nameofexecutable] \
        [file join $::root benches $bench.tcl] --corner tt --dir $dir} msg]
    set stop [string match "$bench: ngspice: no log from start.sp (ngspice stand-in: no simulation)" [lindex [split [string trim $msg] \n] end]]
    set lines [split [distil::util::read [file join $dir start.sp]] \n]
    return [list $rc $stop [lsearch -inline -glob $lines "* trim code *"] [lsearch -inline -glob $lines ".param *"]]
}

test biquad-nominal-decks {the tune, mc and power-up testbenches start at code 16, only trim bit 4 set} -body {
    set out {}
    foreach bench {biquad_tune biquad_mc biquad_powerup} {
        puts "biquad.test: first deck of $bench"
        lappend out [first_deck $bench]
    }
    join $out \n
} -result [join [lrepeat 3 {1 1 {* trim code 16, io1 and io2 held at 1 V; alterparam and reset move both} {.param trim_bit4=1 trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=0 hold_v=1}}] \n]

test biquad-ramp-deck {a supply ramp starts from every node at 0 V, with no op at 0 V supply} -body {
    set path $::env(PATH)
    set ::env(PATH) $::nosim:$path
    set rc [catch {distil::biquad::ramp [fake_run] ramp_deck 16 10e-6 1.0} msg]
    set ::env(PATH) $path
    set lines [split [distil::util::read [file join $::dir ramp_deck.sp]] \n]
    list $rc [lsearch -inline -glob $lines "tran *"]
} -result {1 {tran 1e-07 0.00101 0.001009 1e-06 uic}}

# The header of ss at 125 C and 3.3 V, where the extracted biquad once solved to a
# false op at code 16
proc ss_hot_header {corner} {
    regsub -line {^\.temp .*$} [::distil::corners::header $corner] {.temp 125}
}

test biquad-ss-hot-start {at ss, 125 C, 3.3 V the op search reaches a sound op at code 16, z2 at vref} -body {
    puts "biquad.test: op at code 16, ss, 125 C, 3.3 V"
    set run [distil::biquad::setup biquad_ac [list --corner ss --dir [file join $::dir ss_hot]] {} ss_hot_header]
    set start [distil::biquad::start $run 16]
    if {[dict get $start from] eq "op"} {
        set op [distil::biquad::read_op [file join $::dir ss_hot start_op.txt]]
        set z2 [dict get $op z2]; set vref [dict get $op vref]
    } else {
        set z2 [dict get $start nodeset xdut.z2]; set vref [dict get $start nodeset xdut.vref]
    }
    list [expr {abs($z2 - $vref) < 0.1}] [expr {$vref > 1.0}]
} -result {1 1}

test biquad-mc-seed {a seed that is no count stops the mc bench} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root benches biquad_mc.tcl] --corner tt --seed 0 \
        --dir [file join $::dir mc_bad]} msg]
    list $rc $msg
} -result {1 {biquad_mc: seed '0' is not a positive integer}}

# ---- headroom ------------------------------------------------------------------------
puts "biquad.test: headroom"

test biquad-headroom-fets {each cell's transistors under its instance, stack followers and triode devices left out} -body {
    distil::biquad::fets [file join $::testdir cases biquad headroom.spice]
} -result {{xcdta1.xt2 sky130_fd_pr__pfet_g5v0d10v5 xcdta1} {xcdta1.xm1 sky130_fd_pr__pfet_g5v0d10v5 xcdta1} {xcdta2.xt2 sky130_fd_pr__pfet_g5v0d10v5 xcdta2} {xcdta2.xm1 sky130_fd_pr__pfet_g5v0d10v5 xcdta2} {xbias.xmu1_a sky130_fd_pr__pfet_g5v0d10v5 xbias} {xbias.xmd1_1_a sky130_fd_pr__nfet_g5v0d10v5 xbias}}

test biquad-headroom-triode {the start-up, a bit inverter and a trim switch in either sense run in triode by design; a trim unit does not} -body {
    lmap f {
        {d gp g su s vss}
        {d sc1 g sc1 s vdd}
        {d tn0 g trim[0] s vss}
        {d dac g tn0 s us7}
        {d us7 g vss s dac}
        {d us7 g gp s mu7_s1}
        {d ib1 g vcn s ds1}
    } { distil::biquad::triode_device $f }
} -result {1 1 1 1 1 0 0}

test biquad-headroom-flat {a flat netlist's transistors by their own names, in the bias generator where a net carries its prefix} -body {
    distil::biquad::fets [file join $::testdir cases biquad headroom_flat.spice]
} -result {{x1 sky130_fd_pr__pfet_g5v0d10v5 xcdta} {x2 sky130_fd_pr__pfet_g5v0d10v5 xcdta} {x3 sky130_fd_pr__pfet_g5v0d10v5 xbias} {x8 sky130_fd_pr__nfet_g5v0d10v5 xbias}}

test biquad-headroom-triode-flat {the flat nets of the start-up and a trim switch on an unnamed net run in triode; the dac diode and a cell's net of the same stem do not} -body {
    lmap f {
        {d xbias_gp g xbias_su s vss}
        {d xbias_dac g xbias_tn0 s xbias_us7}
        {d net_71_615_n177_63 g vss s xbias_dac}
        {d xbias_dac g xbias_dac s net_18_2_n40_5}
        {d xcdta1_su g xcdta1_ib s vss}
    } { distil::biquad::triode_device $f }
} -result {1 1 1 0 0}

test biquad-headroom-no-cells {a netlist whose biquad holds neither a cell nor a transistor stops with one line} -body {
    distil::biquad::fets [file join $::testdir cases margins stack.spice]
} -returnCodes error -match glob -result {measure: netlist * has no transistor in .subckt biquad}

cleanupTests
