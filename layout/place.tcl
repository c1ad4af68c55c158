# CDTA placement

# Keep this file free of Magic commands, since the layout tests load it in plain tclsh.
namespace eval ::cdta::place {
    variable grid 0.005 ;# manufacturing grid, um
    namespace export snap snap_up columns span_needed tracks well_groups fingers \
        group_key groups group_of folds assign_columns runs centroid_grid
}

# Snap to the nearest grid point
proc ::cdta::place::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

# Snap up, for a clearance that must not shrink
proc ::cdta::place::snap_up {x} {
    variable grid
    return [format %.3f [expr {ceil($x / $grid - 1e-6) * $grid}]]
}

# Spread n stub columns over lo..hi
# Columns sit at x = k * pitch with k % 2 == parity. The nfet row takes even k and the
# pfet row odd k, so their stubs never meet and the channel needs no vertical constraints.
proc ::cdta::place::columns {lo hi parity pitch n} {
    if {$n < 1} { return {} }
    if {$hi < $lo} { error "place: column span $lo..$hi is empty" }
    set k [expr {int(ceil($lo / $pitch - 1e-9))}]
    if {($k % 2 + 2) % 2 != $parity} { incr k }
    set candidates {}
    for {} {$k * $pitch <= $hi + 1e-9} {incr k 2} { lappend candidates $k }
    set count [llength $candidates]
    if {$count < $n} { error "place: span $lo..$hi um holds $count columns of parity $parity, $n needed" }
    set out {}
    if {$n == 1} {
        lappend out [snap [expr {[lindex $candidates [expr {($count - 1) / 2}]] * $pitch}]]
    } else {
        for {set i 0} {$i < $n} {incr i} {
            set j [expr {int(round(double($i) * ($count - 1) / ($n - 1)))}]
            lappend out [snap [expr {[lindex $candidates $j] * $pitch}]]
        }
    }
    return $out
}

# Size the inner span for ncols columns
# Columns in one row stand 2 * pitch apart.
proc ::cdta::place::span_needed {ncols pitch} {
    return [snap_up [expr {$ncols * 2.0 * $pitch}]]
}

# Assign channel tracks by the left-edge rule
# Two nets share a track when the later one starts at least gap after the earlier one
# ends. Track 0 is nearest the nfet row, and ties go by net name so that dict order
# cannot change the result.
proc ::cdta::place::tracks {intervals gap} {
    set items {}
    dict for {net interval} $intervals {
        lassign $interval lo hi
        if {![string is double -strict $lo] || ![string is double -strict $hi] || $hi < $lo} {
            error "place: net $net has a bad interval '$interval'"
        }
        lappend items [list $net $lo $hi]
    }
    set items [lsort -index 0 $items]
    set items [lsort -real -index 1 $items]
    set ends {}
    set out {}
    foreach item $items {
        lassign $item net lo hi
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap > $lo} { incr track }
        if {$track == [llength $ends]} { lappend ends $hi } else { lset ends $track $hi }
        dict set out $net $track
    }
    return $out
}

# Group consecutive devices by body net
# Each group of pfets shares one n-well. Returns a list of {body {device ...}}.
proc ::cdta::place::well_groups {names bodies} {
    set out {}
    set group {}
    set group_body ""
    foreach name $names body $bodies {
        if {$group ne {} && $body ne $group_body} {
            lappend out [list $group_body $group]
            set group {}
        }
        set group_body $body
        lappend group $name
    }
    if {$group ne {}} { lappend out [list $group_body $group] }
    return $out
}

# Split a device into layout fingers
# The m copies of nf fingers become nf * m fingers of width w / nf in one row. Magic
# extracts them as parallel devices and the comparison merges them back into w, nf, m.
proc ::cdta::place::fingers {name dev {wmin 0.42}} {
    set w [dict get $dev w]; set nf [dict get $dev nf]; set m [dict get $dev m]
    set finger_width [expr {double($w) / $nf}]
    if {$finger_width < $wmin - 1e-9} {
        error "place: $name has fingers of [format %.3g $finger_width] um, under the kit's $wmin um"
    }
    # Snapping moves W by at most 0.6 % at 0.42 um and up, inside the comparison's 1 %.
    return [list [snap $finger_width] [expr {$nf * $m}]]
}

