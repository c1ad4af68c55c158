# Cell views
source [file join [file dirname [info script]] common.tcl]

set fixture [file join $::testdir cases layout cdta_devices.tcl]
set fixture2 [file join $::testdir cases layout cdta2_devices.tcl]

# Device lines of a SPICE text as {name pins model w l nf m}, parameters by name.
proc devlines {text} {
    set text [regsub -all {\n\+} $text " "]
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set pins [lrange $words 0 3]
        set model [lindex $words 4]
        set p {}
        foreach w [lrange $words 5 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $w -> k v]} { dict set p [string tolower $k] $v }
        }
        lappend out [list [string tolower $name] $pins $model \
            [expr {double([dict get $p w])}] [expr {double([dict get $p l])}] [dict get $p nf] [dict get $p m]]
    }
    return [lsort $out]
}

test views-spice-1 {the subcircuit has the ports in order and one line per device} -body {
    set d [distil::views::read_devices $fixture]
    set text [distil::views::spice cdta $d]
    list [regexp -line {^\.subckt cdta p n z xp1 xp2 xm ib ibc vref vdd vss$} $text] \
        [llength [devlines $text]] [dict size [dict get $d devices]]
} -result {1 31 31}

test views-xschem-1 {xschem's netlist of the generated schematic equals the generated subcircuit} -body {
    set dir [scratch views-xschem]
    set d [distil::views::read_devices $fixture]
    distil::views::write_cell $dir cdta [dict create ports [dict get $d ports] devices [dict get $d devices] \
        gm_target_s 10e-6 ib_tail_a 1e-6 ib_port_a 1.25e-7 ibc_a 0.25e-6 ibc_port_a 3.125e-8 vref_v 1.5 vcn_v 1.9 vcp_v 1.6]
    file mkdir [file join $dir home .xschem]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec env HOME=[file join $dir home] xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} \
        -o [file join $dir xschem] [file join $dir xschem cdta.sch] 2>@1
    set a [devlines [::distil::util::read [file join $dir xschem cdta.spice]]]
    set b [devlines [::distil::util::read [file join $dir cells cdta.spice]]]
    expr {$a eq $b && [llength $a] == 31}
} -result 1

test views-devices-1 {a device without a length is refused and nothing is written} -body {
    set dir [scratch views-bad]
    set d [distil::views::read_devices $fixture]
    dict unset d devices mp1 l
    catch {distil::views::write_cell $dir cdta [dict create ports [dict get $d ports] devices [dict get $d devices] \
        gm_target_s 10e-6 ib_tail_a 1e-6 ib_port_a 1.25e-7 ibc_a 0.25e-6 ibc_port_a 3.125e-8 vref_v 1.5 vcn_v 1.9 vcp_v 1.6]} msg
    list $msg [glob -nocomplain -directory $dir *]
} -result {{devices: mp1 in the sizing result has no l} {}}

test views-devices-2 {a device of another kind is refused} -body {
    set d [distil::views::read_devices $fixture]
    dict set d devices mp1 kind nmos
    distil::views::check_devices $d test
} -returnCodes error -result {devices: mp1 in test has kind 'nmos', not nfet, pfet or res}

test views-devices-3 {a garbled device list is refused with one line} -body {
    set dir [scratch views-garbled]
    set f [file join $dir bad.tcl]
    ::distil::util::write $f "ports {p n}\ndevices \{ mp1 \{kind nfet\n"
    distil::views::read_devices $f
} -returnCodes error -match glob -result {devices: * is not a dict with ports and devices}

test views-devices-4 {a missing device list is refused with one line} -body {
    distil::views::read_devices /nonexistent/cdta_devices.tcl
} -returnCodes error -match glob -result {file: /nonexistent/cdta_devices.tcl is missing*}

test views-devices-5 {a zero width is refused} -body {
    set d [distil::views::read_devices $fixture]
    dict set d devices mn2 w 0
    distil::views::check_devices $d test
} -returnCodes error -result {devices: mn2 in test has w = '0'}


# ---- the second design: resistors ---------------------------------------------------
# Resistor lines of a SPICE text as {name pins model l mult}
proc reslines {text} {
    set text [regsub -all {\n\+} $text " "]
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*res_xhigh_po\S*)\s+(.*)$} $line -> name r0 r1 b model rest]} continue
        set p {}
        foreach w [regexp -all -inline {\S+} $rest] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $w -> k v]} { dict set p [string tolower $k] $v }
        }
        lappend out [list [string tolower $name] [list $r0 $r1 $b] [string tolower $model] \
            [expr {double([dict get $p l])}] [dict get $p mult]]
    }
    return [lsort $out]
}

test views-spice-2 {the second design: thirteen ports, 104 transistors and 8 resistors} -body {
    set d [distil::views::read_devices $fixture2]
    set text [distil::views::spice cdta $d]
    list [regexp -line {^\.subckt cdta p n z xp1 xp2 xm ib ibc vcn vcp vref vdd vss$} $text] \
        [llength [devlines [regsub -all -line {^x\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res.*$} $text ""]]] \
        [llength [reslines $text]] [dict size [dict get $d devices]]
} -result {1 104 8 112}

