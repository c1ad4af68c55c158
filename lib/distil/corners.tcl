# The specification's corners, read from the locked limits file, and the model
# lines that load the kit at each corner. The kit pairs its resistor and capacitor
# corners with typical transistors only, so for a corner with res/cap high or low the
# section's res_nom/cap_nom files are swapped, as the sign-off simulations do.
namespace eval ::distil::corners {
    variable cache {}
}

# The [[corner]] tables of a limits file, as a dict name -> {process temp vdd res cap}.
# A line that is neither a table header, a comment, nor key = value stops the read.
proc ::distil::corners::read_limits {path} {
    set text [::distil::util::read $path]
    set corners {}
    set in 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $l -> table]} {
            if {$in} { dict set corners [dict get $cur name] $cur }
            set in [expr {$table eq "corner"}]
            set cur {res typ cap typ}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $l -> key value]} {
            error "corners: $path line $n is not 'key = value': $l"
        }
        if {!$in} { continue }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> s]} { set value $s }
        dict set cur $key $value
    }
    if {$in} { dict set corners [dict get $cur name] $cur }
    dict for {name c} $corners {
        foreach key {process temp vdd} {
            if {![dict exists $c $key]} { error "corners: corner $name in $path has no $key" }
        }
    }
    if {[dict size $corners] == 0} { error "corners: $path names no corner" }
    return $corners
}

proc ::distil::corners::all {} {
    variable cache
    if {[dict size $cache] == 0} {
        set cache [read_limits [file join $::distil::root signoff cdta.limits.toml]]
    }
    return $cache
}

proc ::distil::corners::names {} { return [dict keys [all]] }

proc ::distil::corners::get {name} {
    set all [all]
    if {![dict exists $all $name]} {
        error "corner: '$name' is not a corner of the specification ([join [dict keys $all] {, }])"
    }
    return [dict get $all $name]
}

# The cards of one section of the kit's combined library, with whole paths.
proc ::distil::corners::section {libfile name} {
    set text [::distil::util::read $libfile]
    set dir [file dirname $libfile]
    set body {}
    set in 0
    set found 0
    foreach line [split $text \n] {
        if {!$in && [regexp "^\\.lib $name\\s*\$" $line]} { set in 1; set found 1; continue }
        if {$in && [regexp "^\\.endl" $line]} { break }
        if {$in} { lappend body $line }
    }
    if {!$found} { error "corners: section $name is not in $libfile" }
    set body [join $body \n]
    set out {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- $line {
            ".lib *"     { lappend out {*}[section [file join $dir [string trim [lindex $words 1] {"'}]] [lindex $words 2]] }
            ".include *" { lappend out ".include [file join $dir [string trim [lindex $words 1] {"'}]]" }
            ".*"         { lappend out $line }
        }
    }
    return $out
}

# Model lines for a corner; mismatch selects the kit's *_mm section.
proc ::distil::corners::models {name {mismatch 0}} {
    set c [get $name]
    set lib [file join [::distil::util::kit_path sky130A] libs.tech combined sky130.lib.spice]
    set sec [dict get $c process][expr {$mismatch ? "_mm" : ""}]
    set lines [section $lib $sec]
    set res [dict get $c res]; set cap [dict get $c cap]
    if {$res ne "typ"} {
        set out {}
        foreach line $lines {
            set line [string map [list res_nom res_$res cap_nom cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $line]
            lappend out $line
        }
        set lines $out
    }
    return $lines
}

# Models, temperature and the supply as a deck header.
proc ::distil::corners::header {name {mismatch 0} {seed 1}} {
    set c [get $name]
    set lines [models $name $mismatch]
    lappend lines ".option seed=$seed" ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
    return "[join $lines \n]\n"
}
