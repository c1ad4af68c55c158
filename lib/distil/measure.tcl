# measure: figures of an AC response, shared by the ideal biquad and the later
# benches. A response is a list of {f_hz gain_db} with f rising. Each figure stops
# with one line naming the file or the figure and the reason when it can't be taken:
# no peak inside the sweep, no -3 dB crossing on one side, a frequency outside the
# sweep, an empty file, a garbled line.
namespace eval ::distil::measure {
    # Half power: 10 log10(1/2) dB below the peak.
    variable half_power_db [expr {10.0 * log10(0.5)}]
}

# A finite decimal number as ngspice writes it; Tcl's own test would also take
# nan, inf and hex, which are no measurement.
proc ::distil::measure::number {x} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $x]} { return 0 }
    return [expr {abs(double($x)) <= 1.7976931348623157e308}]
}

proc ::distil::measure::readfile {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "measure: $path is missing or unreadable"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# wrdata of an AC analysis: per line the frequency and for each complex vector its
# real and imaginary part. With 'set wr_singlescale' the frequency comes once
# (1 + 2n columns); without it each vector repeats it (3n columns). Returns the
# rows of vector VEC (0 = first) as {f re im}.
proc ::distil::measure::read_wrdata {path {vec 0}} {
    set text [readfile $path]
    set rows {}
    set n 0
    set ncol 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        foreach w $words {
            if {![number $w]} {
                error "measure: $path line $n is garbled ('[string range [string trim $line] 0 59]'): '$w' is not a number"
            }
        }
        if {$ncol == 0} {
            set ncol [llength $words]
        } elseif {[llength $words] != $ncol} {
            error "measure: $path line $n is garbled: [llength $words] columns where the first line has $ncol"
        }
        lappend rows $words
    }
    if {![llength $rows]} { error "measure: $path is empty (no AC data)" }
    # Repeated scale: column 3k equals column 0 on every line.
    set repeated [expr {$ncol % 3 == 0}]
    if {$repeated} {
        foreach r $rows {
            for {set k 3} {$k < $ncol} {incr k 3} {
                if {[lindex $r $k] != [lindex $r 0]} { set repeated 0; break }
            }
            if {!$repeated} break
        }
    }
    if {$repeated} {
        set nvec [expr {$ncol / 3}]
        set cols [list [expr {3 * $vec}] [expr {3 * $vec + 1}] [expr {3 * $vec + 2}]]
    } elseif {$ncol % 2 == 1 && $ncol >= 3} {
        set nvec [expr {($ncol - 1) / 2}]
        set cols [list 0 [expr {1 + 2 * $vec}] [expr {2 + 2 * $vec}]]
    } else {
        error "measure: $path has $ncol columns, which is not frequency with complex vectors (1 + 2n or 3n)"
    }
    if {![string is integer -strict $vec] || $vec < 0 || $vec >= $nvec} {
        error "measure: $path holds $nvec vector(s); there is no vector $vec"
    }
    set out {}
    foreach r $rows {
        lappend out [list [lindex $r [lindex $cols 0]] [lindex $r [lindex $cols 1]] [lindex $r [lindex $cols 2]]]
    }
    return $out
}

