# Cell views
source [file join [file dirname [info script]] common.tcl]

set fixture [file join $::testdir cases layout cdta_devices.tcl]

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
        gm_target_s 10e-6 ib_tail_a 1e-6 ib_port_a 1.25e-7 ibc_a 0.25e-6 ibc_port_a 3.125e-8 vref_v 1.5]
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
        gm_target_s 10e-6 ib_tail_a 1e-6 ib_port_a 1.25e-7 ibc_a 0.25e-6 ibc_port_a 3.125e-8 vref_v 1.5]} msg
    list $msg [glob -nocomplain -directory $dir *]
} -result {{devices: mp1 in the sizing result has no l} {}}

test views-devices-2 {a device of another kind is refused} -body {
    set d [distil::views::read_devices $fixture]
    dict set d devices mp1 kind nmos
    distil::views::check_devices $d test
} -returnCodes error -result {devices: mp1 in test has kind 'nmos', not nfet or pfet}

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


test views-cli-1 {views refuses a sizing result made for another chip} -body {
    set dir [scratch views-cli]
    set res [file join $dir other.dict]
    ::distil::util::write $res [dict create chip someother gm_pred_s {tt 1e-5}]
    set rc [catch {exec env DISTIL_SIZE_RESULT=$res [info nameofexecutable] [file join $::root bin distil-gm] views [file join $::root chips ref.tcl]} msg]
    list $rc [string match "*the sizing result is not chip ref's*" $msg]
} -result {1 1}

cleanupTests
