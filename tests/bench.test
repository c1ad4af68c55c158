# Cell bench and its figures
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::dir [scratch bench]
set ::cases [file join $::testdir cases bench]
set ::stub [file join $::cases size_stub.dict]

proc near {a b {rel 0.005}} { expr {abs($a - $b) <= $rel * abs($b)} }
# One line, and it names the file or the thing that failed.
proc one_line {msg} { expr {[llength [split [string trim $msg] \n]] == 1} }

# ---- the RC current divider in ngspice ----------------------------------------------
# Iin (AC 1 A) into node b through the ammeter vin; R = 1 kOhm and C = 1 nF from b to
# ground, each through its own ammeter (vr, vc). With x = 2 pi f R C:
#   IR/Iin = 1 / (1 + jx)     Ic/Iin = jx / (1 + jx)     Z(b) = R / (1 + jx)
#   Y(b) = 1/R + j 2 pi f C, so 1 / Re(Y) = R = 1000 Ohm at every f
# f = 1 kHz:       x = 6.283185e-3, atan(x) = 0.359998 deg
#   IR/Iin = 0.99996052 - j 6.282938e-3, lag 0.359998 deg
#   Ic/Iin lags -89.640002 deg (a lead), |Ic/Iin| = 6.283061e-3
#   |Z| = 999.98026 Ohm
# f = 159.155 kHz: x = 1.0000004, atan(x) = 45.000011 deg
#   |IR/Iin| = 0.70710664, lag 45.000011 deg; Ic/Iin lags -44.999989 deg
#   |Z| = 707.10664 Ohm, Re(Z) = 499.99980 Ohm
# The current through R taken the other way (-i(vr)) is the same gain inverted: its
# lag reads 180.359998 deg at 1 kHz, never a small one.
proc rc_data {} {
    if {[info exists ::rc_data]} { return $::rc_data }
    set d [file join $::dir rc]
    file mkdir $d
    ::distil::util::write [file join $d rc.sp] [join {
        "* RC current divider: written by tests/bench.test"
        "iin 0 a dc 0 ac 1"
        "vin a b dc 0"
        "vr b r dc 0"
        "r1 r 0 1k"
        "vc b c dc 0"
        "c1 c 0 1n"
        ".control" "set wr_vecnames" "set wr_singlescale"
        "ac lin 3 1k 159.155k"
        "wrdata rc.txt i(vin) i(vr) i(vc) v(b)"
        ".endc" ".end" ""} \n]
    set here [pwd]
    cd $d
    set rc [catch {::distil::util::ngspice rc.sp rc.log} msg]
    cd $here
    if {$rc} { error $msg }
    set ::rc_data [::distil::measure::read_results [file join $d rc.txt]]
    return $::rc_data
}

test bench-rc-gain-r {current gain Iin to R at 1 kHz and 159.155 kHz: magnitude and lag against the hand calculation} -body {
    set data [rc_data]
    set g1 [::distil::measure::gain $data i(vr) i(vin) 1e3]
    set g2 [::distil::measure::gain $data i(vr) i(vin) 159.155e3]
    list [near [::distil::measure::real_part $g1] 0.99996052] [near [::distil::measure::imag_part $g1] -6.282938e-3] \
        [near [::distil::measure::phase_lag_deg $g1] 0.359998] \
        [near [::distil::measure::magnitude $g2] 0.70710664] [near [::distil::measure::phase_lag_deg $g2] 45.000011]
} -result {1 1 1 1 1}

test bench-rc-gain-c {current gain Iin to C: a lead reads as a negative lag} -body {
    set data [rc_data]
    set g1 [::distil::measure::gain $data i(vc) i(vin) 1e3]
    set g2 [::distil::measure::gain $data i(vc) i(vin) 159.155e3]
    list [near [::distil::measure::magnitude $g1] 6.283061e-3] [near [::distil::measure::phase_lag_deg $g1] -89.640002] \
        [near [::distil::measure::phase_lag_deg $g2] -44.999989]
} -result {1 1 1}

