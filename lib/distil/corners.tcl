# Corners
namespace eval ::distil::corners {
    # The kit's five process corners at 27 C, and tt at -40 C and 125 C, all at 3.3 V.
    # The high and low resistor and capacitor corners go with ss and ff, the pairing
    # that moves f0 most.
    variable columns {name process temp vdd res cap}
    variable table {
        {tt       tt   27   3.3  typ   typ}
        {ss       ss   27   3.3  high  high}
        {ff       ff   27   3.3  low   low}
        {sf       sf   27   3.3  typ   typ}
        {fs       fs   27   3.3  typ   typ}
        {tt_cold  tt  -40   3.3  typ   typ}
        {tt_hot   tt  125   3.3  typ   typ}
    }
}

# Every corner as a dict name -> {process temp vdd res cap}, in the table's order.
proc ::distil::corners::all {} {
    variable columns
    variable table
    set out {}
    foreach row $table {
        set corner {}
        foreach key [lrange $columns 1 end] value [lrange $row 1 end] { dict set corner $key $value }
        dict set out [lindex $row 0] $corner
    }
    return $out
}

proc ::distil::corners::names {} {
    variable table
    return [lmap row $table { lindex $row 0 }]
}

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

# Model lines for a corner; mismatch selects the kit's *_mm section. The kit pairs its
# resistor and capacitor corners with typical transistors only, so for a corner with
# res/cap high or low the section's res_nom and cap_nom files are swapped, as the
# sign-off simulations do.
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
