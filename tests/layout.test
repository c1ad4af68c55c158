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

# ---- device lists and groups ---------------------------------------------------------

test layout-read-list-resistor {a list with a resistor reads back} -body {
    set dir [scratch layout-read-list]
    set path [file join $dir devices.tcl]
    set f [open $path w]
    puts $f "# list\nports {a vss}\ndevices {\n  m1 {kind nfet d a g a s r b vss w 1 l 2 nf 1 m 1}\n  r1 {kind res r0 r r1 vss b vss w 0.69 l 126.8}\n}"
    close $f
    dict get [distil::views::read_devices $path] devices r1 l
} -result 126.8

test layout-read-list-kind {a device of another kind is refused} -body {
    set dir [scratch layout-read-kind]
    set path [file join $dir devices.tcl]
    set f [open $path w]; puts $f "ports {a}\ndevices {c1 {kind cap a b}}"; close $f
    distil::views::read_devices $path
} -returnCodes error -match glob -result {devices: c1 in * has kind 'cap', not nfet, pfet or res}

test layout-read-list-resistor-field {a resistor without r1 is refused} -body {
    set dir [scratch layout-read-field]
    set path [file join $dir devices.tcl]
    set f [open $path w]; puts $f "ports {a}\ndevices {r1 {kind res r0 a b vss w 0.69 l 10}}"; close $f
    distil::views::read_devices $path
} -returnCodes error -match glob -result {devices: r1 in * has no r1}

test layout-group-key {unit copies share a prefix, a pair shares its well net} -body {
    list [group_key mcz_16 {kind pfet b vdd}] [group_key m1a {kind pfet b csa}] \
        [group_key mt1a_3 {kind pfet b vdd}] [group_key rn2 {kind res b vss}]
} -result {mcz csa mt1a rn2}

test layout-groups {groups keep list order and collect their units} -body {
    groups {
        mcz_1 {kind pfet b vdd} m1a {kind pfet b csa} mcz_2 {kind pfet b vdd} m2a {kind pfet b csa}
    }
} -result {mcz {kind pfet body vdd members {mcz_1 mcz_2}} csa {kind pfet body csa members {m1a m2a}}}

test layout-groups-mixed {a unit of another kind in a group is refused} -body {
    groups {mx_1 {kind pfet b vdd} mx_2 {kind nfet b vss}}
} -returnCodes error -result {place: mx_2 differs in kind or body from the rest of group mx}

test layout-folds {127 um folds in 8 segments, 254 um in 16, a short one in 2} -body {
    list [folds 126.8] [folds 253.6] [folds 5]
} -result {{8 15.850} {16 15.850} {2 2.500}}

test layout-folds-odd {an odd count goes up to the next even one} -body {
    folds 40
} -result {4 10.000}

test layout-folds-grid {a segment off the grid snaps to it} -body {
    folds 83.24
} -result {6 13.875}

test layout-group-of {a group keeps its members in the order given} -body {
    group_of {a {kind pfet b vdd} b {kind pfet b vdd} c {kind nfet b vss}} {b a}
} -result {kind pfet body vdd members {b a}}

test layout-group-of-mixed {a member of another body is refused} -body {
    group_of {a {kind pfet b vdd} b {kind pfet b sc1}} {a b}
} -returnCodes error -result {place: b differs in kind or body from a, the first of its group}

test layout-group-of-missing {a member the list lacks is refused} -body {
    group_of {a {kind pfet b vdd}} {a z}
} -returnCodes error -result {place: group member z is not in the device list}

# ---- common-centroid grids -----------------------------------------------------------

test layout-centroid-cross {two classes of two on a 2 x 2 grid cross} -body {
    centroid_grid 2 2 {{a 2 spread} {b 2 spread}}
} -result {{a b} {b a}}

test layout-centroid-odd-grid {on a 3 x 3 grid the odd class takes the centre} -body {
    centroid_grid 3 3 {{a 5 spread} {b 4 spread}}
} -result {{a b a} {b a b} {a b a}}

test layout-centroid-centre {a centre class takes the middle of the core's 4 x 9 grid, the dummies its corners} -body {
    set g [centroid_grid 4 9 {{mc1 2 centre} {mc2 32 spread} {dummy 2 edge}}]
    list [lindex $g 1 4] [lindex $g 2 4] [lindex $g 0 0] [lindex $g 3 8] \
        [llength [lsearch -all [concat {*}$g] mc2]]
} -result {mc1 mc1 dummy dummy 32}

test layout-centroid-symmetric {the trim grid is point-symmetric but for one pair next to the centre} -body {
    set g [centroid_grid 16 10 {{mc3 32 spread} {mc4 32 spread} {tn4 32 spread} {tn3 16 spread}
        {tn2 8 spread} {tn1 4 spread} {tn0 2 spread} {vss 31 spread} {dummy 3 edge}}]
    set odd {}
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            set one [lindex $g $r $c]
            set other [lindex $g [expr {15 - $r}] [expr {9 - $c}]]
            if {$one ne $other} { lappend odd $r $c $one $other }
        }
    }
    list $odd [lindex $g 0 0] [lindex $g 15 9]
} -result {{7 4 vss dummy} dummy dummy}

test layout-centroid-short {classes that leave a position empty fail} -body {
    centroid_grid 4 9 {{mc1 2 centre} {mc2 33 spread}}
} -returnCodes error -result {place: the classes fill 35 positions of 36}

test layout-centroid-where {a place other than centre, edge or spread fails} -body {
    centroid_grid 2 2 {{a 2 middle} {b 2 spread}}
} -returnCodes error -result {place: class a has place 'middle', not centre, edge or spread}

test layout-assign-columns {a narrow span is served before a wide one} -body {
    assign_columns {{wide 0 10} {narrow 0 1.5}} 0 0.7
} -result {narrow 0.000 wide 1.400}

test layout-assign-columns-full {a span with no free column fails} -body {
    assign_columns {{a 0 1.0} {b 0 1.0}} 0 0.7
} -returnCodes error -result {place: no free column for b in 0..1.0}

test layout-runs {consecutive units with one net form a run} -body {
    runs {ta_1 ta_2 ib ib ib vdd}
} -result {{ta_1 0 0} {ta_2 1 1} {ib 2 4} {vdd 5 5}}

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

test layout-magic-fixture {the fixture draws a cell with its 11 ports labelled on metal2 from shared unit cells} -body {
    set dir [scratch layout-fixture]
    lassign [magic_layout $dir [file join $::testdir cases layout cdta_devices.tcl]] status out err
    set f [open [file join $dir cdta.mag]]; set mag [read $f]; close $f
    set labels [regexp -all -inline -line {^rlabel metal2 .* (\S+)$} $mag]
    set names {}
    foreach {- n} $labels { lappend names $n }
    set f [open [file join $dir cdta.lef]]; set lef [read $f]; close $f
    list $status [llength [glob -directory $dir cdta_*.mag]] [lsort $names] \
        [regexp -all -line {^\s*PIN \S+$} $lef] [regexp {Magic DRC 0 error areas} $out]
} -result {0 11 {ib ibc n p vdd vref vss xm xp1 xp2 z} 11 1}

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
