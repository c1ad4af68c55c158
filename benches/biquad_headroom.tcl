# Biquad headroom testbench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# The least VDS - VDSAT of every conducting transistor of the biquad in its own
# operating point, with the bias generator's own vref, vcn and vcp, at trim codes 0
# and 31. The operating points come from the biquad's trim search with its guards
# against false DC solutions; each is solved once more from that state with the
# transistors' VDS, VDSAT and drain current saved.
proc main {argv} {
    set run [::distil::biquad::setup biquad_headroom $argv]
    set corner [dict get $run corner]
    set codes [list 0 [expr {(1 << $::distil::bias::bits) - 1}]]

    # Find the sound operating points
    puts stderr "biquad_headroom $corner: solving codes [join $codes {, }]"
    set r [::distil::biquad::search $run $codes {title headroom sweep 0}]

    # Read the transistors of each cell
    set netlist [lindex [dict get $run netlists] end]
    set fets [::distil::biquad::fets $netlist [dict get $r codes [lindex $codes 0] state]]

    # Save every transistor's margin at each code
    set figures {}
    set notes [dict get $r notes]
    set least {}
    foreach code $codes {
        puts stderr "biquad_headroom $corner: margins at code $code"
        set state [dict get $r codes $code state]
        set rows [::distil::biquad::margins $run $code $state [dict get $r start hold_v] $fets]
        lassign [::distil::measure::least_margin $rows xcdta] cdta_mv cdta_device
        lassign [::distil::measure::least_margin $rows xbias] bias_mv bias_device
        dict set figures cdta_headroom_mv_code$code $cdta_mv
        dict set figures bias_headroom_mv_code$code $bias_mv
        lappend notes "code $code: least margin [format %.1f $cdta_mv] mV at $cdta_device in the cells, [format %.1f $bias_mv] mV at $bias_device in the bias generator"
        foreach row [lrange [lsort -real -index 1 $rows] 0 7] {
            lassign $row device margin vds vdsat id
            lappend notes [format "code %2d: %-28s margin %7.1f mV, |VDS| %.4f V, |VDSAT| %.4f V, |ID| %.4g A" $code $device $margin $vds $vdsat $id]
        }
        lappend least $cdta_mv $bias_mv
    }
    dict set figures headroom_mv [::tcl::mathfunc::min {*}$least]
    ::distil::bench::report $run $figures $notes
}

::distil::bench::main biquad_headroom main
