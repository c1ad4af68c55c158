# CDTA layout
# Run it with `make layout`, or set CDTA_DEVICES to draw another device list.

set ::cdta_here [file dirname [file normalize [info script]]]
set ::cdta_root [file dirname $::cdta_here]
source [file join $::cdta_here place.tcl]
source [file join $::cdta_here draw.tcl]
lappend auto_path [file join $::cdta_root lib]
package require distil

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

    # Draw the cell
    ::cdta::draw::cell cdta $devices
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
