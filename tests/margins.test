# Saturation margins
source [file join [file dirname [info script]] common.tcl]

set ::cases [file join $::testdir cases margins]
set ::stack [file join $::cases stack.spice]

test margins-fets-1 {the transistors of a cell, resistors left out, in netlist order} -body {
    dict keys [distil::measure::netlist_fets $::stack stack]
} -result {xd1 xd2 xt1 xt2 xa xb xc}

test margins-fets-2 {a transistor's nodes and model} -body {
    dict get [distil::measure::netlist_fets $::stack stack] xc
} -result {d out g vc s c b vss model sky130_fd_pr__nfet_g5v0d10v5}

test margins-fets-3 {a transistor with three nodes stops with one line} -body {
    distil::measure::netlist_fets [file join $::cases short_line.spice] short
} -returnCodes error -match glob -result {measure: netlist * transistor xa has 3 nodes, not 4}

test margins-fets-4 {a cell without a transistor stops with one line} -body {
    distil::measure::netlist_fets [file join $::cases no_fet.spice] nofet
} -returnCodes error -match glob -result {measure: netlist * has no transistor in .subckt nofet}

test margins-fets-5 {a missing netlist stops with one line} -body {
    distil::measure::netlist_fets [file join $::cases absent.spice] stack
} -returnCodes error -match glob -result {file: * is missing or unreadable}

# The tail xt1/xt2 and the diode stack xd1/xd2 each join on a net of their own;
# the cascode xc over xb joins on c too, but their gates differ. The tail is written
# with its upper device's drain on vdd, so only the rail tells its drain end.
test margins-stacks-1 {the rail-side devices of the two stacks, nothing else} -body {
    set fets [distil::measure::netlist_fets $::stack stack]
    distil::measure::stack_followers $fets {in out ib vc vdd vss}
} -result {xd1 xt1}

test margins-stacks-2 {a joining net that is a port is no stack} -body {
    set fets [distil::measure::netlist_fets $::stack stack]
    distil::measure::stack_followers $fets {in out ib vc vdd vss m2}
} -result {xd1}

test margins-stacks-3 {a three-device sink keeps only its drain-end device} -body {
    set fets [distil::measure::netlist_fets [file join $::cases long.spice] long]
    distil::measure::stack_followers $fets {o g a b vc vdd vss}
} -result {xb3 xc3 xp2}

test margins-stacks-4 {a stack between two signal nets takes its drain end from the netlist} -body {
    set fets [distil::measure::netlist_fets [file join $::cases long.spice] long]
    set p1 [dict get $fets xp1]; set p2 [dict get $fets xp2]
    dict set fets xp1 [dict merge $p1 {d t1 s a}]
    dict set fets xp2 [dict merge $p2 {d b s t1}]
    distil::measure::stack_followers $fets {o g a b vc vdd vss}
} -result {xb3 xc3 xp1}

test margins-stacks-5 {the stack between signal nets alone, as the netlist writes it} -body {
    set fets [distil::measure::netlist_fets [file join $::cases long.spice] long]
    distil::measure::stack_followers [dict remove $fets xa3 xb3 xc3] {o g a b vc vdd vss}
} -result {xp2}

# An extraction writes the sink's lower device with its drain on the outer net, so
# both outer nets read as drains; the nets' voltages orient the stack.
proc written_both_ways {} {
    set fets [distil::measure::netlist_fets [file join $::cases long.spice] long]
    set fets [dict remove $fets xa3 xb3 xc3 xk]
    dict set fets xp2 [dict merge [dict get $fets xp2] {d b s t1}]
    return $fets
}

test margins-stacks-6 {a pfet stack written with both outer nets as drains: the lower net is the drain end, in both orders} -body {
    list [distil::measure::stack_followers [written_both_ways] {o g a b vc vdd vss} {vdd vss} {a 2.1 b 1.2}] \
         [distil::measure::stack_followers [written_both_ways] {o g a b vc vdd vss} {vdd vss} {a 1.2 b 2.1}]
} -result {xp1 xp2}

test margins-stacks-7 {an nfet stack written with both outer nets as drains: the higher net is the drain end, in both orders} -body {
    set fets {}
    dict set fets xm1 {d gp g gn s t b vss model sky130_fd_pr__nfet_g5v0d10v5}
    dict set fets xm2 {d sr g gn s t b vss model sky130_fd_pr__nfet_g5v0d10v5}
    list [distil::measure::stack_followers $fets {gp sr vdd vss} {vdd vss} {gp 1.9 sr 0.13}] \
         [distil::measure::stack_followers $fets {gp sr vdd vss} {vdd vss} {gp 0.13 sr 1.9}]
} -result {xm2 xm1}

test margins-stacks-8 {a voltage that is no number stops} -body {
    distil::measure::stack_followers [written_both_ways] {o g a b vc vdd vss} {vdd vss} {a 2.1V b 1.2}
} -returnCodes error -result {measure: net a holds '2.1V', not a voltage}

