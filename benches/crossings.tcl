# Corner crossing runs
package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require distil

# Runs a testbench once at each crossing that the seven corners leave out: the slow
# corner at both temperature ends and at low supply, the fast one at both ends and
# at either supply, the skewed ones at both temperature ends, and the passives of ss
# and ff swapped. Each run takes the bench's own script with its corner's header
# changed, as signoff hands a header to a bench, and the figures of all runs are
# printed as one Markdown table.
#   tclsh benches/crossings.tcl --bench sweep|startup|biquad_ac|biquad_headroom ?--netlist PATH? ?--codes window|all? ?--ramp fast|slow|dip? ?--only NAME?
namespace eval ::crossings {
    # name -> base corner, temperature, supply and the resistors' and capacitors'
    # corner (low or high); an empty field keeps the base corner's own
    variable table {
        ss_cold       {ss -40 {} {}}
        ss_cold_low   {ss -40 3.0 {}}
        ss_hot        {ss 125 {} {}}
        ss_hot_low    {ss 125 3.0 {}}
        ff_hot_low    {ff 125 3.0 {}}
        ff_hot_high   {ff 125 3.6 {}}
        ff_cold_high  {ff -40 3.6 {}}
        sf_cold       {sf -40 {} {}}
        sf_hot        {sf 125 {} {}}
        fs_cold       {fs -40 {} {}}
        fs_hot        {fs 125 {} {}}
        ss_low_rc     {ss {} {} low}
        ff_high_rc    {ff {} {} high}
    }
    variable figures {
        sweep     {trim_step_pct trim_min_step_pct trim_low_ratio trim_full_scale_ratio isupply_ua}
        startup   {ib_ratio}
        biquad_ac {best_code predicted_code bp_f0_khz q bp_peak_gain_db lp_dc_gain_db isupply_ua}
        biquad_headroom {cdta_headroom_mv_code0 bias_headroom_mv_code0 cdta_headroom_mv_code31 bias_headroom_mv_code31}
    }
}

proc ::crossings::usage {} {
    return "usage: tclsh benches/crossings.tcl --bench sweep|startup|biquad_ac|biquad_headroom ?--netlist PATH? ?--codes window|all? ?--ramp fast|slow|dip? ?--only NAME?"
}

# The header of a crossing: its base corner's, with the temperature, the supply and
# the resistor and capacitor corner replaced where the crossing sets them
proc ::crossings::header {name} {
    variable table
    if {![dict exists $table $name]} { error "crossings: no crossing '$name'" }
    lassign [dict get $table $name] corner temp vdd rescap
    set text [::distil::corners::header $corner]
    set out {}
    set changed 0
    foreach line [split [string trimright $text \n] \n] {
        if {$temp ne "" && [regexp {^\.temp } $line]} { set line ".temp $temp"; incr changed }
        if {$vdd ne "" && [regexp {^\.param vdd=} $line]} { set line ".param vdd=$vdd"; incr changed }
        # The continuous models take the passives' corner from two parameter files,
        # the rescap files carry it too
        if {$rescap ne ""} {
            if {[regexp {^(\.include .*/continuous/parameters_)(res|cap)_[a-z]+\.spice$} $line -> head kind]} {
                set line "$head${kind}_$rescap.spice"
                incr changed
            } elseif {[regexp {^(\.include .*/rescap/)res_[a-z]+__cap_[a-z]+(__lin)?\.spice$} $line -> head lin]} {
                set line "${head}res_${rescap}__cap_$rescap$lin.spice"
                incr changed
            }
        }
        lappend out $line
    }
    set want [expr {($temp ne "") + ($vdd ne "") + 4 * ($rescap ne "")}]
    if {$changed != $want} { error "crossings: the header of $corner took $changed of the $want changes that $name needs" }
    return "[join $out \n]\n"
}

# Run BENCH at crossing NAME and return its figures
proc ::crossings::run {bench name netlist extra} {
    variable table
    global root
    lassign [dict get $table $name] corner temp vdd
    set dir [file join $root build bench crossings $bench $name]
    file delete -force $dir
    file mkdir $dir
    set header [file join $dir crossing.spice]
    ::distil::util::write $header "* crossing $name: written by benches/crossings.tcl\n[header $name]"
    puts stderr "crossings: $bench at $name (corner $corner)"
    set env [list SIGNOFF_CORNER=$corner SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir]

    # Tell the biquad's testbench the supply, which its op checks and ramps need
    # The bias testbenches refuse a supply other than their corner's, for which the
    # tool predicts IB, and take it from the header's parameter instead.
    if {$bench in {biquad_ac biquad_headroom}} {
        if {$vdd eq ""} { set vdd [dict get [::distil::corners::get $corner] vdd] }
        lappend env SIGNOFF_VDD=$vdd
    }
    if {[catch {exec env {*}$env tclsh [file join $root benches $bench.tcl] {*}$extra 2>@ stderr} out]} {
        error "crossings: $bench at $name failed: [lindex [split $out \n] 0]"
    }
    return [::distil::util::values $out]
}

proc ::crossings::main {argv} {
    variable table; variable figures
    global root
    if {[llength $argv] % 2} { error [usage] }
    set o [dict create --bench "" --netlist "" --codes "" --ramp "" --only ""]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "crossings: unknown option $k; [usage]" }
        dict set o $k $v
    }
    set bench [dict get $o --bench]
    if {![dict exists $figures $bench]} { error "crossings: --bench takes [join [dict keys $figures] {, }], not '$bench'" }
    set netlist [dict get $o --netlist]
    if {$netlist eq ""} {
        set netlist [file join $root [expr {[string match biquad_* $bench] ? "build/cells/biquad.spice" : "cells/bias.spice"}]]
    }
    if {![file readable $netlist]} { error "crossings: netlist $netlist is missing or unreadable" }
    set netlist [file normalize $netlist]
    set extra {}
    if {[dict get $o --codes] ne ""} {
        if {$bench ne "biquad_ac"} { error "crossings: --codes is an option of biquad_ac" }
        lappend extra --codes [dict get $o --codes]
    }
    if {[dict get $o --ramp] ne ""} {
        if {$bench ne "startup"} { error "crossings: --ramp is an option of startup" }
        lappend extra --ramp [dict get $o --ramp]
    }
    set names [dict keys $table]
    if {[dict get $o --only] ne ""} {
        if {[dict get $o --only] ni $names} { error "crossings: no crossing '[dict get $o --only]'; they are [join $names {, }]" }
        set names [list [dict get $o --only]]
    }

    # Run every crossing
    set keys [dict get $figures $bench]
    puts "| crossing | [join $keys { | }] |"
    puts "|[string repeat ---| [expr {[llength $keys] + 1}]]"
    foreach name $names {
        set v [run $bench $name $netlist $extra]
        set row {}
        foreach k $keys {
            if {![dict exists $v $k]} { error "crossings: $bench at $name printed no $k" }
            lappend row [format %.5g [dict get $v $k]]
        }
        puts "| $name | [join $row { | }] |"
    }
}

# Run only when called as a script, so that the tests can source the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::crossings::main $argv} msg]} { puts stderr [lindex [split $msg \n] 0]; exit 1 }
}
