# Bias generator layout
# Run it with `make bias-layout`, or set BIAS_DEVICES to draw another device list.

set ::bias_here [file dirname [file normalize [info script]]]
set ::bias_root [file dirname $::bias_here]
source [file join $::bias_here place.tcl]
source [file join $::bias_here draw.tcl]
lappend auto_path [file join $::bias_root lib]
package require distil

namespace eval ::bias {
    variable dist_grid {6 8}   ;# rows and stacks of the distribution array
    variable core_grid {4 9}   ;# rows and stacks of the core array
    variable trim_grid {16 10} ;# rows and cells of the trim array
    variable copy_grid {4 16}  ;# rows and stacks of the vcn and vref copies
}

# Index the series stacks
# A stack's devices are STEM_a, STEM_b, ... Returns a dict STEM -> {names in order}.
proc ::bias::stacks {devices} {
    set out {}
    foreach name [lsort [dict keys $devices]] {
        if {[regexp {^(.+)_[a-p]$} $name -> stem]} { dict lappend out $stem $name }
    }
    return $out
}

# Number the stacks of one kind
# pattern holds one group, the stack's number, as in {mc2_(\d+)}.
proc ::bias::numbers {stacks pattern} {
    set out {}
    foreach stem [dict keys $stacks] {
        if {[regexp "^${pattern}\$" $stem -> n]} { lappend out $n }
    }
    return [lsort -integer $out]
}

# Collect the devices whose names match, in list order
proc ::bias::matching {devices pattern} {
    set out {}
    foreach name [dict keys $devices] {
        if {[regexp $pattern $name]} { lappend out $name }
    }
    if {![llength $out]} { error "bias layout: no device matches $pattern" }
    return $out
}

# Add a dummy with every terminal on net, sized like another device
proc ::bias::dummy {devicesVar name like net} {
    upvar 1 $devicesVar devices
    set dev [dict get $devices $like]
    foreach t {d g s b} { dict set dev $t $net }
    dict set devices $name $dev
    return $name
}

# Fill an array in common-centroid order
# classes is a list of {class where positions}, each position a list of devices
# drawn side by side. Each spare position of the grid runs the command prefix spare
# with the device dict's name and a serial number, and the dummy position it returns
# goes in. Returns each row's devices.
proc ::bias::fill_array {devicesVar name grid classes spare} {
    upvar 1 $devicesVar devices
    lassign $grid rows cols
    if {$rows % 2} { error "bias layout: the $name array has $rows rows; each band holds two" }
    set spec {}
    set used 0
    foreach class $classes {
        lassign $class key where positions
        lappend spec [list $key [llength $positions] $where]
        set queue($key) $positions
        incr used [llength $positions]
    }
    set extra [expr {$rows * $cols - $used}]
    if {$extra < 0} { error "bias layout: the $name array holds $used positions on a grid of $rows x $cols" }
    if {$extra} {
        set queue(dummy) {}
        for {set i 1} {$i <= $extra} {incr i} { lappend queue(dummy) [{*}$spare devices $i] }
        lappend spec [list dummy $extra edge]
    }
    set out {}
    foreach row [::cdta::place::centroid_grid $rows $cols $spec] {
        set members {}
        foreach key $row {
            lappend members {*}[lindex $queue($key) 0]
            set queue($key) [lrange $queue($key) 1 end]
        }
        lappend out $members
    }
    puts "bias layout: $name array of $rows x $cols positions, $extra dummies"
    return $out
}