test bench-rc-sign {the current taken the other way: real part -1, lag 180.36 deg, not 0.36} -body {
    set data [rc_data]
    set g [::distil::measure::gain $data -i(vr) i(vin) 1e3]
    list [near [::distil::measure::real_part $g] -0.99996052] [near [::distil::measure::phase_lag_deg $g] 180.359998]
} -result {1 1}

test bench-rc-impedance {impedance of R || C: |Z| and Re(Z) at both frequencies, 1 / Re(Y) = R} -body {
    set data [rc_data]
    set z1 [::distil::measure::impedance $data v(b) i(vin) 1e3]
    set z2 [::distil::measure::impedance $data v(b) i(vin) 159.155e3]
    set y2 [::distil::measure::admittance $data i(vin) v(b) 159.155e3]
    list [near [::distil::measure::magnitude $z1] 999.98026] [near [::distil::measure::magnitude $z2] 707.10664] \
        [near [::distil::measure::real_part $z2] 499.99980] [near [::distil::measure::phase_lag_deg $z2] 45.000011] \
        [near [expr {1.0 / [::distil::measure::real_part $y2]}] 1000.0]
} -result {1 1 1 1 1}

test bench-rc-no-point {a frequency the sweep does not hold stops with one line} -body {
    ::distil::measure::gain [rc_data] i(vr) i(vin) 2e3
} -returnCodes error -match glob -result {measure: results file */rc.txt has no point at 2e3 Hz*}

test bench-rc-no-vector {a vector the file does not hold stops with one line} -body {
    ::distil::measure::gain [rc_data] i(vx) i(vin) 1e3
} -returnCodes error -match glob -result {measure: results file */rc.txt has no vector i(vx)*}

# ---- the results reader ---------------------------------------------------------
test bench-read-missing {a missing results file stops with one line naming it} -body {
    ::distil::measure::read_results [file join $::cases no_such_file.txt]
} -returnCodes error -match glob -result {measure: results file */no_such_file.txt is missing}

foreach {name pattern} {
    empty.txt        {measure: results file */empty.txt is empty}
    garbled_word.txt {measure: results file */garbled_word.txt line 3 is garbled: 'oops' is not a finite number}
    garbled_nan.txt  {measure: results file */garbled_nan.txt line 3 is garbled: 'nan' is not a finite number}
    short_line.txt   {measure: results file */short_line.txt line 3 is garbled: 4 columns where the header names 5}
    no_header.txt    {measure: results file */no_header.txt line 1 is not a header of vector names*}
    header_only.txt  {measure: results file */header_only.txt has a header and no data}
} {
    test bench-read-[file rootname $name] "results file $name stops the read with one line" -body {
        set rc [catch {::distil::measure::read_results [file join $::cases $name]} msg]
        list $rc [one_line $msg] [string match $pattern $msg]
    } -result {1 1 1}
}

# ---- the figures: worst of unequal values in both orders ---------------------------
# gm(xp1) = 10 uS; one copy 3 % off, the other 1 % off; xm carries the inverted sign.
test bench-xcopy-xp2-worse {x copy error: xp2 3 % off, xm 1 % off gives 3 %} -body {
    format %.6f [::distil::measure::x_copy_err_pct 10e-6 10.3e-6 -10.1e-6]
} -result 3.000000
test bench-xcopy-xm-worse {x copy error: xp2 1 % off, xm 3 % off gives 3 %} -body {
    format %.6f [::distil::measure::x_copy_err_pct 10e-6 10.1e-6 -9.7e-6]
} -result 3.000000
test bench-xcopy-xm-sign {x copy error: xm with the sign of xp1 (not inverted) reads 200 %} -body {
    format %.6f [::distil::measure::x_copy_err_pct 10e-6 10e-6 10e-6]
} -result 200.000000

