# Chip dictionary
namespace eval ::distil::chip {
    variable keys {name kit supply targets C1 C2 trim_bits pins} ;# every key of a chip dict, no more
    variable target_keys {f0 Q H0}                              ;# every key of its targets
    variable supply 3.3                                         ;# the release's supply on the g5v0d10v5 devices, V
    variable trim_bits 5                                        ;# the release's trim width, bits
    variable fixed_pins {iin io1 io2 vdd vss}                   ;# the biquad's pins besides trim[N-1..0]
}

# A plain decimal number: no SPICE suffix (10p), no hex, no NaN or Inf, so a typo
# such as 1O0k can't pass as a number.
proc ::distil::chip::is_number {x} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $x]} { return 0 }
    # Refuse a value too large for a double (1e400), which Tcl reads as Inf
    return [expr {abs(double($x)) <= 1.7976931348623157e308}]
}

# A value quoted for a one-line message: newlines and long values can't break it.
proc ::distil::chip::show {x} {
    set x [string map {\n { } \r { } \t { }} $x]
    if {[string length $x] > 40} { set x "[string range $x 0 36]..." }
    return '$x'
}

proc ::distil::chip::fail {where key reason} {
    return -code error -errorcode [list DISTIL CHIP $key] "chip $where: key '$key': $reason"
}

# The pin set of a biquad with an N-bit trim: iin io1 io2, the trim MSB first, vdd
# vss.
proc ::distil::chip::expected_pins {bits} {
    variable fixed_pins
    set pins [lrange $fixed_pins 0 2]
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} { lappend pins "trim\[$i\]" }
    lappend pins {*}[lrange $fixed_pins 3 end]
    return $pins
}

# Read the chip dict in PATH, one Tcl dict with comment lines starting with #, and
# return it validated. Any fault stops with one line that names the key and the
# reason, and nothing is written.
proc ::distil::chip::load {path} {
    set where $path
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {DISTIL CHIP file} "chip $path: the file is missing or unreadable"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        lappend body $line
    }
    return [validate [join $body \n] $where]
}

# Validate the text (or value) of a chip dict; WHERE names it in messages.
proc ::distil::chip::validate {d {where dict}} {
    variable keys
    variable target_keys
    variable supply
    variable trim_bits

    # Check the structure
    # A structural fault names no key, so "dict:" stands in its place.
    if {[string trim $d] eq ""} {
        return -code error -errorcode {DISTIL CHIP dict} "chip $where: dict: the file holds no dict (it is empty)"
    }
    if {[catch {llength $d} n]} {
        return -code error -errorcode {DISTIL CHIP dict} "chip $where: dict: not a Tcl dict ($n)"
    }
    if {$n % 2} {
        # Name the word where the pairs first go wrong: a key position that holds
        # no known key, else the last word, which has no value.
        set bad [lindex $d end]
        foreach {k v} $d {
            if {$k ni $keys} { set bad $k; break }
        }
        if {$bad in $keys} {
            fail $where $bad "has no value (the dict has an odd number of words, $n)"
        }
        return -code error -errorcode {DISTIL CHIP dict} \
            "chip $where: dict: an odd number of words ($n): [show $bad] stands where a key should, so a key before it has no value"
    }

    # Check the keys
    set seen {}
    foreach {k v} $d {
        if {[dict exists $seen $k]} { fail $where $k "is given twice" }
        dict set seen $k 1
    }
    foreach k $keys {
        if {![dict exists $d $k]} { fail $where $k "is missing (a chip dict has [join $keys {, }])" }
    }
    dict for {k v} $d {
        if {$k ni $keys} { fail $where $k "is not a key of a chip dict (it has [join $keys {, }])" }
    }

    # Check the name, which becomes part of file and cell names
    set name [dict get $d name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $where name "[show $name] is not a name (a letter, then letters, digits or _)"
    }

    # Check the kit and supply
    set kit [dict get $d kit]
    if {[catch {::distil::util::kit_path $kit} msg]} {
        fail $where kit [regsub {^kit: } $msg {}]
    }

    set v [dict get $d supply]
    if {![is_number $v]} { fail $where supply "[show $v] is not a number (volts)" }
    if {abs($v - $supply) > 1e-9} {
        fail $where supply "$v V is not a supply of this release (the 3.3 V design only)"
    }

    # Check the targets
    set t [dict get $d targets]
    if {[catch {llength $t} n] || $n % 2} {
        fail $where targets "[show $t] is not a dict of f0, Q and H0"
    }
    set seen {}
    foreach {k v} $t {
        if {[dict exists $seen $k]} { fail $where targets.$k "is given twice" }
        dict set seen $k 1
        if {$k ni $target_keys} { fail $where targets.$k "is not a target (the targets are f0, Q, H0)" }
    }
    foreach k $target_keys {
        if {![dict exists $t $k]} { fail $where targets.$k "is missing (the targets are f0, Q, H0)" }
        set v [dict get $t $k]
        if {![is_number $v]} { fail $where targets.$k "[show $v] is not a number" }
    }
    foreach {k unit} {f0 Hz Q {}} {
        set v [dict get $t $k]
        if {$v <= 0} { fail $where targets.$k "$v[expr {$unit eq "" ? "" : " $unit"}] is not above zero" }
    }
    # Topology 1, case 1 with g1 = gm1 gives BP and LP gains of 1 (Table 1), so no
    # other H0 can be asked of it.
    set v [dict get $t H0]
    if {abs($v - 1.0) > 1e-9} {
        fail $where targets.H0 "$v is not a gain of this topology (Table 1, case 1 gives H0 = 1 for BP and LP)"
    }

    # Check the capacitors and the trim
    foreach k {C1 C2} {
        set v [dict get $d $k]
        if {![is_number $v]} { fail $where $k "[show $v] is not a number (farads)" }
        if {$v <= 0} { fail $where $k "$v F is not above zero" }
    }

    set bits [dict get $d trim_bits]
    if {![regexp {^[+-]?[0-9]{1,6}$} $bits]} { fail $where trim_bits "[show $bits] is not a whole number of bits" }
    set bits [scan $bits %d]
    if {$bits < 1} { fail $where trim_bits "$bits is below 1 (a trim has at least one bit)" }
    if {$bits != $trim_bits} { fail $where trim_bits "$bits bits is not the $trim_bits-bit trim that this release builds" }

    # Check the pins
    set pins [dict get $d pins]
    if {[catch {llength $pins}]} { fail $where pins "[show $pins] is not a list of pin names" }
    set want [expected_pins $bits]
    set seen {}
    foreach p $pins {
        if {[dict exists $seen $p]} { fail $where pins "[show $p] is listed twice" }
        dict set seen $p 1
        if {$p ni $want} {
            fail $where pins "[show $p] is not a pin of the biquad with a $bits-bit trim (its pins: [join $want])"
        }
    }
    foreach p $want {
        if {$p ni $pins} { fail $where pins "[show $p] is missing (the biquad's pins: [join $want])" }
    }

    # Normalise the numbers so that later stages see doubles and an integer width
    set out [dict create name $name kit $kit supply [expr {double([dict get $d supply])}]]
    dict set out targets [dict create f0 [expr {double([dict get $t f0])}] \
        Q [expr {double([dict get $t Q])}] H0 [expr {double([dict get $t H0])}]]
    dict set out C1 [expr {double([dict get $d C1])}]
    dict set out C2 [expr {double([dict get $d C2])}]
    dict set out trim_bits $bits
    dict set out pins $pins
    return $out
}
