# Resistor temperature coefficient study
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# The kit's ngspice model gives res_xhigh_po no temperature coefficient. This study
# runs the biquad schematic at a corner and temperature with every res_xhigh_po
# either as the kit draws it or as a plain resistor of its 27 C value carrying the
# card's tc1 and tc2, and finds the trim code whose BP peak is nearest f0.
namespace eval ::tempco {
    variable tc1 -2.47e-3        ;# the card's first-order coefficient, 1/K
    variable tc2 2.7e-6          ;# the card's second-order coefficient, 1/K2
    variable f0 159.155e3        ;# the reference chip's f0, Hz
    variable hold 0.83           ;# io1, io2 held near a CDTA input's DC, V
}

proc ::tempco::usage {} { return "usage: tclsh benches/tempco.tcl --corner C --temp T ?--resistor kit|card? ?--dir DIR?" }

# Every res_xhigh_po instance of a netlist as a plain resistor at a corner
proc ::tempco::plain_resistors {text corner} {
    variable tc1; variable tc2
    set p [::distil::tables::passives $corner]
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^x(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\dp\d\d)\s+l=(\S+)} $line -> name a b tag l]} {
            set w [string map {p .} $tag]
            if {![dict exists $p res_rsq_w${tag}_ohm]} { error "tempco: the tables hold no res_xhigh_po of width $w um" }
            set r [expr {[dict get $p res_rsq_w${tag}_ohm] * $l / $w + 2.0 * [dict get $p res_rend_w${tag}_ohm]}]
            lappend out "r$name $a $b [::distil::util::num $r] tc1=$tc1 tc2=$tc2"
            incr n
            continue
        }
        lappend out $line
    }
    if {$n == 0} { error "tempco: the netlist holds no res_xhigh_po" }
    return [list [join $out \n] $n]
}