# The least margin of rows {device margin_mv vds vdsat id}, one group at a time
test margins-group-1 {the least margin of a group, least last and least first} -body {
    set rows {{xcdta1.xa 120.0 0.3 0.18 1e-7} {xbias.xk 90.0 0.2 0.11 1e-7} {xcdta2.xb 101.5 0.3 0.2 1e-7}}
    list [distil::measure::least_margin $rows xcdta] [distil::measure::least_margin [lreverse $rows] xcdta]
} -result {{101.5 xcdta2.xb} {101.5 xcdta2.xb}}

test margins-group-2 {a group with no row stops with one line} -body {
    distil::measure::least_margin {{xbias.xk 90.0 0.2 0.11 1e-7}} xcdta
} -returnCodes error -result {measure: no transistor of xcdta has a margin}

test margins-group-3 {a garbled margin stops with one line} -body {
    distil::measure::least_margin {{xcdta1.xa 1O0 0.3 0.18 1e-7}} xcdta
} -returnCodes error -result {measure: the margin of xcdta1.xa is '1O0', not a number}

# Margins |VDS| - |VDSAT|: 0.7, 0.5 and 0.15 V.
proc margin_fets {} { return {xa {model m} xb {model m} xc {model m}} }

test margins-least-1 {the least margin, least last} -body {
    lassign [distil::measure::vds_margin [file join $::cases three.txt] [margin_fets] {}] m d
    list [format %.3f $m] $d
} -result {0.150 xc}

test margins-least-2 {the least margin, least first} -body {
    lassign [distil::measure::vds_margin [file join $::cases three_reversed.txt] [margin_fets] {}] m d
    list [format %.3f $m] $d
} -result {0.150 xa}

test margins-least-3 {a device left out does not count} -body {
    lassign [distil::measure::vds_margin [file join $::cases three.txt] [margin_fets] {xc}] m d
    list [format %.3f $m] $d
} -result {0.500 xb}

test margins-least-4 {a device without its values stops with one line} -body {
    distil::measure::vds_margin [file join $::cases two_of_three.txt] [margin_fets] {}
} -returnCodes error -match glob -result {measure: * has no vds_3 for xc}

test margins-least-5 {every device left out stops with one line} -body {
    distil::measure::vds_margin [file join $::cases three.txt] [margin_fets] {xa xb xc}
} -returnCodes error -match glob -result {measure: every transistor of * is left out*}

test margins-least-6 {a garbled value stops with one line} -body {
    distil::measure::vds_margin [file join $::cases garbled.txt] [margin_fets] {}
} -returnCodes error -match glob -result {measure: results file * is garbled*}

test margins-lines-1 {the control lines name each device of the instance} -body {
    set fets [distil::measure::netlist_fets $::stack stack]
    set lines [distil::measure::margin_lines $fets xdut]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {15 {let vds_1 = @m.xdut.xd1.msky130_fd_pr__pfet_g5v0d10v5[vds]} {wrdata margins.txt vds_1 vdsat_1 vds_2 vdsat_2 vds_3 vdsat_3 vds_4 vdsat_4 vds_5 vdsat_5 vds_6 vdsat_6 vds_7 vdsat_7}}

# A second simulation of one margin: the diode stack's lower device at 0.1 uA, with
# VDS and VDSAT read back from ngspice's own operating point print.
test margins-ngspice-1 {the margin file of a real run holds the op's values} -body {
    set dir [scratch margins]
    set fets [distil::measure::netlist_fets $::stack stack]
    set deck "* margins of the stack cell\n[distil::corners::header tt]"
    append deck ".include $::stack\nvdd vdd 0 3.3\nvvss vss 0 0\niib ib 0 0.1u\niin vdd in 0.25u\nvvc vc 0 1.2\nvout out 0 1.0\n"
    append deck "xdut in out ib vc vdd vss stack\n.control\nset wr_vecnames\nset wr_singlescale\nop\n"
    append deck "[join [distil::measure::margin_lines $fets] \n]\nprint @m.xdut.xd2.msky130_fd_pr__pfet_g5v0d10v5\[vds\] @m.xdut.xd2.msky130_fd_pr__pfet_g5v0d10v5\[vdsat\]\n.endc\n.end\n"
    distil::util::write [file join $dir m.sp] $deck
    set here [pwd]; cd $dir
    set log [distil::util::ngspice m.sp m.log]
    cd $here
    regexp {\[vds\] = (\S+)} $log -> vds
    regexp {\[vdsat\] = (\S+)} $log -> vdsat
    set data [distil::measure::read_results [file join $dir margins.txt]]
    set got [expr {abs([distil::measure::real_part [distil::measure::value_at $data vds_2]]) - abs([distil::measure::real_part [distil::measure::value_at $data vdsat_2]])}]
    expr {abs($got - (abs($vds) - abs($vdsat))) < 1e-6}
} -result 1

cleanupTests