test bench-worst-lag-orders {the larger phase lag of two, in both orders} -body {
    set a {1.0 -0.01}
    set b {1.0 -0.03}
    list [format %.4f [::distil::measure::worst_lag_deg $a $b]] [format %.4f [::distil::measure::worst_lag_deg $b $a]]
} -result {1.7184 1.7184}

test bench-pred-err {gm prediction error: 100 |gm - pred| / gm, both sides of gm} -body {
    list [format %.6f [::distil::measure::pred_err_pct 10e-6 10.5e-6]] [format %.6f [::distil::measure::pred_err_pct 10e-6 9.5e-6]]
} -result {5.000000 5.000000}

# ---- a figure just past its limit is printed past it ------------------------------
test bench-past-limit-xcopy {xp2 2.0012 % off: the printed x_copy_err_pct reads past 2 %} -body {
    set F [dict create x_copy_err_pct [::distil::measure::x_copy_err_pct 10e-6 10.20012e-6 -10e-6]]
    set line [::distil::measure::format_figures $F]
    regexp {^x_copy_err_pct = (\S+)$} $line -> v
    list $line [expr {$v > 2.0}]
} -result {{x_copy_err_pct = 2.0012} 1}

test bench-past-limit-pred {gm 5.00001 % off the prediction: the printed value reads past 5 %} -body {
    set line [::distil::measure::format_figures [dict create gm_pred_err_pct [::distil::measure::pred_err_pct 10e-6 10.500001e-6]]]
    regexp {= (\S+)$} $line -> v
    list $line [expr {$v > 5.0}]
} -result {{gm_pred_err_pct = 5.00001} 1}

test bench-format-nan {a figure that is not a number stops the print} -body {
    ::distil::measure::format_figures [dict create rz_mohm NaN]
} -returnCodes error -result {measure: figure rz_mohm has no number ('NaN')}

# ---- the cell's figures from constructed results ------------------------------------
# A cell built from numbers: p to z 0.99 with a lag of atan(0.01/0.99) = 0.578711 deg
# at f0; n to z -0.99 with atan(0.02/0.99) = 1.157330 deg; gm 10 uS with a lag of
# atan(0.02) = 1.145763 deg; xp2 1 % high, xm 0.5 % low; Y(z) = 1e-10 S (rz 10 GOhm
# = 10000 MOhm); I(vdd) = -4.4 uA; Z(p) = 300 kOhm; Y(xp1) = 1e-8 S (100 MOhm); gm at
# 2 IB 20 uS. Predicted gm 10.2 uS: 2 % off.
proc fake {path args} {
    return [dict create path $path scale frequency f {1000.0 159155.0} vectors [dict create {*}$args]]
}
proc fake_cell {{over {}}} {
    set r [dict create \
        op [dict create path op.txt scale vdd f {3.3} vectors [dict create v(p) {{0.94 0}} i(vdd) {{-4.4e-6 0}}]] \
        p  [fake ac_p.txt i(vip) {{1 0} {1 0}} i(vz) {{0.99 0} {0.99 -0.01}} v(p) {{3e5 0} {3e5 -1e3}}] \
        n  [fake ac_n.txt i(vin) {{1 0} {1 0}} i(vz) {{-0.99 0} {-0.99 0.02}} v(n) {{3e5 0} {3e5 -1e3}}] \
        z  [fake ac_z.txt v(z) {{1 0} {1 0}} i(vz) {{-1e-10 0} {-1e-10 -1e-12}} \
                i(vx1) {{10e-6 0} {10e-6 -0.2e-6}} i(vx2) {{10.1e-6 0} {10.1e-6 -0.2e-6}} \
                i(vxm) {{-9.95e-6 0} {-9.95e-6 0.2e-6}}] \
        x  [fake ac_x.txt v(xp1) {{1 0} {1 0}} i(vx1) {{-1e-8 0} {-1e-8 0}}] \
        z2 [fake ac_z2.txt v(z) {{1 0} {1 0}} i(vx1) {{20e-6 0} {20e-6 -0.4e-6}}]]
    foreach {k vec val} $over { dict set r $k vectors $vec $val }
    return $r
}
proc show {F} { dict map {k v} $F { format %.6g $v } }

