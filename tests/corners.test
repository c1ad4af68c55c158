# Corners table
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::cases [file join $::testdir cases corners]

# The [[corner]] tables of a limits file, as a dict name -> {process temp vdd res cap}.
# A line that is neither a table header, a comment, nor key = value stops the read.
proc limits_corners {path} {
    set text [::distil::util::read $path]
    set corners {}
    set in 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $l -> name]} {
            if {$in} { dict set corners [dict get $current name] $current }
            set in [expr {$name eq "corner"}]
            set current {res typ cap typ}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $l -> key value]} {
            error "corners: $path line $n is not 'key = value': $l"
        }
        if {!$in} { continue }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> unquoted]} { set value $unquoted }
        dict set current $key $value
    }
    if {$in} { dict set corners [dict get $current name] $current }
    dict for {name corner} $corners {
        foreach key {process temp vdd} {
            if {![dict exists $corner $key]} { error "corners: corner $name in $path has no $key" }
        }
    }
    if {[dict size $corners] == 0} { error "corners: $path names no corner" }
    return $corners
}

# Rows {name process temp vdd res cap} of a dict name -> corner, numbers as doubles.
proc rows {corners} {
    set out {}
    dict for {name corner} $corners {
        set row [list $name]
        foreach key {process temp vdd res cap} {
            set value [dict get $corner $key]
            if {$key in {temp vdd}} { set value [expr {double($value)}] }
            lappend row $value
        }
        lappend out $row
    }
    return $out
}

set ::locked [lsort [glob -nocomplain -directory [file join $::root signoff] *.limits.toml]]

# ---- the tool's table against every locked limits file -----------------------------

test corners-locked-files {the locked limits files are there to compare against} -body {
    expr {[llength $::locked] >= 1 && [file join $::root signoff cdta.limits.toml] in $::locked}
} -result 1

foreach path $::locked {
    set name [file rootname [file rootname [file tail $path]]]
    test corners-equal-$name "the corners table equals the \[\[corner\]\] tables of $name.limits.toml, in order" -body {
        set want [rows [limits_corners $path]]
        set have [rows [::distil::corners::all]]
        expr {$have eq $want ? "equal" : "table $have, file $want"}
    } -result equal
}

test corners-names {the names come in the table's order} -body {
    ::distil::corners::names
} -result {tt ss ff sf fs tt_cold tt_hot}

test corners-get-unknown {a corner the table does not hold stops with one line} -body {
    ::distil::corners::get tt_warm
} -returnCodes error -result {corner: 'tt_warm' is not a corner of the specification (tt, ss, ff, sf, fs, tt_cold, tt_hot)}

# ---- the comparison tells unequal files apart, in both directions -----------------

test corners-other-temp {a file with tt_hot at 120 C is not equal to the table} -body {
    set want [rows [limits_corners [file join $::cases other_temp.toml]]]
    list [expr {[rows [::distil::corners::all]] eq $want}] [lindex $want end]
} -result {0 {tt_hot tt 120.0 3.3 typ typ}}

test corners-missing-corner {a file with one corner fewer than the table is not equal to it} -body {
    set want [rows [limits_corners [file join $::cases missing_corner.toml]]]
    list [expr {[rows [::distil::corners::all]] eq $want}] [llength $want]
} -result {0 6}

# ---- a limits file the reader can't read stops it --------------------------------

foreach {file pattern} {
    garbled.toml   {corners: */garbled.toml line 5 is not 'key = value': vdd 3.3}
    no_temp.toml   {corners: corner tt in */no_temp.toml has no temp}
    no_corner.toml {corners: */no_corner.toml names no corner}
    no_such.toml   {file: */no_such.toml is missing or unreadable}
} {
    test corners-read-[file rootname $file] "limits file $file stops the read with one line" -body {
        limits_corners [file join $::cases $file]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
