# Placement arithmetic of the CDTA layout: grid snapping, stub columns, channel tracks
# and n-well groups. Pure Tcl (no Magic), so tests/layout.test can load it in tclsh.
#
# The plan it serves (layout/cdta.tcl draws it): one nfet row over the vss rail, one
# routing channel of horizontal metal2 tracks, one pfet row under the vdd rail. Every
# terminal that leaves a device for the channel does so on a vertical metal3 stub at a
# column x = k * pitch; nfet stubs take even k and pfet stubs odd k, so a stub coming up
# from the nfet row never meets one coming down from the pfet row, and the channel has
# no vertical constraints: tracks are packed by the left-edge rule alone.
namespace eval ::cdta::place {
    # Manufacturing grid of the kit (um).
    variable grid 0.005
    namespace export snap snap_up columns span_needed tracks well_groups fingers
}

# Nearest grid point, as a string Magic reads without rounding noise.
proc ::cdta::place::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

# Grid point at or above x (a clearance that must not shrink).
proc ::cdta::place::snap_up {x} {
    variable grid
    return [format %.3f [expr {ceil($x / $grid - 1e-6) * $grid}]]
}

# n stub columns for one device: x = k * pitch with k % 2 == parity, inside [lo, hi],
# spread evenly over the span. Fails when the span holds fewer than n such columns.
proc ::cdta::place::columns {lo hi parity pitch n} {
    if {$n < 1} { return {} }
    if {$hi < $lo} { error "place: column span $lo..$hi is empty" }
    set k [expr {int(ceil($lo / $pitch - 1e-9))}]
    if {($k % 2 + 2) % 2 != $parity} { incr k }
    set cand {}
    for {} {$k * $pitch <= $hi + 1e-9} {incr k 2} { lappend cand $k }
    set c [llength $cand]
    if {$c < $n} { error "place: span $lo..$hi um holds $c columns of parity $parity, $n needed" }
    set out {}
    if {$n == 1} {
        lappend out [snap [expr {[lindex $cand [expr {($c - 1) / 2}]] * $pitch}]]
    } else {
        for {set i 0} {$i < $n} {incr i} {
            set j [expr {int(round(double($i) * ($c - 1) / ($n - 1)))}]
            lappend out [snap [expr {[lindex $cand $j] * $pitch}]]
        }
    }
    return $out
}

# Width that a device's inner ring span must give its stub columns: one column pair
# (2 * pitch) for each column, since same-row columns are 2 * pitch apart.
proc ::cdta::place::span_needed {ncols pitch} {
    return [snap_up [expr {$ncols * 2.0 * $pitch}]]
}

# Left-edge channel routing: intervals is a dict net -> {lo hi}; two nets share a track
# when the later one starts at least gap after the earlier one ends. Returns a dict
# net -> track index (0 nearest the nfet row). Ties are broken by net name so the
# result does not depend on dict order.
proc ::cdta::place::tracks {intervals gap} {
    set items {}
    dict for {net iv} $intervals {
        lassign $iv lo hi
        if {![string is double -strict $lo] || ![string is double -strict $hi] || $hi < $lo} {
            error "place: net $net has a bad interval '$iv'"
        }
        lappend items [list $net $lo $hi]
    }
    set items [lsort -index 0 $items]
    set items [lsort -real -index 1 $items]
    set ends {}
    set out {}
    foreach it $items {
        lassign $it net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $gap > $lo} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        dict set out $net $t
    }
    return $out
}

# Runs of consecutive devices with the same body net: each run of pfets shares one
# n-well, and runs with different bodies get separate wells. Returns a list of
# {body {dev ...}}.
proc ::cdta::place::well_groups {names bodies} {
    set out {}
    set cur {}
    set curbody ""
    foreach n $names b $bodies {
        if {$cur ne {} && $b ne $curbody} {
            lappend out [list $curbody $cur]
            set cur {}
        }
        set curbody $b
        lappend cur $n
    }
    if {$cur ne {}} { lappend out [list $curbody $cur] }
    return $out
}

# Layout fingers of one schematic device: m copies of nf fingers each become nf * m
# fingers of width w / nf in one row, which Magic extracts as nf * m parallel devices
# and the comparison merges back into w, nf and m of the schematic.
proc ::cdta::place::fingers {name dev {wmin 0.42}} {
    set w [dict get $dev w]; set nf [dict get $dev nf]; set m [dict get $dev m]
    set wf [expr {double($w) / $nf}]
    if {$wf < $wmin - 1e-9} {
        error "place: $name has fingers of [format %.3g $wf] um, under the kit's $wmin um"
    }
    # A finger off the grid is drawn at the nearest grid point; at 0.42 um and up that
    # moves W by at most 0.6 %, inside the 1 % that the comparison allows.
    set wfs [snap $wf]
    return [list $wfs [expr {$nf * $m}]]
}
