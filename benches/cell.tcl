# CDTA cell bench
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# Under signoff SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name
# the corner, the deck header, the netlist and the run folder. With --corner the
# header comes from distil::corners::header, the netlist from cells/cdta.spice and
# the folder is build/bench/cell/NAME. The figures go to stdout as "name = value";
# anything that fails exits 1 with one line on stderr.
proc usage {} {
    return "usage: tclsh benches/cell.tcl \[--corner NAME \[--netlist PATH\] \[--dir DIR\]\] (or under signoff with SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)"
}

proc main {argv} {
    global root

    # Read the options
    set o {}
    if {[llength $argv] % 2} { error "cell: [usage]" }
    foreach {k v} $argv {
        if {$k ni {--corner --netlist --dir}} { error "cell: unknown option $k; [usage]" }
        dict set o $k $v
    }

    # Find the corner, header, netlist and folder
    if {[dict exists $o --corner]} {
        set corner [dict get $o --corner]
        ::distil::corners::get $corner
        set dir [expr {[dict exists $o --dir] ? [dict get $o --dir] : [file join $root build bench cell $corner]}]
        set dir [file normalize $dir]
        file mkdir $dir
        set header [file join $dir header.spice]
        ::distil::util::write $header "* corner $corner: written by benches/cell.tcl from distil::corners::header\n[::distil::corners::header $corner]"
        set netlist [expr {[dict exists $o --netlist] ? [dict get $o --netlist] : [file join $root cells cdta.spice]}]
    } else {
        if {[dict size $o]} { error "cell: --netlist and --dir need --corner; [usage]" }
        foreach k {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists ::env($k)] || $::env($k) eq ""} { error "cell: $k is not set and no --corner is given; [usage]" }
        }
        set corner $::env(SIGNOFF_CORNER)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set dir [file normalize $::env(SIGNOFF_DIR)]
        if {![file isdirectory $dir]} { error "cell: SIGNOFF_DIR $dir is not a folder" }
    }
    foreach {what path} [list header $header netlist $netlist] {
        if {![file readable $path]} { error "cell: $what $path is missing or unreadable" }
    }
    set netlist [file normalize $netlist]
    set header [file normalize $header]

    # Take the bias voltages from the generator
    # The cell sees vref, vcn and vcp as the bias generator sets them at this corner,
    # temperature and supply, not the values they have at tt, 27 C.
    set size [::distil::bench::size_result]
    set vdd [::distil::bench::supply cell $corner [expr {![dict exists $o --corner]}]]
    set generator [file join $root cells bias.spice]
    set bias [::distil::bench::generator_voltages cell $corner $header $generator $vdd $dir]

    # Write the deck
    set pred [::distil::bench::gm_pred $size $corner]
    set ib [dict get $size ib_port_a]
    set ports [::distil::bench::subckt_ports $netlist cdta]
    ::distil::bench::dut_line $ports
    set fets [::distil::measure::netlist_fets $netlist cdta]
    set deck [::distil::bench::cell_deck [dict create fets $fets \
        header $header netlist $netlist \
        ports $ports \
        ib_a $ib ib2_a [expr {2.0 * $ib}] ibc_a [dict get $size ibc_port_a] \
        vref_v [dict get $bias vref_v] vcn_v [dict get $bias vcn_v] vcp_v [dict get $bias vcp_v] title "cell bench of the CDTA, corner $corner"]]
    # Delete old results, which must not stand in for a run that wrote none
    foreach f {op.txt margins.txt ac_p.txt ac_n.txt ac_z.txt ac_x.txt ac_z2.txt} { file delete [file join $dir $f] }
    ::distil::util::write [file join $dir cell.sp] $deck

    # Run ngspice
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set rc [catch {::distil::util::ngspice cell.sp cell.log} msg]
    set ms [expr {[clock milliseconds] - $t0}]
    cd $here
    if {$rc} { error "cell: [lindex [split $msg \n] 0]" }

    # Measure the figures
    set results [::distil::bench::cell_results $dir]
    ::distil::measure::check_hold [dict get $results op]
    set figures [::distil::measure::cell_figures $results $pred]
    lassign [::distil::measure::vds_margin [file join $dir margins.txt] $fets \
        [::distil::measure::stack_followers $fets $ports]] margin least_device
    dict set figures vds_margin_mv [expr {1e3 * $margin}]
    set text [::distil::measure::format_figures $figures]

    # Write the values behind the figures to a file, so that stdout holds only figures
    set details [::distil::measure::cell_details $results]
    set notes "# cell bench, corner $corner: written by benches/cell.tcl; ngspice run [format %.1f [expr {$ms / 1000.0}]] s\n"
    append notes "# netlist $netlist\n# gm_pred_s = $pred (sizing result)\n# least saturation margin at $least_device\n"
    append notes [format "# bias from %s at code %d: vref %.4f V, vcn %.4f V, vcp %.4f V\n" $generator \
        $::distil::bias::nominal_code [dict get $bias vref_v] [dict get $bias vcn_v] [dict get $bias vcp_v]]
    dict for {k v} $details { append notes [format "%s = %.6g\n" $k $v] }
    append notes $text \n
    ::distil::util::write [file join $dir cell.figures] $notes
    puts $text
}

if {[catch {main $argv} msg]} {
    set line [lindex [split $msg \n] 0]
    if {![string match cell:* $line]} { set line "cell: $line" }
    puts stderr $line
    exit 1
}
exit 0
