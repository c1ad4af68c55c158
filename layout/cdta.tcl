# CDTA layout
# Run it with `make layout`, or set CDTA_DEVICES to draw another device list.

set ::cdta_here [file dirname [file normalize [info script]]]
set ::cdta_root [file dirname $::cdta_here]
source [file join $::cdta_here place.tcl]
source [file join $::cdta_here draw.tcl]
lappend auto_path [file join $::cdta_root lib]
package require distil

# Floorplan of the second design, bands from the bottom up
# The tails fill three bands with their series units face to face. The core band
# holds every signal net: mirrors, cascodes and resistors below, pairs and the CDU
# sources above, so that z, gn and the mirror gates stay in one channel.
set ::cdta_plan {
    {bottom {mt1a} top {mt2a}}
    {bottom {mt1b} top {mt2b mrb1 mrb2}}
    {bottom {mt1m} top {mt2m}}
    {bottom {rda mda mca rca rdb mdb mcb rcb rdm mdm mcm rcm mpg mn3c rn3 mn3 mn2 rn2 mng mps mnr}
     top {csa csb csm mczc mcz mrc mcr mcn mcnc}}
}

# Plan one band for any other list
# nfets and resistors go below the channel and pfets above it, in list order.
proc ::cdta::single_band {groups} {
    set bottom {}; set top {}
    dict for {key g} $groups {
        if {[dict get $g kind] eq "pfet"} { lappend top $key } else { lappend bottom $key }
    }
    return [list [list bottom $bottom top $top]]
}

proc ::cdta::main {} {
    set start [::tcl::clock::milliseconds]

    # Read the device list
    if {[info exists ::env(CDTA_DEVICES)] && $::env(CDTA_DEVICES) ne ""} {
        set path $::env(CDTA_DEVICES)
    } else {
        set path build/views/cdta.devices.tcl
    }
    if {[file pathtype $path] ne "absolute"} { set path [file join $::cdta_root $path] }
    set devices [::distil::views::read_devices $path]
    puts "cdta layout: devices from $path"

    # Choose the floorplan
    set groups [::cdta::place::groups [dict get $devices devices]]
    set keys {}
    foreach band $::cdta_plan { lappend keys {*}[dict get $band bottom] {*}[dict get $band top] }
    if {[lsort $keys] eq [lsort [dict keys $groups]]} {
        set plan $::cdta_plan
        puts "cdta layout: second-design floorplan, [llength $plan] bands"
    } else {
        set plan [::cdta::single_band $groups]
        puts "cdta layout: one band for a list of other groups"
    }

    # Draw the cell
    ::cdta::draw::cell cdta $devices $plan
    puts [format "cdta layout: done in %.1f s" [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
}

# Stop Magic on a failure
# The exit status is non-zero and stderr gets one line. Set CDTA_LAYOUT_TRACE to see
# the Tcl trace on stdout.
if {[catch {::cdta::main} err opts]} {
    if {[info exists ::env(CDTA_LAYOUT_TRACE)]} { puts stdout [dict get $opts -errorinfo] }
    puts stderr "cdta layout: error: [lindex [split $err \n] 0]"
    exit 1
}
quit -noprompt
