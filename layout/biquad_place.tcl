# Biquad placement

# Keep this file free of Magic commands, since the layout tests load it in plain tclsh.
# Lengths are in um.
namespace eval ::biquad {
    variable grid 0.005        ;# manufacturing grid
    variable wire_half 0.17    ;# metal3 tracks and metal4 wires, 0.34 wide like the cells' stubs
    variable supply_half 0.5   ;# supply tracks
    variable track_space 0.36  ;# track to track (met3.2 0.3)
    variable edge_gap 1.0      ;# cell edge to the first track of its channel
    variable plane_gap 1.5     ;# plane to the next track (capm.2b_a 1.2 from a plate)
    variable metal4_space 0.3  ;# met4.2
}

# ---------------------------------------------------------------- geometry

proc ::biquad::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

# Measure the gaps between two rectangles
# Returns {x y}, each negative where the two overlap on that axis.
proc ::biquad::gaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max($bx1 - $ax2, $ax1 - $bx2)}] [expr {max($by1 - $ay2, $ay1 - $by2)}]]
}

proc ::biquad::bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- inputs

# Read the biquad subcircuit
# Returns its ports, the cell instances (name -> cell and a dict port -> net) and the
# capacitors by group (xc1, xc2, xcv: the instance names less their unit number),
# each with its nets, unit size and count.
proc ::biquad::read_netlist {path} {
    set subckts {}
    set body {}
    set current ""
    foreach line [::distil::util::netlist_lines [::distil::util::read $path]] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            dict set subckts $current [lrange $words 2 end]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current eq "biquad" && [llength $words] && ![string match {\**} $head]} {
            lappend body $words
        }
    }
    foreach cell {biquad cdta bias} {
        if {![dict exists $subckts $cell]} { error "$path has no .subckt $cell" }
    }

    set instances {}
    set capacitors {}
    foreach words $body {
        set name [lindex $words 0]
        set cell [lindex $words end]
        if {$cell in {cdta bias}} {
            set ports [dict get $subckts $cell]
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength $ports]} { error "$path: $name has [llength $nets] nets for the [llength $ports] ports of $cell" }
            set pins {}
            foreach p $ports n $nets { dict set pins $p $n }
            dict set instances $name [dict create cell $cell pins $pins]
        } elseif {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {![regexp {^(.+)_[0-9]+$} $name -> group]} { error "$path: capacitor $name has no unit number" }
            set params {}
            foreach word [lrange $words 4 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value }
            }
            foreach key {w l} {
                if {![dict exists $params $key]} { error "$path: capacitor $name has no $key" }
            }
            set unit [dict create net [lindex $words 1] bottom [lindex $words 2] w [dict get $params w] l [dict get $params l] count 1]
            if {[dict exists $capacitors $group]} {
                set known [dict get $capacitors $group]
                foreach key {net bottom w l} {
                    if {[dict get $known $key] ne [dict get $unit $key]} { error "$path: capacitor $name differs in $key from the rest of $group" }
                }
                dict set capacitors $group count [expr {[dict get $known count] + 1}]
            } else {
                dict set capacitors $group $unit
            }
        } else {
            error "$path: the biquad holds $name, which the layout does not draw"
        }
    }
    return [dict create ports [dict get $subckts biquad] instances $instances capacitors $capacitors]
}

# Read a cell's LEF
# Returns bbox, pins (name -> layer -> rects) and obs (layer -> rects) in the
# coordinates of the cell's .mag.
proc ::biquad::read_lef {path} {
    set out [dict create size {} origin {0 0} pins {} obs {}]
    set owner ""
    set in_port 0
    set layer ""
    foreach line [split [::distil::util::read $path] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            ORIGIN { dict set out origin [lrange $words 1 2] }
            SIZE { dict set out size [list [lindex $words 1] [lindex $words 3]] }
            PIN { set owner [list pins [lindex $words 1]] }
            OBS { set owner obs }
            PORT { set in_port 1 }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$owner eq ""} continue
                lassign [dict get $out origin] ox oy
                lassign [lrange $words 1 4] x1 y1 x2 y2
                set key [concat $owner [list $layer]]
                set rects [expr {[dict exists $out {*}$key] ? [dict get $out {*}$key] : {}}]
                lappend rects [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
                dict set out {*}$key $rects
            }
            END {
                if {[llength $words] == 1} {
                    if {$in_port} { set in_port 0 } elseif {$owner eq "obs"} { set owner "" }
                } elseif {[lindex $owner 0] eq "pins" && [lindex $words 1] eq [lindex $owner 1]} {
                    set owner ""
                }
            }
        }
    }
    if {[llength [dict get $out size]] != 2} { error "$path has no SIZE" }
    lassign [dict get $out origin] ox oy
    lassign [dict get $out size] w h
    dict set out bbox [list [expr {-$ox}] [expr {-$oy}] [expr {$w - $ox}] [expr {$h - $oy}]]
    return $out
}