test bench-figures-fake {every figure of the constructed cell against its hand value} -body {
    show [::distil::measure::cell_figures [fake_cell] 10.2e-6]
} -result {alpha_p 0.99 alpha_n 0.99 gm_pred_err_pct 2 gm_ratio 2 x_copy_err_pct 1 gm_xp1_us 10 gm_xp2_us 10.1 gm_xm_us 9.95 rz_mohm 10000 isupply_ua 4.4 zin_p_kohm 300 zout_x_mohm 100 gm_phase_deg 1.14576 alpha_phase_deg 1.15733}

test bench-figures-n-sign {n to z with the wrong (positive) sign: alpha_n reads -0.99 and the lag about 180 deg} -body {
    set F [::distil::measure::cell_figures [fake_cell {n i(vz) {{0.99 0} {0.99 -0.02}}}] 10.2e-6]
    list [format %.6g [dict get $F alpha_n]] [expr {[dict get $F alpha_phase_deg] > 170}]
} -result {-0.99 1}

test bench-figures-p-worse {alpha phase: p's lag larger than n's is the one printed} -body {
    set F [::distil::measure::cell_figures [fake_cell {p i(vz) {{0.99 0} {0.99 -0.05}}}] 10.2e-6]
    format %.6g [dict get $F alpha_phase_deg]
} -result 2.89127

test bench-figures-gm-sign {gm of the wrong sign: the prediction error reads past 100 %} -body {
    set F [::distil::measure::cell_figures [fake_cell {z i(vx1) {{-10e-6 0} {-10e-6 0.2e-6}}}] 10.2e-6]
    format %.6g [dict get $F gm_pred_err_pct]
} -result 202

test bench-figures-rz-negative {a negative conductance at z gives a negative rz, not a large one} -body {
    set F [::distil::measure::cell_figures [fake_cell {z i(vz) {{1e-10 0} {1e-10 0}}}] 10.2e-6]
    format %.6g [dict get $F rz_mohm]
} -result -10000

test bench-figures-missing {results without the 2 IB analysis stop the figures} -body {
    ::distil::measure::cell_figures [dict remove [fake_cell] z2] 10.2e-6
} -returnCodes error -result {measure: the results of analysis 'z2' are missing}

# ---- ports by name ----------------------------------------------------------------
# cells/cdta.spice is the bench's default netlist, so it must carry the second
# design's thirteen ports.
test bench-ports-cell {the ports of cells/cdta.spice, in order} -body {
    ::distil::bench::subckt_ports [file join $::root cells cdta.spice]
} -result {p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss}

test bench-ports-fixture {the ports of the views stage's netlist (tests/cases/bench/cdta.spice), in order} -body {
    ::distil::bench::subckt_ports [file join $::cases cdta.spice]
} -result {p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss}

test bench-ports-bench {the bench drives the thirteen ports of the second design} -body {
    set ::distil::bench::ports
} -result {p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss}

test bench-dut-line-order {the DUT line follows the netlist's port order, each port to its node} -body {
    ::distil::bench::dut_line {vss vdd vref vcp vcn ibc ib xm xp2 xp1 z n p}
} -result {xdut vss vdd vref vcp vcn ibc ib xm xp2 xp1 z n p cdta}

