# CDTA layout
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root layout place.tcl]
namespace import ::cdta::place::*

# ---- grid --------------------------------------------------------------------------

test layout-snap-nearest {snap rounds to the 0.005 um grid} -body {
    list [snap 1.0024] [snap 1.0026] [snap -0.0026]
} -result {1.000 1.005 -0.005}

test layout-snap-up {snap_up never shrinks a clearance} -body {
    list [snap_up 1.0001] [snap_up 1.005] [snap_up 1.0049]
} -result {1.005 1.005 1.005}

# ---- stub columns --------------------------------------------------------------------

test layout-columns-spread {three even columns spread over a span of four} -body {
    columns 0 4.2 0 0.7 3
} -result {0.000 2.800 4.200}

test layout-columns-odd {odd parity takes the pfet columns} -body {
    columns 0 4.2 1 0.7 3
} -result {0.700 2.100 3.500}

test layout-columns-at-limit {a span holding exactly three columns is enough} -body {
    columns 0 2.8 0 0.7 3
} -result {0.000 1.400 2.800}

test layout-columns-just-short {a span 0.01 um short of the third column fails} -body {
    columns 0 2.79 0 0.7 3
} -returnCodes error -result {place: span 0..2.79 um holds 2 columns of parity 0, 3 needed}

test layout-columns-empty {an inverted span fails} -body {
    columns 3 2 0 0.7 1
} -returnCodes error -result {place: column span 3..2 is empty}

test layout-span-needed {three columns need 4.2 um at a 0.7 um pitch} -body {
    span_needed 3 0.7
} -result 4.200

# ---- channel tracks ------------------------------------------------------------------

test layout-tracks-just-apart {a net starting 0.99 um after another ends needs its own track} -body {
    tracks {a {0 5} b {5.99 9}} 1.0
} -result {a 0 b 1}

test layout-tracks-share {a net starting 1.0 um after another ends shares its track} -body {
    tracks {a {0 5} b {6.0 9}} 1.0
} -result {a 0 b 0}

test layout-tracks-order {the result does not depend on the order of the nets} -body {
    set one [tracks {a {0 1} b {0 2} c {3 4}} 1.0]
    set two [tracks {c {3 4} b {0 2} a {0 1}} 1.0]
    list [dict get $one a] [dict get $one b] [dict get $one c] \
         [dict get $two a] [dict get $two b] [dict get $two c]
} -result {0 1 0 0 1 0}

test layout-tracks-lowest-free {a net takes the lowest track that is free} -body {
    tracks {a {0 10} b {0 2} c {3.5 4}} 1.0
} -result {a 0 b 1 c 1}

test layout-tracks-garbled {an interval that is not two numbers fails} -body {
    tracks {a {x 3}} 1.0
} -returnCodes error -result {place: net a has a bad interval 'x 3'}

test layout-tracks-inverted {an interval whose end comes before its start fails} -body {
    tracks {a {5 3}} 1.0
} -returnCodes error -result {place: net a has a bad interval '5 3'}

# ---- wells and fingers ---------------------------------------------------------------

test layout-well-groups {runs of one body share a well, each change starts a new one} -body {
    well_groups {a b c d} {vdd vdd cs vdd}
} -result {{vdd {a b}} {cs c} {vdd d}}

test layout-fingers-at-limit {0.42 um fingers are drawn, m copies become fingers} -body {
    list [fingers x {w 0.42 nf 1 m 1}] [fingers x {w 0.84 nf 2 m 3}]
} -result {{0.420 1} {0.420 6}}

test layout-fingers-just-under {0.415 um fingers are refused} -body {
    fingers mx {w 0.83 nf 2 m 1}
} -returnCodes error -result {place: mx has fingers of 0.415 um, under the kit's 0.42 um}

test layout-fingers-off-grid {a finger off the grid goes to the nearest point} -body {
    fingers x {w 2 nf 3 m 1}
} -result {0.665 3}

# ---- the Magic script ----------------------------------------------------------------

# Runs layout/cdta.tcl in folder DIR with CDTA_DEVICES=PATH; returns {status stdout stderr}.
proc magic_layout {dir path} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(CDTA_DEVICES) $path
    set old [pwd]
    cd $dir
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::root layout cdta.tcl] < /dev/null > out.log 2> err.log}]
    cd $old
    unset ::env(CDTA_DEVICES)
    set f [open [file join $dir out.log]]; set out [read $f]; close $f
    set f [open [file join $dir err.log]]; set err [read $f]; close $f
    return [list $status $out [string trim $err]]
}

