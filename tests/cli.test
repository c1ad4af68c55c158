# distil-gm command
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root lib distil cli.tcl]

set ::dir [scratch cli]
set ::command [file join $::root bin distil-gm]

# Runs bin/distil-gm in its own tclsh: {exit-code stdout stderr}.
proc run {args} {
    set err [file join $::dir stderr.txt]
    set rc [catch {exec [info nameofexecutable] $::command {*}$args 2> $err} out]
    if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS"} { set rc [lindex $::errorCode 2] }
    if {$rc} { set out "" }
    return [list $rc $out [string trim [::distil::util::read $err]]]
}

test cli-usage-commands {the usage names every command there is, and no other} -body {
    set procs [lsort [lmap c [info commands ::distil::cli::*] { namespace tail $c }]]
    set procs [lsearch -all -inline -not -regexp $procs {^(names|usage)$}]
    list [expr {$procs eq [lsort [::distil::cli::names]]}] [::distil::cli::names]
} -result {1 {tables solve size views ideal core bias predict biquad}}

test cli-no-arguments {without a command the usage goes to stderr and the exit is 2} -body {
    lassign [run] rc out err
    list $rc $out [lindex [split $err \n] 0]
} -result {2 {} {usage: distil-gm tables|solve|size|views|ideal|core|bias|predict|biquad ?args?}}

test cli-unknown-command {a command that does not exist is refused with exit 2} -body {
    lassign [run route [file join $::root chips ref.tcl]] rc out err
    list $rc $out [lindex [split $err \n] 0]
} -result {2 {} {distil-gm: no command 'route'}}

test cli-ideal-ref {distil-gm ideal on the reference chip: Q and f0 of ngspice within 1 % of the closed forms} -body {
    lassign [run ideal [file join $::root chips ref.tcl]] rc out err
    set v [::distil::util::values $out]
    list $rc [expr {abs([dict get $v q] / [dict get $v q_closed] - 1) < 0.01}] \
        [expr {abs([dict get $v bp_f0_khz] / [dict get $v f0_closed_khz] - 1) < 0.01}] $err
} -result {0 1 1 {}}

cleanupTests