# The tables that ngspice's 'print' writes into a batch log, for vector NAME (as in
# the header, e.g. i(vio1)): a header "Index frequency NAME" and a dashed line, then
# rows "index f re, im" (complex) or "index f value", page after page. A table ends
# at the first line that is not a row; a line that starts like a row but does not
# parse is garbled. Rows must run 0, 1, 2 ... without a gap, and their count must
# be the "No. of Data Rows" that ngspice announced for the run.
proc ::distil::measure::read_print {path name} {
    set text [readfile $path]
    if {[string trim $text] eq ""} { error "measure: $path is empty (no AC data)" }
    set rows {}
    set in 0
    set n 0
    set found 0
    set announced ""
    set broke ""
    foreach line [split $text \n] {
        incr n
        set l [string trim $line "\f \t\r"]
        set show [string map {\t { }} [string range $l 0 59]]
        if {!$found && [regexp {^No\. of Data Rows\s*:\s*(\d+)$} $l -> nr]} { set announced $nr }
        if {[regexp {^Index\s+(\S+)\s+(\S+)$} $l -> scale vname]} {
            set in [expr {[string tolower $vname] eq [string tolower $name]}]
            if {$in} { incr found }
            continue
        }
        if {!$in} continue
        if {$l eq "" || [regexp {^-+$} $l]} continue
        if {[regexp {^(\d+)\s+(\S+)\s+(\S+),\s+(\S+)$} $l -> idx f re im]} {
        } elseif {[regexp {^(\d+)\s+(\S+)\s+([^\s,]+)$} $l -> idx f re]} {
            set im 0.0
        } elseif {[regexp {^\d} $l]} {
            error "measure: $path line $n is garbled inside the table of $name ('$show')"
        } else {
            # Not a row: the table ends here (ngspice's notes follow the last row).
            set in 0
            set broke " (the table broke off at line $n: '$show')"
            continue
        }
        foreach w [list $f $re $im] {
            if {![number $w]} {
                error "measure: $path line $n is garbled ('$show'): '$w' is not a number"
            }
        }
        if {$idx != [llength $rows]} {
            error "measure: $path line $n: row $idx of $name where row [llength $rows] was due$broke"
        }
        lappend rows [list $f $re $im]
    }
    if {!$found} { error "measure: $path has no printed table of $name" }
    if {![llength $rows]} { error "measure: $path: the table of $name has no rows" }
    if {$announced eq ""} {
        error "measure: $path announces no 'No. of Data Rows', so the table of $name can't be known whole"
    }
    if {[llength $rows] != $announced} {
        error "measure: $path: the table of $name has [llength $rows] rows where the run announced $announced$broke"
    }
    return $rows
}

# {f re im} rows to a response {f gain_db}; f must rise and the gain be nonzero.
proc ::distil::measure::to_db {rows {what response}} {
    set out {}
    set last -1
    set i 0
    foreach r $rows {
        lassign $r f re im
        foreach w [list $f $re $im] {
            if {![number $w]} { error "measure: $what: point $i holds '$w', not a number" }
        }
        if {!($f > $last)} { error "measure: $what: frequency does not rise at point $i (f = $f Hz)" }
        set m [expr {hypot($re, $im)}]
        if {!($m > 0)} { error "measure: $what: zero gain at f = $f Hz, no dB value" }
        lappend out [list $f [expr {20.0 * log10($m)}]]
        set last $f
        incr i
    }
    return $out
}

proc ::distil::measure::check {resp what} {
    if {[llength $resp] < 3} { error "measure: $what: [llength $resp] point(s), at least 3 are needed" }
    set last -1
    set i 0
    foreach p $resp {
        if {[llength $p] != 2 || ![number [lindex $p 0]] || ![number [lindex $p 1]]} {
            error "measure: $what: point $i is not {f gain_db}: '$p'"
        }
        if {!([lindex $p 0] > $last)} { error "measure: $what: frequency does not rise at point $i" }
        set last [lindex $p 0]
        incr i
    }
}

# BP peak: the greatest sampled gain, refined by a parabola through it and its two
# neighbours in (log f, dB), which near the peak of a second-order response is close
# to exact. A greatest gain at either end of the sweep is no peak.
proc ::distil::measure::bp_peak {resp} {
    check $resp "BP peak"
    set imax 0
    set gmax [lindex $resp 0 1]
    set i 0
    foreach p $resp {
        if {[lindex $p 1] > $gmax} { set gmax [lindex $p 1]; set imax $i }
        incr i
    }
    set n [llength $resp]
    if {$imax == 0 || $imax == $n - 1} {
        error "measure: BP peak: the greatest gain ([format %.4g $gmax] dB) lies at the sweep's [expr {$imax == 0 ? "start" : "end"}] (f = [format %.6g [lindex $resp $imax 0]] Hz): no peak inside the sweep"
    }
    lassign [lindex $resp [expr {$imax - 1}]] fa ya
    lassign [lindex $resp $imax] fb yb
    lassign [lindex $resp [expr {$imax + 1}]] fc yc
    set xa [expr {log10($fa)}]; set xb [expr {log10($fb)}]; set xc [expr {log10($fc)}]
    # Vertex of the parabola through the three points.
    set num [expr {($xb - $xa)**2 * ($yb - $yc) - ($xb - $xc)**2 * ($yb - $ya)}]
    set den [expr {($xb - $xa) * ($yb - $yc) - ($xb - $xc) * ($yb - $ya)}]
    if {$den == 0} {
        set x $xb; set y $yb
    } else {
        set x [expr {$xb - 0.5 * $num / $den}]
        # The vertex stays between the neighbours; the parabola's height there.
        if {$x < $xa || $x > $xc} { set x $xb }
        set y [expr {$ya * ($x - $xb) * ($x - $xc) / (($xa - $xb) * ($xa - $xc))
                   + $yb * ($x - $xa) * ($x - $xc) / (($xb - $xa) * ($xb - $xc))
                   + $yc * ($x - $xa) * ($x - $xb) / (($xc - $xa) * ($xc - $xb))}]
    }
    return [dict create f0_hz [expr {10.0 ** $x}] gain_db $y index $imax]
}

