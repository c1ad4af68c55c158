# CDTA layout: Magic Tcl that draws every device with the kit's generators and wires
# them to the device list. Run from build/layout as the Makefile does:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/cdta.tcl </dev/null
# Input: the device list named by $CDTA_DEVICES (a path from the project root, or
# absolute), default build/views/cdta.devices.tcl. Output in the current folder:
# cdta.mag (top cell), cdta_<device>.mag (one cell per device), cdta.gds, cdta.lef.
#
# Plan (bottom to top): vss rail (metal2), nfet row, routing channel (metal2 tracks),
# pfet row in n-wells, vdd rail (metal2). Each device is one row of nf * m fingers in
# its own guard ring from the generator; its gate contacts face the channel and its
# drains and sources are strapped on the far side: sources to a metal2 bar (zone A),
# drains to a metal1 bar (zone B), rail beyond (zone R). Each terminal leaves on one
# column: a metal3 stub to its net's channel track, or a metal2 strap to the row's rail.
# Columns and tracks come from layout/place.tcl.

set ::cdta_here [file dirname [file normalize [info script]]]
set ::cdta_root [file dirname $::cdta_here]
source [file join $::cdta_here place.tcl]
source [file join $::cdta_here draw.tcl]
lappend auto_path [file join $::cdta_root lib]
package require distil

proc ::cdta::main {} {
    set t0 [::tcl::clock::milliseconds]
    if {[info exists ::env(CDTA_DEVICES)] && $::env(CDTA_DEVICES) ne ""} {
        set path $::env(CDTA_DEVICES)
    } else {
        set path build/views/cdta.devices.tcl
    }
    if {[file pathtype $path] ne "absolute"} { set path [file join $::cdta_root $path] }
    set d [::distil::views::read_devices $path]
    puts "cdta layout: devices from $path"
    ::cdta::draw::cell cdta $d
    puts [format "cdta layout: done in %.1f s" [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
}

# A failure stops Magic with a non-zero status and one line on stderr; the Tcl trace
# goes to stdout only when CDTA_LAYOUT_TRACE is set.
if {[catch {::cdta::main} err opts]} {
    if {[info exists ::env(CDTA_LAYOUT_TRACE)]} { puts stdout [dict get $opts -errorinfo] }
    puts stderr "cdta layout: error: [lindex [split $err \n] 0]"
    exit 1
}
quit -noprompt
