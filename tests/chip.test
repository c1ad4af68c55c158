# Chip dictionary
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::cases [lsort [glob -directory [file join $::testdir cases chip] *.tcl]]
set ::chips [lsort [glob -directory [file join $::root chips] *.tcl]]

# Every call that could write while SCRIPT runs: open for writing, file
# mkdir/copy/rename/delete/link/attributes/mtime, exec. Returns {result writes}.
proc writes_during {script} {
    set ::written {}
    set watch {
        {::open}  {apply {{cmd op} {
            set mode [expr {[llength $cmd] > 2 ? [lindex $cmd 2] : "r"}]
            if {[regexp {[wa+]|WRONLY|RDWR|CREAT|APPEND|TRUNC} $mode]} { lappend ::written $cmd }
        }}}
        {::file}  {apply {{cmd op} {
            if {[lindex $cmd 1] in {mkdir copy rename delete link attributes mtime atime}} { lappend ::written $cmd }
        }}}
        {::exec}  {apply {{cmd op} { lappend ::written $cmd }}}
    }
    foreach {c p} $watch { trace add execution $c enter $p }
    set rc [catch {uplevel 1 $script} res]
    foreach {c p} $watch { trace remove execution $c enter $p }
    return [list $rc $res $::written]
}

# Each bad input of tests/cases/chip/ holds one fault, and its header names the key
# and the reason; it must stop with one line naming them and write nothing, both
# through distil::chip::load and through bin/distil-gm solve.
proc header {path field} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line "^# $field: (.+)\$" $text -> v]} { error "$path has no '# $field:' line" }
    return [string trim $v]
}

# ---- the chips of the project load -----------------------------------------------

test chip-chips-exist {the reference chip and two more are in chips/} -body {
    expr {[llength $::chips] >= 3 && [file exists [file join $::root chips ref.tcl]]}
} -result 1

foreach path $::chips {
    test chip-load-[file rootname [file tail $path]] "[file tail $path] loads and writes nothing" -body {
        lassign [writes_during {distil::chip::load $path}] rc d w
        list $rc [dict get $d kit] [dict get $d supply] [dict get $d targets H0] $w
    } -result {0 sky130A 3.3 1.0 {}}
}

test chip-ref-values {the reference chip is the design point} -body {
    set d [distil::chip::load [file join $::root chips ref.tcl]]
    list [dict get $d name] [dict get $d targets] [dict get $d C1] [dict get $d C2] \
        [dict get $d trim_bits] [llength [dict get $d pins]]
} -result {ref {f0 159155.0 Q 1.0 H0 1.0} 1e-11 1e-11 5 10}

test chip-pin-order-free {pins may come in any order; the set is what counts} -body {
    set d [distil::chip::load [file join $::root chips ref.tcl]]
    dict set d pins [lreverse [dict get $d pins]]
    dict get [distil::chip::validate $d] pins
} -result {vss vdd {trim[0]} {trim[1]} {trim[2]} {trim[3]} {trim[4]} io2 io1 iin}

test chip-other-trim-width {a 3-bit trim with its three trim pins is refused in one line: the release builds 5 bits} -body {
    set d [distil::chip::load [file join $::root chips ref.tcl]]
    dict set d trim_bits 3
    dict set d pins {iin io1 io2 trim[2] trim[1] trim[0] vdd vss}
    distil::chip::validate $d
} -returnCodes error -result {chip dict: key 'trim_bits': 3 bits is not the 5-bit trim that this release builds}

test chip-missing-file {a chip file that is not there stops with one line} -body {
    lassign [writes_during {distil::chip::load [file join $::root chips no_such_chip.tcl]}] rc msg w
    list $rc [regexp {^chip \S+no_such_chip.tcl: the file is missing or unreadable$} $msg] $w
} -result {1 1 {}}

test chip-no-substitution {a chip file is read as data: a bracketed command is not run} -body {
    set d [distil::chip::load [file join $::root chips ref.tcl]]
    dict set d name {[exit 3]}
    list [catch {distil::chip::validate $d} msg] $msg
} -result {1 {chip dict: key 'name': '[exit 3]' is not a name (a letter, then letters, digits or _)}}

test chip-just-past-limits {values just past each numeric limit are told apart} -body {
    set d [distil::chip::load [file join $::root chips ref.tcl]]
    set out {}
    foreach {key good bad} {C1 1e-300 -1e-300 C2 1e-300 0} {
        set g $d; dict set g $key $good
        set b $d; dict set b $key $bad
        lappend out [catch {distil::chip::validate $g}] [catch {distil::chip::validate $b}]
    }
    foreach {key good bad} {supply 3.3 3.3001} {
        set g $d; dict set g $key $good
        set b $d; dict set b $key $bad
        lappend out [catch {distil::chip::validate $g}] [catch {distil::chip::validate $b}]
    }
    foreach {tk good bad} {f0 1e-3 -1e-3 Q 1e-6 0 H0 1.0 1.000001} {
        set g $d; dict set g targets $tk $good
        set b $d; dict set b targets $tk $bad
        lappend out [catch {distil::chip::validate $g}] [catch {distil::chip::validate $b}]
    }
    foreach {good bad} {5 4 5 6} {
        set g $d; dict set g trim_bits $good; dict set g pins [distil::chip::expected_pins $good]
        set b $d; dict set b trim_bits $bad;  dict set b pins [distil::chip::expected_pins $bad]
        lappend out [catch {distil::chip::validate $g}] [catch {distil::chip::validate $b}]
    }
    set out
} -result {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}

# ---- each bad input: one line naming the key and the reason, nothing written -----

test chip-cases-exist {there are bad-input cases, one a file} -body {
    expr {[llength $::cases] >= 20}
} -result 1

foreach path $::cases {
    set case [file rootname [file tail $path]]
    set key [header $path expect-key]
    set why [header $path expect-reason]
    # Structural faults name no key; they say "dict:" in its place.
    set keyre [expr {$key eq "dict" ? ": dict: " : ": key '[string map {. \\.} $key]': "}]

    test chip-case-$case-load "$case: load stops naming $key ($why) and writes nothing" -body {
        lassign [writes_during {distil::chip::load $path}] rc msg w
        list $rc [regexp -- $keyre $msg] [regexp -- $why $msg] \
            [llength [split $msg \n]] [regexp {^chip } $msg] $w
    } -result {1 1 1 1 1 {}}

    test chip-case-$case-cli "$case: distil-gm solve exits 1 with one line and prints nothing" -body {
        # Run from an empty folder: anything the command wrote there would show.
        set dir [scratch chip-cli]
        set here [pwd]
        cd $dir
        set rc [catch {exec [info nameofexecutable] [file join $::root bin distil-gm] \
            solve $path 2> [file join $dir stderr] > [file join $dir stdout]} out opts]
        cd $here
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
        set f [open [file join $dir stderr]]; set err [read $f]; close $f
        set f [open [file join $dir stdout]]; set std [read $f]; close $f
        set lines [split [string trimright $err \n] \n]
        list $code [llength $lines] [regexp -- $keyre $err] [string length $std] \
            [lsort [glob -nocomplain -tails -directory $dir *]]
    } -result {1 1 1 0 {stderr stdout}}
}

cleanupTests