# Gain (dB) at F, linear in (log f, dB) between the two points around it.
proc ::distil::measure::gain_at {resp f {what "gain"}} {
    check $resp $what
    if {![number $f] || !($f > 0)} { error "measure: $what: '$f' is not a frequency" }
    set f0 [lindex $resp 0 0]
    set f1 [lindex $resp end 0]
    if {$f < $f0 || $f > $f1} {
        error "measure: $what: f = [format %.6g $f] Hz lies outside the sweep ([format %.6g $f0] to [format %.6g $f1] Hz)"
    }
    set prev [lindex $resp 0]
    foreach p [lrange $resp 1 end] {
        if {[lindex $p 0] >= $f} {
            lassign $prev fa ya
            lassign $p fb yb
            set t [expr {(log10($f) - log10($fa)) / (log10($fb) - log10($fa))}]
            return [expr {$ya + $t * ($yb - $ya)}]
        }
        set prev $p
    }
    return [lindex $resp end 1]
}

# Where the gain, walking from index I in direction DIR (-1 or +1), first falls to
# LEVEL dB: interpolated linearly in (log f, dB). Empty if it never does.
proc ::distil::measure::crossing {resp i dir level} {
    set n [llength $resp]
    for {set j [expr {$i + $dir}]} {$j >= 0 && $j < $n} {incr j $dir} {
        lassign [lindex $resp $j] fb yb
        if {$yb <= $level} {
            lassign [lindex $resp [expr {$j - $dir}]] fa ya
            set t [expr {($level - $ya) / ($yb - $ya)}]
            return [expr {10.0 ** (log10($fa) + $t * (log10($fb) - log10($fa)))}]
        }
    }
    return ""
}

# Q of a band-pass from its -3 dB band: f0 / (fhi - flo), f0 the peak.
proc ::distil::measure::q_band {resp} {
    variable half_power_db
    set pk [bp_peak $resp]
    set level [expr {[dict get $pk gain_db] + $half_power_db}]
    set i [dict get $pk index]
    set flo [crossing $resp $i -1 $level]
    set fhi [crossing $resp $i 1 $level]
    foreach {side fx} [list below $flo above $fhi] {
        if {$fx eq ""} {
            error "measure: Q: no -3 dB crossing $side the peak at [format %.6g [dict get $pk f0_hz]] Hz (the gain stays above [format %.4g $level] dB to the sweep's [expr {$side eq "below" ? "start" : "end"}])"
        }
    }
    set f0 [dict get $pk f0_hz]
    return [dict create q [expr {$f0 / ($fhi - $flo)}] f0_hz $f0 gain_db [dict get $pk gain_db] flo_hz $flo fhi_hz $fhi]
}

# LP gain (dB) at f0/100, well inside the pass band.
proc ::distil::measure::lp_gain_db {resp f0} {
    if {![number $f0] || !($f0 > 0)} { error "measure: LP gain: f0 '$f0' is not a frequency" }
    return [gain_at $resp [expr {$f0 / 100.0}] "LP gain at f0/100"]
}

# All figures of a BP and an LP response: {bp_f0_hz q bp_peak_gain_db lp_gain_db}.
proc ::distil::measure::biquad {bp lp} {
    set qb [q_band $bp]
    return [dict create bp_f0_hz [dict get $qb f0_hz] q [dict get $qb q] \
        bp_peak_gain_db [dict get $qb gain_db] \
        lp_gain_db [lp_gain_db $lp [dict get $qb f0_hz]] \
        flo_hz [dict get $qb flo_hz] fhi_hz [dict get $qb fhi_hz]]
}
