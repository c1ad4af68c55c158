# distil: sizing of a current-mode CDTA-C biquad on SKY130, one stage a file.
# Stages pass plain dicts; each file adds one namespace under ::distil.
package require Tcl 8.6
namespace eval ::distil {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
}
foreach stage {util corners tables chip solve measure size views bench} {
    set f [file join $::distil::libdir $stage.tcl]
    if {[file exists $f]} { source $f }
}
package provide distil 0.1