# Name the group of a device
# Unit copies NAME_1 .. NAME_k share the group NAME. A pfet whose body is not the
# supply sits in the n-well of its body net, and that net names its group.
proc ::cdta::place::group_key {name dev {supply vdd}} {
    if {[dict get $dev kind] eq "pfet" && [dict get $dev b] ne $supply} {
        return [dict get $dev b]
    }
    regsub {_[0-9]+$} $name {} key
    return $key
}

# Collect the groups in list order
# Returns a dict key -> {kind KIND body BODY members {name ...}}. The members of a
# group must share kind and body.
proc ::cdta::place::groups {devices} {
    set out {}
    dict for {name dev} $devices {
        set key [group_key $name $dev]
        set kind [dict get $dev kind]
        set body [dict get $dev b]
        if {[dict exists $out $key]} {
            if {[dict get $out $key kind] ne $kind || [dict get $out $key body] ne $body} {
                error "place: $name differs in kind or body from the rest of group $key"
            }
            dict with out $key { lappend members $name }
        } else {
            dict set out $key [dict create kind $kind body $body members [list $name]]
        }
    }
    return $out
}

# Collect one group from named members
# Returns {kind KIND body BODY members {name ...}} in the order given, for a caller
# that groups devices by its own floorplan instead of by name.
proc ::cdta::place::group_of {devices members} {
    if {![llength $members]} { error "place: a group has no members" }
    set first [lindex $members 0]
    foreach name $members {
        if {![dict exists $devices $name]} { error "place: group member $name is not in the device list" }
    }
    set kind [dict get $devices $first kind]
    set body [dict get $devices $first b]
    foreach name $members {
        if {[dict get $devices $name kind] ne $kind || [dict get $devices $name b] ne $body} {
            error "place: $name differs in kind or body from $first, the first of its group"
        }
    }
    return [dict create kind $kind body $body members $members]
}

# Fold a resistor into segments
# The count is even so that both ends sit on one side, and no segment is longer
# than longest. Returns {nx segment_length}. The segment snaps to the grid, since the
# kit's generator leaves slivers that fail poly.9 at an off-grid length such as
# 13.873 um.
proc ::cdta::place::folds {l {longest 16.0}} {
    set nx [expr {int(ceil($l / $longest - 1e-9))}]
    if {$nx < 2} { set nx 2 }
    if {$nx % 2} { incr nx }
    return [list $nx [snap [expr {double($l) / $nx}]]]
}

# Give each connection a stub column
# Each item is {id lo hi}: the connection takes one column x = k * pitch, with
# k % 2 == parity, inside lo..hi. No two connections share a column. Items with the
# nearest right end go first, so that a narrow span is served before a wide one.
proc ::cdta::place::assign_columns {items parity pitch} {
    set items [lsort -index 0 $items]
    set items [lsort -real -index 2 $items]
    set used {}
    set out {}
    foreach item $items {
        lassign $item id lo hi
        set k [expr {int(ceil($lo / $pitch - 1e-9))}]
        if {($k % 2 + 2) % 2 != $parity} { incr k }
        while {[dict exists $used $k]} { incr k 2 }
        if {$k * $pitch > $hi + 1e-9} { error "place: no free column for $id in $lo..$hi" }
        dict set used $k 1
        dict set out $id [snap [expr {$k * $pitch}]]
    }
    return $out
}

# Split a row into runs of one net
# nets holds one net per unit, in row order. Returns {net first last} per run.
proc ::cdta::place::runs {nets} {
    set out {}
    set i 0
    foreach net $nets {
        if {[llength $out] && [lindex $out end 0] eq $net} {
            lset out end 2 $i
        } else {
            lappend out [list $net $i $i]
        }
        incr i
    }
    return $out
}

