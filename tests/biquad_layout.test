# Biquad layout
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root layout biquad_place.tcl]

set columns {cv c1 c2 c2 c1 cv}

# Read the route table from the layout script
# The script itself runs only in Magic, so the table is taken out of its text.
proc script_routes {} {
    set text [::distil::util::read [file join $::root layout biquad.tcl]]
    set command ""
    foreach line [split $text \n] {
        if {$command eq "" && ![string match {set ::biquad_routes *} $line]} continue
        append command $line \n
        if {[info complete $command]} break
    }
    if {$command eq ""} { error "layout/biquad.tcl sets no ::biquad_routes" }
    eval $command
    return $::biquad_routes
}

proc centroid {slots} {
    set r 0.0; set c 0.0
    foreach slot $slots { set r [expr {$r + [lindex $slot 0]}]; set c [expr {$c + [lindex $slot 1]}] }
    return [format "%.2f %.2f" [expr {$r / [llength $slots]}] [expr {$c / [llength $slots]}]]
}

proc slots_of {slots net} {
    set out {}
    dict for {slot n} $slots { if {$n eq $net} { lappend out $slot } }
    return [lsort $out]
}

proc fixed {values} { lmap v $values { format %.3f $v } }

proc write_text {dir name text} {
    set path [file join $dir $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# ---- capacitor array -----------------------------------------------------------------

test biquad-layout-centroid {the first n slots of each capacitor share the array's centre for n = 2, 4, 6, 8} -body {
    set out {}
    foreach group {c1 c2 cv} {
        set order [::biquad::slot_order $columns 4 $group]
        foreach n {2 4 6 8} { lappend out [centroid [lrange $order 0 [expr {$n - 1}]]] }
    }
    lsort -unique $out
} -result {{1.50 2.50}}

test biquad-layout-columns {each column holds one capacitor at full counts} -body {
    set slots [::biquad::array_slots $columns 4 {c1 {z1 8} c2 {z2 8} cv {vref 8}}]
    set out {}
    for {set c 0} {$c < 6} {incr c} {
        set nets {}
        for {set r 0} {$r < 4} {incr r} { lappend nets [dict get $slots [list $r $c]] }
        lappend out [lsort -unique $nets]
    }
    set out
} -result {vref z1 z2 z2 z1 vref}

test biquad-layout-c2-half {halving C2 keeps its inner rows and leaves the outer ones as dummies} -body {
    set slots [::biquad::array_slots $columns 4 {c1 {z1 8} c2 {z2 4} cv {vref 8}}]
    list [slots_of $slots z2] [slots_of $slots ""] [centroid [slots_of $slots z2]] [centroid [slots_of $slots z1]]
} -result {{{1 2} {1 3} {2 2} {2 3}} {{0 2} {0 3} {3 2} {3 3}} {1.50 2.50} {1.50 2.50}}

test biquad-layout-count-odd {an odd count cannot be common-centroid and stops} -body {
    ::biquad::array_slots $columns 4 {c1 {z1 8} c2 {z2 7} cv {vref 8}}
} -returnCodes error -result {layout: c2 wants 7 units; the array takes an even count from 2 to 8}

test biquad-layout-count-full {eight units fill the two columns of C2} -body {
    llength [slots_of [::biquad::array_slots $columns 4 {c2 {z2 8}}] z2]
} -result 8

test biquad-layout-count-over {ten units do not fit the two columns of C2} -body {
    ::biquad::array_slots $columns 4 {c2 {z2 10}}
} -returnCodes error -result {layout: c2 wants 10 units; the array takes an even count from 2 to 8}

test biquad-layout-mirror {a capacitor without its mirror column stops} -body {
    ::biquad::slot_order {cv c1 c2 c1 c2 cv} 4 c1
} -returnCodes error -result {layout: column 1 holds c1 but its mirror 4 does not}

# ---- netlist and route table ---------------------------------------------------------

test biquad-layout-netlist {the committed netlist holds three groups of eight 24.85 um units on vss} -body {
    set d [::biquad::read_netlist [file join $::root cells biquad.spice]]
    set out [list [dict keys [dict get $d instances]]]
    dict for {group c} [dict get $d capacitors] {
        lappend out [list $group [dict get $c net] [dict get $c bottom] [dict get $c w] [dict get $c count]]
    }
    set out
} -result {{xcdta1 xcdta2 xbias} {xc1 z1 vss 24.85 8} {xc2 z2 vss 24.85 8} {xcv vref vss 24.85 8}}

test biquad-layout-netlist-unit {a unit on another net than its group stops} -body {
    set dir [scratch biquad-layout-netlist-unit]
    set text [::distil::util::read [file join $::root cells biquad.spice]]
    regsub {xc2_3 z2 vss} $text {xc2_3 z1 vss} text
    ::biquad::read_netlist [write_text $dir biquad.spice $text]
} -returnCodes error -match glob -result {*: capacitor xc2_3 differs in net from the rest of xc2}

test biquad-layout-routes {the script's route table names every terminal of the committed netlist} -body {
    ::biquad::check_routes [script_routes] [::biquad::read_netlist [file join $::root cells biquad.spice]]
} -result {}

test biquad-layout-routes-missing {a terminal left out of the table stops} -body {
    set routes [script_routes]
    dict set routes above vss {array xcdta2.vss}
    ::biquad::check_routes $routes [::biquad::read_netlist [file join $::root cells biquad.spice]]
} -returnCodes error -result {routes: net vss names array port xbias.vss xcdta1.vss xcdta2.vss, the netlist array port xbias.vss xcdta1.vss xcdta2.vss xcdta2.xm}

test biquad-layout-routes-apart {parts of a net that share no terminal stop} -body {
    set routes [script_routes]
    dict set routes below vref {xbias.vref}
    ::biquad::check_routes $routes [::biquad::read_netlist [file join $::root cells biquad.spice]]
} -returnCodes error -result {routes: the parts of net vref do not meet}

test biquad-layout-routes-unrouted {a net left out of the table stops} -body {
    set routes [script_routes]
    dict unset routes links p2
    ::biquad::check_routes $routes [::biquad::read_netlist [file join $::root cells biquad.spice]]
} -returnCodes error -result {routes: net p2 (xcdta1.xp1 xcdta2.p) is not routed}

# ---- LEF and placement ---------------------------------------------------------------

test biquad-layout-lef {pins and obstructions come back in the cell's own coordinates} -body {
    set dir [scratch biquad-layout-lef]
    set path [write_text $dir cell.lef {MACRO cell
  CLASS BLOCK ;
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY 20.000 ;
  PIN a
    PORT
      LAYER met3 ;
        RECT 2.000 3.000 2.340 9.000 ;
    END
  END a
  OBS
      LAYER met4 ;
        RECT 0.000 0.000 1.000 1.000 ;
  END
END cell
}]
    set d [::biquad::read_lef $path]
    list [fixed [dict get $d bbox]] [fixed [lindex [dict get $d pins a met3] 0]] [fixed [lindex [dict get $d obs met4] 0]]
} -result {{-1.000 -2.000 9.000 18.000} {1.000 1.000 1.340 7.000} {-1.000 -2.000 0.000 -1.000}}

test biquad-layout-lef-size {a LEF without SIZE stops} -body {
    set dir [scratch biquad-layout-lef-size]
    ::biquad::read_lef [write_text $dir cell.lef "MACRO cell\nEND cell\n"]
} -returnCodes error -match glob -result {*cell.lef has no SIZE}

test biquad-layout-turn {a cell turned by 180 maps its corners through its origin} -body {
    fixed [::biquad::place_rect {207.9 169.54 180} {14.53 66.88 14.87 83.74}]
} -result {193.030 85.800 193.370 102.660}

# ---- channels ------------------------------------------------------------------------

test biquad-layout-tracks-down {the first track below a cell edge keeps 1 um from it} -body {
    set t [::biquad::stack_tracks {iin vdd io1} 0.0 -1]
    list [dict get $t iin] [dict get $t vdd] [dict get $t io1]
} -result {{-1.170 0.17} {-2.200 0.5} {-3.230 0.17}}

test biquad-layout-tracks-plane {the vss track under the array keeps 1.5 um from the track below it} -body {
    set t [::biquad::stack_tracks {z1 vss} 10.0 1]
    list [dict get $t z1] [dict get $t vss]
} -result {{11.170 0.17} {13.340 0.5}}

test biquad-layout-metal4-apart {wires of two nets 0.30 um apart clear met4.2} -body {
    ::biquad::metal4_clear {{a 0 0 1 1}} b {1.3 0 2 1}
} -result 1

test biquad-layout-metal4-near {wires of two nets 0.29 um apart do not} -body {
    ::biquad::metal4_clear {{a 0 0 1 1}} b {1.29 0 2 1}
} -result 0

test biquad-layout-metal4-own {a wire may overlap its own net} -body {
    ::biquad::metal4_clear {{a 0 0 1 1}} a {0.5 0 2 1}
} -result 1

test biquad-layout-metal4-short {a wire may not touch another net} -body {
    ::biquad::metal4_clear {{a 0 0 1 1}} b {1.0 0 2 1}
} -result 0

test biquad-layout-metal4-notch {a wire 0.1 um from its own net leaves a notch} -body {
    ::biquad::metal4_clear {{a 0 0 1 1}} a {1.1 0 2 1}
} -result 0

cleanupTests