foreach {name pattern} {
    ports_unknown.spice {bench: port foo of cdta is not a node of the bench*}
    ports_missing.spice {bench: cdta has no port vss, which the bench drives}
    ports_twice.spice   {bench: port z of cdta stands twice in its port list}
    ports_first_design.spice {bench: cdta has no port vcn, which the bench drives}
    ports_no_vcp.spice  {bench: cdta has no port vcp, which the bench drives}
    no_subckt.spice     {bench: netlist */no_subckt.spice has no .subckt cdta line}
} {
    test bench-ports-[file rootname $name] "netlist $name: the DUT line is refused with one line" -body {
        set rc [catch {::distil::bench::dut_line [::distil::bench::subckt_ports [file join $::cases $name]]} msg]
        list $rc [one_line $msg] [string match $pattern $msg]
    } -result {1 1 1}
}

# ---- the deck ----------------------------------------------------------------------
proc deck_settings {args} {
    return [dict merge [dict create header h.spice netlist n.spice ports $::distil::bench::ports \
        ib_a 0.127238e-6 ibc_a 0.05e-6 ib2_a 0.254476e-6 vref_v 1.5 vcn_v 1.9 vcp_v 1.6] [dict create {*}$args]]
}

test bench-deck-cascode-gates {the deck holds vcn and vcp at the sizing result's voltages} -body {
    set deck [::distil::bench::cell_deck [deck_settings]]
    list [regexp -line {^vvcn vcn vss dc 1.9$} $deck] [regexp -line {^vvcp vcp vss dc 1.6$} $deck] \
        [regexp -line {^xdut p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss cdta$} $deck]
} -result {1 1 1}

test bench-deck-no-vcn {a deck without vcn_v is refused} -body {
    ::distil::bench::cell_deck [dict remove [deck_settings] vcn_v]
} -returnCodes error -result {bench: the deck needs vcn_v}

test bench-deck-vcp-garbled {a deck with vcp_v not a number is refused} -body {
    ::distil::bench::cell_deck [deck_settings vcp_v 1.6V]
} -returnCodes error -result {bench: vcp_v = '1.6V' is not a positive number}

# ---- the sizing result ------------------------------------------------------------
proc with_size_env {value script} {
    set had [info exists ::env(DISTIL_SIZE_RESULT)]
    if {$had} { set old $::env(DISTIL_SIZE_RESULT) }
    if {$value eq ""} { unset -nocomplain ::env(DISTIL_SIZE_RESULT) } else { set ::env(DISTIL_SIZE_RESULT) $value }
    set rc [catch {uplevel 1 $script} out]
    if {$had} { set ::env(DISTIL_SIZE_RESULT) $old } else { unset -nocomplain ::env(DISTIL_SIZE_RESULT) }
    return [list $rc $out]
}

test bench-size-stub {the stub sizing result is read from DISTIL_SIZE_RESULT} -body {
    lassign [with_size_env $::stub { ::distil::bench::size_result }] rc d
    list $rc [dict get $d ib_port_a] [::distil::bench::gm_pred $d tt_hot]
} -result {0 0.127238e-6 7.626e-6}

foreach {name pattern} {
    no_such.dict        {bench: sizing result */no_such.dict (DISTIL_SIZE_RESULT) is missing}
    size_garbled.dict   {bench: sizing result from */size_garbled.dict is not a dict}
    size_negative.dict  {bench: sizing result from */size_negative.dict: ib_port_a = '-0.127238e-6' is not a positive number}
    size_no_vref.dict   {bench: sizing result from */size_no_vref.dict has no vref_v}
    size_no_vcn.dict    {bench: sizing result from */size_no_vcn.dict has no vcn_v}
    size_no_vcp.dict    {bench: sizing result from */size_no_vcp.dict has no vcp_v}
    size_vcp_zero.dict  {bench: sizing result from */size_vcp_zero.dict: vcp_v = '0' is not a positive number}
} {
    test bench-size-[file rootname $name] "sizing result $name stops with one line" -body {
        lassign [with_size_env [file join $::cases $name] { ::distil::bench::size_result }] rc msg
        list $rc [one_line $msg] [string match $pattern $msg]
    } -result {1 1 1}
}