# Fill a grid of positions in common-centroid order
# classes is a list of {name count where}: count positions of class name, placed
# nearest the centre (where = centre), farthest from it (edge) or spread evenly over
# the rest (spread). Every position pairs with its point reflection, and both take
# one class, so each class of even count has its centroid at the grid's centre. An
# odd class leaves one position over. On a grid of odd size one of them takes the
# centre; the others pair up nearest the centre. Returns the rows from row 0, each a
# list of class names from column 0.
proc ::cdta::place::centroid_grid {rows cols classes} {
    if {![string is integer -strict $rows] || ![string is integer -strict $cols] || $rows < 1 || $cols < 1} {
        error "place: a grid of $rows x $cols positions"
    }
    set size [expr {$rows * $cols}]
    set total 0
    foreach class $classes {
        if {[llength $class] != 3} { error "place: class '$class' is not {name count where}" }
        lassign $class name count where
        if {![string is integer -strict $count] || $count < 0} { error "place: class $name has count '$count'" }
        if {$where ni {centre edge spread}} { error "place: class $name has place '$where', not centre, edge or spread" }
        incr total $count
    }
    if {$total != $size} { error "place: the classes fill $total positions of $size" }

    # Order the half slots by distance from the centre
    # Slot i stands for position i and its reflection size - 1 - i, counted row by row.
    set half [expr {$size / 2}]
    set row_centre [expr {($rows - 1) / 2.0}]
    set col_centre [expr {($cols - 1) / 2.0}]
    set slots {}
    for {set i 0} {$i < $half} {incr i} {
        set r [expr {$i / $cols}]; set c [expr {$i % $cols}]
        lappend slots [list $i [expr {hypot($r - $row_centre, $c - $col_centre)}]]
    }
    set near [lmap s [lsort -real -index 1 $slots] {lindex $s 0}]
    set far [lmap s [lsort -real -decreasing -index 1 $slots] {lindex $s 0}]
    set grid [lrepeat $size {}]
    set free {}
    foreach i $near { dict set free $i 1 }

    # Split off the odd positions
    set pairs {}
    set singles {}
    foreach class $classes {
        lassign $class name count where
        dict set pairs $name [expr {$count / 2}]
        if {$count % 2} {
            if {$where eq "centre"} { set singles [linsert $singles 0 $name] } else { lappend singles $name }
        }
    }
    if {$size % 2} {
        lset grid $half [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }

    # Place the centre classes and the odd positions
    foreach class $classes {
        lassign $class name count where
        if {$where ne "centre"} continue
        for {set k 0} {$k < [dict get $pairs $name]} {incr k} {
            set i [take_slot free $near]
            lset grid $i $name
            lset grid [expr {$size - 1 - $i}] $name
        }
    }
    foreach {one other} $singles {
        set i [take_slot free $near]
        lset grid $i $one
        lset grid [expr {$size - 1 - $i}] $other
    }

    # Place the edge classes
    foreach class $classes {
        lassign $class name count where
        if {$where ne "edge"} continue
        for {set k 0} {$k < [dict get $pairs $name]} {incr k} {
            set i [take_slot free $far]
            lset grid $i $name
            lset grid [expr {$size - 1 - $i}] $name
        }
    }

    # Spread the rest by the largest shortfall
    # At each free slot, row by row, the class furthest behind its even share takes
    # it; a tie goes to the class listed first.
    set order [lsort -integer [dict keys $free]]
    set count [llength $order]
    set placed {}
    set s 0
    foreach i $order {
        incr s
        set best ""
        set best_need 0.0
        foreach class $classes {
            lassign $class name - where
            if {$where ne "spread"} continue
            set share [dict get $pairs $name]
            set have [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
            if {$have >= $share} continue
            set need [expr {double($share) * $s / $count - $have}]
            if {$best eq "" || $need > $best_need + 1e-12} { set best $name; set best_need $need }
        }
        dict incr placed $best
        lset grid $i $best
        lset grid [expr {$size - 1 - $i}] $best
    }

    set out {}
    for {set r 0} {$r < $rows} {incr r} { lappend out [lrange $grid [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]] }
    return $out
}

# Take the first free slot in order
proc ::cdta::place::take_slot {freeVar order} {
    upvar 1 $freeVar free
    foreach i $order {
        if {[dict exists $free $i]} {
            dict unset free $i
            return $i
        }
    }
    error "place: the grid has no free position left"
}