proc errlines {err} {
    set n 0
    foreach l [split $err \n] { if {[string match "cdta layout: error:*" $l]} { incr n } }
    return $n
}

# The fixture with one device's keys changed (KV: key value ...), written into DIR.
proc variant {dir dev kv} {
    set f [open [file join $::testdir cases layout cdta_devices.tcl]]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] { if {![regexp {^\s*#} $line]} { lappend lines $line } }
    set d [join $lines \n]
    foreach {key val} $kv { dict set d devices $dev $key $val }
    set path [file join $dir devices.tcl]
    set f [open $path w]
    puts $f "ports {[dict get $d ports]}"
    puts $f "devices {"
    dict for {n v} [dict get $d devices] { puts $f "  $n {$v}" }
    puts $f "}"
    close $f
    return $path
}

test layout-magic-fixture {the fixture draws a cell with its 11 ports labelled on metal2} -body {
    set dir [scratch layout-fixture]
    lassign [magic_layout $dir [file join $::testdir cases layout cdta_devices.tcl]] status out err
    set f [open [file join $dir cdta.mag]]; set mag [read $f]; close $f
    set labels [regexp -all -inline -line {^rlabel metal2 .* (\S+)$} $mag]
    set names {}
    foreach {- n} $labels { lappend names $n }
    set f [open [file join $dir cdta.lef]]; set lef [read $f]; close $f
    list $status [llength [glob -directory $dir cdta_*.mag]] [lsort $names] \
        [regexp -all -line {^\s*PIN \S+$} $lef] [regexp {Magic DRC 0 error areas} $out]
} -result {0 31 {ib ibc n p vdd vref vss xm xp1 xp2 z} 11 1}

test layout-magic-missing {a missing device list stops Magic with one line} -body {
    set dir [scratch layout-missing]
    lassign [magic_layout $dir [file join $dir nothing.tcl]] status out err
    list $status [errlines $err] [string match "*nothing.tcl is missing*" $err] [file exists [file join $dir cdta.mag]]
} -result {1 1 1 0}

test layout-magic-garbled {a garbled device list stops Magic with one line} -body {
    set dir [scratch layout-garbled]
    set path [file join $dir devices.tcl]
    set f [open $path w]; puts $f "ports \{p n\ndevices \{ m1 \{kind pfet"; close $f
    lassign [magic_layout $dir $path] status out err
    list $status [errlines $err] [string match "*not a dict with ports and devices*" $err]
} -result {1 1 1}

test layout-magic-narrow-finger {a finger under 0.42 um stops Magic with one line} -body {
    set dir [scratch layout-narrow]
    # 0.83 um over 2 fingers is 0.415 um
    lassign [magic_layout $dir [variant $dir md1 {w 0.83 nf 2}]] status out err
    list $status [errlines $err] [string match "*md1 has fingers of 0.415 um*" $err]
} -result {1 1 1}

test layout-magic-nfet-body {an nfet whose body is not vss stops Magic} -body {
    set dir [scratch layout-nfet-body]
    lassign [magic_layout $dir [variant $dir mp1c {b p1c}]] status out err
    list $status [errlines $err] [string match "*nfet mp1c has body p1c*" $err]
} -result {1 1 1}

test layout-magic-body {a pfet body that is not its source, drain or vdd stops Magic} -body {
    set dir [scratch layout-body]
    lassign [magic_layout $dir [variant $dir mpa {b a2}]] status out err
    list $status [errlines $err] [string match "*mpa has body a2*" $err]
} -result {1 1 1}

cleanupTests