# Build the groups and the floorplan
# Returns {devices groups plan}, the devices with the dummies added.
proc ::bias::floorplan {devices} {
    variable dist_grid
    variable core_grid
    variable trim_grid
    variable copy_grid
    set stacks [stacks $devices]
    set groups {}
    set plan {}

    # Lay out the distribution diode and outputs
    set classes {}
    foreach out {0 1 2} {
        set positions [lmap n [numbers $stacks "md${out}_(\\d+)"] {dict get $stacks md${out}_$n}]
        lappend classes [list md$out spread $positions]
    }
    set like [lindex [dict get $stacks md0_1] 0]
    set rows [fill_array devices distribution $dist_grid $classes [list ::bias::spare_stack dist $like vss 3]]
    set r 0
    foreach members $rows { dict set groups dist_$r [::cdta::place::group_of $devices $members]; incr r }

    # Lay out the core, with mc1 at its centre
    set classes {}
    foreach {stem where} {mc1 centre mc2 spread} {
        set positions [lmap n [numbers $stacks "${stem}_(\\d+)"] {dict get $stacks ${stem}_$n}]
        lappend classes [list $stem $where $positions]
    }
    set like [lindex [dict get $stacks mc2_1] 0]
    set rows [fill_array devices core $core_grid $classes [list ::bias::spare_stack core $like vss 2]]
    set r 0
    foreach members $rows { dict set groups core_$r [::cdta::place::group_of $devices $members]; incr r }

    # Lay out the trim cells with the pfet mirror
    # Each position is a switch and its stack. The mirror's stacks get a dummy switch,
    # so that every position has one width and the array one pitch.
    set switch [lindex [matching $devices {^mw[0-9]+$}] 0]
    set classes {}
    foreach stem {mc3 mc4} {
        set positions {}
        foreach n [numbers $stacks "${stem}_(\\d+)"] {
            set s [dummy devices dummy_${stem}_${n}_switch $switch vdd]
            lappend positions [concat $s [dict get $stacks ${stem}_$n]]
        }
        lappend classes [list $stem spread $positions]
    }
    set cells {}
    foreach n [numbers $stacks {mu(\d+)}] {
        if {![dict exists $devices mw$n]} { error "bias layout: trim cell mu$n has no switch mw$n" }
        dict lappend cells [dict get $devices mw$n g] [concat mw$n [dict get $stacks mu$n]]
    }
    foreach gate [lsort -decreasing [dict keys $cells]] {
        lappend classes [list $gate spread [dict get $cells $gate]]
    }
    set like [lindex [dict get $stacks mu1] 0]
    set rows [fill_array devices trim $trim_grid $classes [list ::bias::spare_cell $switch $like]]
    set r 0
    foreach members $rows { dict set groups trim_$r [::cdta::place::group_of $devices $members]; incr r }

    # Lay out the vcn and vref copies
    set classes {}
    foreach stem {mpn mpr} {
        set positions [lmap n [numbers $stacks "${stem}_(\\d+)"] {dict get $stacks ${stem}_$n}]
        lappend classes [list $stem spread $positions]
    }
    set like [lindex [dict get $stacks mpn_1] 0]
    set rows [fill_array devices copy $copy_grid $classes [list ::bias::spare_stack copy $like vdd 2]]
    set r 0
    foreach members $rows { dict set groups copy_$r [::cdta::place::group_of $devices $members]; incr r }

    # Group the rest
    # Each start-up diode has its own group and so its own well.
    foreach {key pattern} {
        sinks       {^(mb[0-9]+|mnp)_[a-p]$}
        cascodes    {^(mk|mbk)[0-9]+$}
        vcn_diodes  {^mvn_[a-p]$}
        vref_diodes {^mvr_[a-p]$}
        vcp_diodes  {^mvp_[a-p]$}
        logic_n     {^min_[0-9]+$}
        logic_p     {^mip_[0-9]+$}
        startup_n   {^(mss|msk)$}
        pullup      {^msu_[a-p]$}
    } {
        dict set groups $key [::cdta::place::group_of $devices [matching $devices $pattern]]
    }
    set chain {}
    foreach n [numbers $stacks {msc(\d+)}] {
        dict set groups chain_$n [::cdta::place::group_of $devices [dict get $stacks msc$n]]
        lappend chain chain_$n
    }
    set resistors [matching $devices {^rc_[0-9]+$}]
    set vref_resistors [matching $devices {^rvr_[0-9]+$}]
    foreach name [concat $resistors $vref_resistors] { dict set groups $name [::cdta::place::group_of $devices [list $name]] }

    # Stack the bands from the bottom up
    # The core sits between the distribution and the trim array. Its first row takes
    # the resistor, the next two the sinks, the cascodes and the logic.
    for {set r 0} {$r < [lindex $dist_grid 0]} {incr r 2} {
        lappend plan [list bottom dist_$r top dist_[expr {$r + 1}] match distribution]
    }
    set extras [list $resistors sinks {cascodes logic_n startup_n}]
    for {set r 0} {$r < [lindex $core_grid 0]} {incr r 2} {
        set bottom [concat core_$r [lindex $extras $r]]
        set top [concat core_[expr {$r + 1}] [lindex $extras [expr {$r + 1}]]]
        lappend plan [list bottom $bottom top $top match core]
    }
    lappend plan [list bottom {vcn_diodes vref_diodes} top [concat $chain pullup logic_p]]
    for {set r 0} {$r < [lindex $trim_grid 0]} {incr r 2} {
        lappend plan [list bottom trim_$r top trim_[expr {$r + 1}] match trim]
    }
    set half [expr {[llength $vref_resistors] / 2}]
    lappend plan [list bottom [lrange $vref_resistors 0 [expr {$half - 1}]] top [lrange $vref_resistors $half end]]
    lappend plan [list bottom {copy_0 vcp_diodes} top copy_1]
    lappend plan [list bottom copy_2 top copy_3]
    return [list $devices $groups $plan]
}

# Make a dummy stack
proc ::bias::spare_stack {tag like net count devicesVar serial} {
    upvar 1 $devicesVar devices
    set out {}
    foreach letter [lrange {a b c d e f g h} 0 [expr {$count - 1}]] {
        lappend out [dummy devices dummy_${tag}_${serial}_$letter $like $net]
    }
    return $out
}

# Make a dummy trim cell
proc ::bias::spare_cell {switch like devicesVar serial} {
    upvar 1 $devicesVar devices
    return [list [dummy devices dummy_trim_${serial}_switch $switch vdd] \
        [dummy devices dummy_trim_${serial}_a $like vdd] [dummy devices dummy_trim_${serial}_b $like vdd]]
}

proc ::bias::main {} {
    set start [::tcl::clock::milliseconds]

    # Read the device list
    if {[info exists ::env(BIAS_DEVICES)] && $::env(BIAS_DEVICES) ne ""} {
        set path $::env(BIAS_DEVICES)
    } else {
        set path build/views/bias.devices.tcl
    }
    if {[file pathtype $path] ne "absolute"} { set path [file join $::bias_root $path] }
    set d [::distil::views::read_devices $path]
    puts "bias layout: [dict size [dict get $d devices]] devices from $path"

    # Plan the cell
    lassign [floorplan [dict get $d devices]] devices groups plan
    set dummies [expr {[dict size $devices] - [dict size [dict get $d devices]]}]
    puts "bias layout: [dict size $groups] groups in [llength $plan] bands, $dummies dummies"
    dict set d devices $devices

    # Draw the cell
    ::cdta::draw::cell bias $d $plan $groups
    puts [format "bias layout: done in %.1f s" [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
}

# Stop Magic on a failure
# The exit status is non-zero and stderr gets one line. Set BIAS_LAYOUT_TRACE to see
# the Tcl trace on stdout.
if {[catch {::bias::main} err opts]} {
    if {[info exists ::env(BIAS_LAYOUT_TRACE)]} { puts stdout [dict get $opts -errorinfo] }
    puts stderr "bias layout: error: [lindex [split $err \n] 0]"
    exit 1
}
quit -noprompt