test bench-size-no-corner {a sizing result without the corner's gm stops with one line} -body {
    lassign [with_size_env [file join $::cases size_no_corner.dict] {
        ::distil::bench::gm_pred [::distil::bench::size_result] tt_hot
    }] rc msg
    list $rc [string match {bench: the sizing result predicts no gm at corner tt_hot*} $msg]
} -result {1 1}

# Neither the environment variable nor ::distil::size::result: a fresh interpreter
# with only the util and bench stages loaded.
test bench-size-neither {no DISTIL_SIZE_RESULT and no ::distil::size::result: one clear line} -body {
    set i [interp create]
    $i eval [list set ::distil_lib [file join $::root lib distil]]
    $i eval {
        namespace eval ::distil { variable root [file dirname [file dirname $::distil_lib]] }
        source [file join $::distil_lib util.tcl]
        source [file join $::distil_lib bench.tcl]
    }
    lassign [with_size_env "" { $i eval ::distil::bench::size_result }] rc msg
    interp delete $i
    list $rc $msg
} -result {1 {bench: no sizing result: ::distil::size::result does not exist (lib/distil/size.tcl) and DISTIL_SIZE_RESULT is not set}}

# ---- the ngspice log ----------------------------------------------------------------
# ngspice's own words for a deck it could not run (tests/cases/bench/bad_model.spice).
set ::bad_log "Circuit: * cell bench\nError: unknown subckt: xdut.xm1 p p vss vss xdut.sky130_fd_pr__nfet_nosuchmodel\n    Simulation interrupted due to error!\n"
# Tcl's regexp reads \b as a backspace, so a pattern with it would let this line
# through.
test bench-log-error {an ngspice error line in the log is found} -body {
    lindex [::distil::util::spice_errors $::bad_log] 0
} -result {Error: unknown subckt: xdut.xm1 p p vss vss xdut.sky130_fd_pr__nfet_nosuchmodel}
test bench-log-clean {a figure named error_pct = 1 is not an error line} -body {
    ::distil::util::spice_errors "error_pct = 1.5\nNo. of Data Rows : 3\n"
} -result {}

# ---- the bench: exit status and its output ----------------------------------------
# Runs benches/cell.tcl in its own tclsh: {exit-code stdout stderr}.
proc run_bench {envs args} {
    set err [file join $::dir stderr.txt]
    set cmd [list env -u SIGNOFF_CORNER -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u DISTIL_SIZE_RESULT {*}$envs \
        [info nameofexecutable] [file join $::root benches cell.tcl] {*}$args]
    set rc [catch {exec {*}$cmd 2> $err} out]
    set f [open $err]; set e [string trim [read $f]]; close $f
    if {$rc} { set out "" }
    if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS"} { set rc [lindex $::errorCode 2] }
    return [list $rc $out $e]
}
set ::names {alpha_p alpha_n gm_pred_err_pct gm_ratio x_copy_err_pct gm_xp1_us gm_xp2_us gm_xm_us rz_mohm isupply_ua zin_p_kohm zout_x_mohm gm_phase_deg alpha_phase_deg vds_margin_mv}

# The bench's default netlist is tested by bench-ports-cell; the runs take the views
# stage's netlist of the second design.
set ::net [file join $::cases cdta.spice]

test bench-run-tt {the bench at tt prints the fifteen figures, each a number, and nothing else} -body {
    lassign [run_bench [list DISTIL_SIZE_RESULT=$::stub] --corner tt --netlist $::net --dir [file join $::dir tt]] rc out err
    set names {}
    set ok 1
    foreach line [split $out \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> n v] || ![::distil::measure::is_number $v]} { set ok 0 }
        lappend names $n
    }
    set ::tt_out $out
    list $rc $ok [expr {$names eq $::names}] $err
} -result {0 1 1 {}}