proc ::tempco::main {argv} {
    variable f0; variable hold
    set o [dict create --resistor kit --dir ""]
    if {[llength $argv] % 2} { error "tempco: [usage]" }
    foreach {k v} $argv {
        if {$k ni {--corner --temp --resistor --dir}} { error "tempco: unknown option $k; [usage]" }
        dict set o $k $v
    }
    foreach k {--corner --temp} { if {![dict exists $o $k]} { error "tempco: $k is missing; [usage]" } }
    set corner [dict get $o --corner]
    set temp [dict get $o --temp]
    set kind [dict get $o --resistor]
    if {$kind ni {kit card}} { error "tempco: --resistor is kit or card, not '$kind'" }
    if {![string is double -strict $temp]} { error "tempco: --temp '$temp' is not a number" }
    set dir [dict get $o --dir]
    if {$dir eq ""} { set dir [file join $::root build bench tempco ${corner}_${temp}_$kind] }
    file mkdir $dir

    # Write the netlist and the header at the temperature
    set netlist [::distil::util::read [file join $::root build cells biquad.spice]]
    set replaced 0
    if {$kind eq "card"} { lassign [plain_resistors $netlist $corner] netlist replaced }
    ::distil::util::write [file join $dir biquad.spice] $netlist
    set header [regsub -line {^\.temp .*$} [::distil::corners::header $corner] ".temp $temp"]
    ::distil::util::write [file join $dir header.spice] $header
    set chip [::distil::chip::load [file join $::root chips ref.tcl]]
    set ports [::distil::biquad::ports $chip]

    # Write the deck: every code, op then AC
    set lines [list "* resistor tempco study: biquad at $corner, $temp C, res_xhigh_po as $kind ($replaced plain)" \
        ".include header.spice" ".include biquad.spice" "vdd vdd 0 {vdd}" "vvss vss 0 0" \
        "iiin vss iin dc 0 ac 1" "vio1 io1 vss dc $hold" "vio2 io2 vss dc $hold"]
    for {set k 0} {$k < 5} {incr k} { lappend lines "vtrim$k trim$k vss dc 0" }
    set nets [lmap p $ports { expr {[regexp {^trim\[(\d)\]$} $p -> k] ? "trim$k" : $p} }]
    # Steer the op with nodesets on the bias and signal nets. With gmin stepping
    # switched off, source stepping failed on the AC's own op at low codes and the
    # sweep that followed was false.
    lappend lines "xdut [join $nets] biquad" \
        ".option noopiter" ".nodeset v(xdut.vcn)=1.98 v(xdut.vref)=1.24 v(xdut.vcp)=1.57 v(xdut.z1)=1.24 v(xdut.z2)=1.24 v(iin)=$hold v(xdut.p2)=$hold v(xdut.n1)=$hold v(xdut.n2)=$hold" ".control"
    for {set code 0} {$code < 32} {incr code} {
        for {set k 0} {$k < 5} {incr k} { lappend lines "alter vtrim$k dc = [expr {($code >> $k) & 1 ? [dict get [::distil::corners::get $corner] vdd] : 0}]" }
        lappend lines "op" "print $code v(xdut.z1) v(xdut.z2) v(xdut.vref) i(vdd)" "ac dec 400 30e3 1e6" \
            "let bp = mag(i(vio1))" "meas ac peak$code max bp" "destroy all"
    }
    lappend lines ".endc" ".end"
    ::distil::util::write [file join $dir tempco.sp] "[join $lines \n]\n"
    set here [pwd]; cd $dir
    set rc [catch {::distil::util::ngspice tempco.sp tempco.log} msg]
    cd $here
    if {$rc} { error "tempco: [lindex [split $msg \n] 0]" }

    # Read every code's op and peak
    set log [::distil::util::read [file join $dir tempco.log]]
    set best ""; set rows {}; set false {}
    for {set code 0} {$code < 32} {incr code} {
        set vals {}
        foreach v {v(xdut.z1) v(xdut.z2) v(xdut.vref) i(vdd)} {
            set pat "[string map {( \\( ) \\) . \\.} $v] = (\\S+)"
            set all [regexp -all -inline -line "^$pat" $log]
            lappend vals [lindex $all [expr {2 * $code + 1}]]
        }
        if {![regexp -line "^peak$code\\s+=\\s+(\\S+)\\s+at=\\s+(\\S+)" $log -> pk fp]} {
            error "tempco: code $code printed no peak"
        }
        lassign $vals z1 z2 vref idd
        if {abs($z1 - $vref) > 0.1 || abs($z2 - $vref) > 0.1} {
            lappend false $code
            puts [format "code %2d: a false DC point (z1 %.3f V, z2 %.3f V, vref %.3f V), left out" $code $z1 $z2 $vref]
            continue
        }
        lappend rows [list $code $fp $pk [expr {-$idd}]]
        set e [expr {abs($fp / $f0 - 1.0)}]
        if {$best eq "" || $e < [lindex $best 0]} { set best [list $e $code $fp $pk [expr {-$idd}]] }
    }
    foreach r $rows { puts [format "code %2d: BP peak %.2f kHz, gain %.3f, supply %.3f uA" [lindex $r 0] [expr {[lindex $r 1] / 1e3}] [lindex $r 2] [expr {[lindex $r 3] * 1e6}]] }
    lassign $best e code fp pk idd
    if {[llength $rows] < 16} { error "tempco: only [llength $rows] of 32 codes reached the real DC point" }
    lassign [lindex $rows 0] low_code f_low; lassign [lindex $rows end] high_code f_high
    puts [format "best_code = %d" $code]
    puts [format "best_f0_khz = %.3f" [expr {$fp / 1e3}]]
    puts [format "best_f0_err_pct = %.3f" [expr {100.0 * ($fp / $f0 - 1.0)}]]
    puts [format "f0_code%d_khz = %.3f" $low_code [expr {$f_low / 1e3}]]
    puts [format "f0_code%d_khz = %.3f" $high_code [expr {$f_high / 1e3}]]
    puts "false_codes = [llength $false] ([join $false { }])"
    puts [format "isupply_best_ua = %.4g" [expr {$idd * 1e6}]]
    puts [format "isupply_code16_ua = %.4g" [expr {[lindex [lindex $rows 16] 3] * 1e6}]]
}

if {[catch {::tempco::main $argv} msg]} {
    puts stderr $msg
    exit 1
}