# Check the route table against the netlist
# Every net with two terminals or more is routed, and the parts of each net name
# exactly its terminals and meet through shared ones.
proc ::biquad::check_routes {routes netlist} {
    set want {}
    dict for {inst d} [dict get $netlist instances] {
        dict for {port net} [dict get $d pins] { dict lappend want $net $inst.$port }
    }
    dict for {group d} [dict get $netlist capacitors] {
        foreach net [list [dict get $d net] [dict get $d bottom]] {
            if {![dict exists $want $net] || "array" ni [dict get $want $net]} { dict lappend want $net array }
        }
    }
    foreach p [dict get $netlist ports] { dict lappend want $p port }

    set parts {}
    foreach section {links above below} {
        dict for {net terminals} [dict get $routes $section] { dict lappend parts $net $terminals }
    }
    dict for {net terminals} $want {
        if {[llength $terminals] > 1 && ![dict exists $parts $net]} { error "routes: net $net ([join $terminals { }]) is not routed" }
    }
    dict for {net list} $parts {
        if {![dict exists $want $net]} { error "routes: net $net is not in the netlist" }
        set named [lsort -unique [concat {*}$list]]
        set terminals [lsort -unique [dict get $want $net]]
        if {$named ne $terminals} { error "routes: net $net names [join $named { }], the netlist [join $terminals { }]" }
        set reached [lindex $list 0]
        set rest [lrange $list 1 end]
        while {[llength $rest]} {
            set left {}
            foreach part $rest {
                set shared 0
                foreach t $part { if {$t in $reached} { set shared 1 } }
                if {$shared} { lappend reached {*}$part } else { lappend left $part }
            }
            if {[llength $left] == [llength $rest]} { error "routes: the parts of net $net do not meet" }
            set rest $left
        }
    }
}

# ---------------------------------------------------------------- placement

# Map a point of an instance's cell to the top cell
# An instance is {x y orient}, its cell's origin at (x, y); orientation 180 turns the
# cell about that origin.
proc ::biquad::place_point {at x y} {
    lassign $at ix iy orient
    if {$orient eq "180"} { return [list [expr {$ix - $x}] [expr {$iy - $y}]] }
    return [list [expr {$ix + $x}] [expr {$iy + $y}]]
}

proc ::biquad::place_rect {at rect} {
    lassign $rect x1 y1 x2 y2
    lassign [place_point $at $x1 $y1] a b
    lassign [place_point $at $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# ---------------------------------------------------------------- array

# Order the core slots of one capacitor
# core_columns names the capacitor of each column. Slots come in pairs mirrored
# through the array's centre, inner rows first, so that the first n slots stay
# common-centroid for every even n.
proc ::biquad::slot_order {core_columns core_rows group} {
    set count [llength $core_columns]
    set rows {}
    for {set r 0} {$r < $core_rows} {incr r} { lappend rows [list $r [expr {abs($r - ($core_rows - 1) / 2.0)}]] }
    set out {}
    foreach item [lsort -real -index 1 $rows] {
        set r [lindex $item 0]
        for {set c 0} {$c < $count / 2} {incr c} {
            if {[lindex $core_columns $c] ne $group} continue
            set mirror [expr {$count - 1 - $c}]
            if {[lindex $core_columns $mirror] ne $group} { error "layout: column $c holds $group but its mirror $mirror does not" }
            lappend out [list $r $c] [list [expr {$core_rows - 1 - $r}] $mirror]
        }
    }
    return $out
}

# Give every core slot its net
# groups maps a capacitor to {net count}. Returns {row column} -> net, with "" for a
# dummy.
proc ::biquad::array_slots {core_columns core_rows groups} {
    set slots {}
    for {set r 0} {$r < $core_rows} {incr r} {
        for {set c 0} {$c < [llength $core_columns]} {incr c} { dict set slots [list $r $c] "" }
    }
    dict for {group d} $groups {
        lassign $d net count
        set order [slot_order $core_columns $core_rows $group]
        if {$count % 2 || $count < 2 || $count > [llength $order]} {
            error "layout: $group wants $count units; the array takes an even count from 2 to [llength $order]"
        }
        foreach slot [lrange $order 0 [expr {$count - 1}]] { dict set slots $slot $net }
    }
    return $slots
}

# ---------------------------------------------------------------- routing

# Stack the tracks of a channel outward from a cell edge
# direction is 1 upward and -1 downward. The vss track of the upper channel is the
# array plane's lower edge, kept apart from the others. Returns net -> {y half}.
proc ::biquad::stack_tracks {nets edge direction} {
    variable wire_half
    variable supply_half
    variable track_space
    variable edge_gap
    variable plane_gap
    set out {}
    set cursor [expr {$edge + $direction * ($edge_gap - $track_space)}]
    foreach net $nets {
        set half [expr {$net in {vdd vss} ? $supply_half : $wire_half}]
        set space [expr {$net eq "vss" && $direction > 0 ? $plane_gap : $track_space}]
        set y [snap [expr {$cursor + $direction * ($space + $half)}]]
        dict set out $net [list $y $half]
        set cursor [expr {$y + $direction * $half}]
    }
    return $out
}

# Test a metal4 rectangle against the metal4 shapes so far
# The shapes are {net x1 y1 x2 y2}. A wire may touch its own net; any other near
# miss breaks met4.2.
proc ::biquad::metal4_clear {shapes net rect} {
    variable metal4_space
    foreach shape $shapes {
        lassign [gaps $rect [lrange $shape 1 4]] gx gy
        if {[lindex $shape 0] eq $net && $gx <= 0 && $gy <= 0} continue
        if {$gx < $metal4_space && $gy < $metal4_space} { return 0 }
    }
    return 1
}
