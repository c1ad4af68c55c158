# distil package
package require Tcl 8.6
namespace eval ::distil {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
}

# Load the stages
foreach stage {util corners tables chip solve measure size views bench ideal core bias predict biquad} {
    source [file join $::distil::libdir $stage.tcl]
}
package provide distil 0.1