test views-res-1 {a resistor is written with the kit's res_xhigh_po model of its width, its length and mult 1} -body {
    set d [distil::views::read_devices $fixture2]
    set text [distil::views::spice cdta $d]
    list [lindex [regexp -line -inline {^xrn2 .*$} $text] 0] [lsearch -inline [reslines $text] rda*]
} -result {{xrn2 sn2 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=237.75 mult=1} {rda {sda vss vss} sky130_fd_pr__res_xhigh_po_0p69 93.43 1}}

test views-res-2 {each of the kit's widths names its own model} -body {
    lmap w {0.35 0.69 1.41 2.85 5.73} { distil::views::res_model $w }
} -result {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73}

test views-res-width {a resistor of a width the kit lacks is refused} -body {
    set d [distil::views::read_devices $fixture2]
    dict set d devices rn2 w 0.5
    distil::views::check_devices $d test
} -returnCodes error -result {devices: rn2 in test has w = 0.5, not a width of res_xhigh_po (0.35, 0.69, 1.41, 2.85, 5.73)}

foreach key {r0 r1 b w l} {
    test views-res-no-$key "a resistor without $key is refused" -body {
        set d [distil::views::read_devices $fixture2]
        dict unset d devices rn3 $key
        distil::views::check_devices $d test
    } -returnCodes error -result "devices: rn3 in test has no $key"
}

test views-res-zero-length {a resistor of zero length is refused} -body {
    set d [distil::views::read_devices $fixture2]
    dict set d devices rca l 0
    distil::views::check_devices $d test
} -returnCodes error -result {devices: rca in test has l = '0'}

foreach kind {cap resistor {}} {
    test views-kind-[expr {$kind eq "" ? "empty" : $kind}] "a device of kind '$kind' is refused" -body {
        set d [distil::views::read_devices $fixture2]
        dict set d devices rn2 kind $kind
        distil::views::check_devices $d test
    } -returnCodes error -result "devices: rn2 in test has kind '$kind', not nfet, pfet or res"
}

test views-res-write {a refused resistor writes nothing} -body {
    set dir [scratch views-res-bad]
    set d [distil::views::read_devices $fixture2]
    dict set d devices rdb w 1.0
    catch {distil::views::write_cell $dir cdta [dict create ports [dict get $d ports] devices [dict get $d devices] \
        gm_target_s 10e-6 ib_tail_a 1.01791e-6 ib_port_a 1.27238e-7 ibc_a 0.4e-6 ibc_port_a 5e-8 vref_v 1.5 vcn_v 1.9 vcp_v 1.6]} msg
    list [string match {devices: rdb in the sizing result has w = 1.0, not a width*} $msg] [glob -nocomplain -directory $dir *]
} -result {1 {}}

test views-sch-res-symbol {the schematic places each resistor as the kit's res_xhigh_po_0p69 symbol} -body {
    set d [distil::views::read_devices $fixture2]
    set sch [distil::views::xschem_sch cdta $d]
    list [regexp -all -line {^C \{sky130_fd_pr/res_xhigh_po_0p69\.sym\} } $sch] \
        [file exists [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr res_xhigh_po_0p69.sym]]
} -result {8 1}

test views-xschem-2 {the second design: xschem's netlist of the schematic equals the subcircuit, resistors included} -body {
    set dir [scratch views-xschem2]
    set d [distil::views::read_devices $fixture2]
    distil::views::write_cell $dir cdta [dict create ports [dict get $d ports] devices [dict get $d devices] \
        gm_target_s 10e-6 ib_tail_a 1.01791e-6 ib_port_a 1.27238e-7 ibc_a 0.4e-6 ibc_port_a 5e-8 vref_v 1.5 vcn_v 1.9 vcp_v 1.6]
    file mkdir [file join $dir home .xschem]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec env HOME=[file join $dir home] xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} \
        -o [file join $dir xschem] [file join $dir xschem cdta.sch] 2>@1
    set xs [::distil::util::read [file join $dir xschem cdta.spice]]
    set own [::distil::util::read [file join $dir cells cdta.spice]]
    list [expr {[reslines $xs] eq [reslines $own]}] [llength [reslines $xs]]
} -result {1 8}

test views-cli-1 {views refuses a sizing result made for another chip} -body {
    set dir [scratch views-cli]
    set res [file join $dir other.dict]
    ::distil::util::write $res [dict create chip someother gm_pred_s {tt 1e-5}]
    set rc [catch {exec env DISTIL_SIZE_RESULT=$res [info nameofexecutable] [file join $::root bin distil-gm] views [file join $::root chips ref.tcl]} msg]
    list $rc [string match "*the sizing result is not chip ref's*" $msg]
} -result {1 1}

cleanupTests