# The simulated supply against the size stage's formula at the stub's currents:
# 1.01791 uA x (3 + 1/8) + 0.4 uA x (3 + 1/8 + 1/8) = 3.18097 + 1.30000 = 4.48097 uA.
# The schematic at tt draws about 1 % less (the tail copies at their own VSD).
test bench-run-supply {the bench's isupply_ua at tt within 3 % of the supply formula's 4.48097 uA} -body {
    regexp -line {^isupply_ua = (\S+)$} $::tt_out -> sim
    set hand 4.48097
    set formula [expr {[::distil::size::supply_formula 1.01791e-6 0.4e-6] * 1e6}]
    list [format %.5f $formula] [expr {abs($sim - $hand) <= 0.03 * $hand}]
} -result {4.48097 1}

# The same cell with its ports in reverse order, the .subckt line split over
# continuation lines: the figures must not change.
test bench-run-reordered-ports {ports in another order give the same figures (the DUT line by name)} -body {
    set src [::distil::util::read $::net]
    set rev ".subckt cdta vss vdd vref vcp vcn ibc\n+ ib xm xp2 xp1\n+ z n p"
    set text [regsub -line {^\.subckt cdta .*$} $src [string map {\\ \\\\ & \\&} $rev]]
    set net [::distil::util::write [file join $::dir reordered.spice] $text]
    lassign [run_bench [list DISTIL_SIZE_RESULT=$::stub] --corner tt --netlist $net --dir [file join $::dir reordered]] rc out err
    list $rc [expr {$out eq $::tt_out}] [::distil::bench::subckt_ports $net]
} -result {0 1 {vss vdd vref vcp vcn ibc ib xm xp2 xp1 z n p}}

# Under signoff: the header, netlist and folder from the environment.
test bench-run-signoff-env {with SIGNOFF_* set the bench gives the figures of --corner tt} -body {
    set d [file join $::dir signoff]
    file mkdir $d
    set h [::distil::util::write [file join $d header.spice] [::distil::corners::header tt]]
    lassign [run_bench [list DISTIL_SIZE_RESULT=$::stub SIGNOFF_CORNER=tt SIGNOFF_HEADER=$h \
        SIGNOFF_NETLIST=$::net SIGNOFF_DIR=$d]] rc out err
    list $rc [expr {$out eq $::tt_out}] [file exists [file join $d ac_z2.txt]]
} -result {0 1 1}

foreach {name envs args pattern} [list \
    size-missing [list DISTIL_SIZE_RESULT=[file join $::cases no_such.dict]] {--corner tt} {cell: bench: sizing result * is missing} \
    no-corner    [list DISTIL_SIZE_RESULT=$::stub] {} {cell: SIGNOFF_CORNER is not set and no --corner is given*} \
    bad-corner   [list DISTIL_SIZE_RESULT=$::stub] {--corner nocorner} {cell: corner: 'nocorner' is not a corner of the specification*} \
    bad-option   [list DISTIL_SIZE_RESULT=$::stub] {--corners tt} {cell: unknown option --corners*} \
    bad-model    [list DISTIL_SIZE_RESULT=$::stub] [list --corner tt --netlist [file join $::cases bad_model.spice]] {cell: ngspice: cell.sp: Error: unknown subckt: *} \
    bad-ports    [list DISTIL_SIZE_RESULT=$::stub] [list --corner tt --netlist [file join $::cases ports_unknown.spice]] {cell: bench: port foo of cdta*} \
    no-netlist   [list DISTIL_SIZE_RESULT=$::stub] [list --corner tt --netlist [file join $::cases no_such.spice]] {cell: netlist * is missing or unreadable} \
] {
    test bench-run-fail-$name "bench run ($name) exits non-zero with one line on stderr and prints no figure" -body {
        if {"--corner" in $args} { lappend args --dir [file join $::dir fail-$name] }
        lassign [run_bench $envs {*}$args] rc out err
        list [expr {$rc != 0}] $out [one_line $err] [string match $pattern $err]
    } -result {1 {} 1 1}
}


cleanupTests
