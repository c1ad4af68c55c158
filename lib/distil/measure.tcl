# Measurement of ngspice results
namespace eval ::distil::measure {
    variable half_power_db [expr {10.0 * log10(0.5)}] ;# -3 dB band edge below the peak
    variable f_low         1e3                        ;# static gains and impedances, Hz
    variable f_high        159.155e3                  ;# phase lags at the reference f0, Hz
    variable hold_tol_v    1e-3                       ;# xp1, xp2 off v(p) past this: the alter failed
}

# ---------------------------------------------------------------- numbers

# Tcl's own 'string is double' takes NaN, Inf and hex, which are no measurement.
proc ::distil::measure::is_number {x} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} { return 0 }
    return [expr {abs(double($x)) < 1e300}]
}

# A complex value is a list {real imag}; a plain number counts as real.
proc ::distil::measure::complex {z} {
    switch [llength $z] {
        1 { set z [list $z 0.0] }
        2 { }
        default { error "measure: '$z' is not a complex number {re im}" }
    }
    foreach x $z {
        if {![string is double -strict $x] || $x != $x} { error "measure: '$z' is not a complex number {re im}" }
    }
    return $z
}

proc ::distil::measure::real_part {z} { return [lindex [complex $z] 0] }
proc ::distil::measure::imag_part {z} { return [lindex [complex $z] 1] }
proc ::distil::measure::magnitude {z} { lassign [complex $z] a b; return [expr {hypot($a, $b)}] }

proc ::distil::measure::complex_negate {z} {
    lassign [complex $z] a b
    return [list [expr {-$a}] [expr {-$b}]]
}

proc ::distil::measure::complex_subtract {x y} {
    lassign [complex $x] a b; lassign [complex $y] p q
    return [list [expr {$a - $p}] [expr {$b - $q}]]
}

# (a + jb) / (p + jq) = ((a p + b q) + j (b p - a q)) / (p^2 + q^2)
proc ::distil::measure::complex_divide {x y} {
    lassign [complex $x] a b; lassign [complex $y] p q
    set d [expr {$p * $p + $q * $q}]
    if {$d == 0} { error "measure: division by a zero complex value" }
    return [list [expr {($a * $p + $b * $q) / $d}] [expr {($b * $p - $a * $q) / $d}]]
}

# The lag is taken in (-90, 270]. A lead reads as a negative lag, and a gain that
# comes out inverted reads near 180 degrees from either side, past any small limit.
proc ::distil::measure::phase_lag_deg {z} {
    lassign [complex $z] a b
    if {$a == 0 && $b == 0} { error "measure: the phase of a zero value is undefined" }
    set lag [expr {-atan2($b, $a) * 45.0 / atan(1.0)}]
    if {$lag <= -90.0} { set lag [expr {$lag + 360.0}] }
    return $lag
}

# ---------------------------------------------------------------- wrdata files

# Rows of a wrdata file: a dict of path, names (the header's words, empty without
# one), header_line, rows (lists of numbers) and lines (the file line of each row).
# Every row must hold as many finite numbers as the header, or as the first row
# without a header.
proc ::distil::measure::read_columns {path {header 1}} {
    if {![file exists $path]} { error "measure: results file $path is missing" }
    if {![file readable $path]} { error "measure: results file $path is unreadable" }
    set f [open $path r]
    set text [read $f]
    close $f

    # Split into numbered lines
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] ne ""} { lappend lines $n $line }
    }
    if {![llength $lines]} { error "measure: results file $path is empty" }

    # Read the header
    set names {}
    set n0 0
    set ncol 0
    if {$header} {
        set lines [lassign $lines n0 head]
        set names [regexp -all -inline {\S+} $head]
        if {[llength $names] < 2 || [is_number [lindex $names 0]]} {
            error "measure: results file $path line $n0 is not a header of vector names (wr_vecnames)"
        }
        if {![llength $lines]} { error "measure: results file $path has a header and no data" }
        set ncol [llength $names]
    }

    # Check every row
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set shape "^\\s*($number\\s+)*$number\\s*\$"
    set rows {}
    set line_numbers {}
    foreach {n line} $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp $shape $line] || [regexp {[eE]\+?0*[1-9][0-9][0-9]} $line]} {
            foreach x $words {
                if {![is_number $x]} {
                    error "measure: results file $path line $n is garbled: '$x' is not a finite number"
                }
            }
        }
        if {$ncol == 0} {
            set ncol [llength $words]
        } elseif {[llength $words] != $ncol} {
            set against [expr {$header ? "the header names" : "the first line has"}]
            error "measure: results file $path line $n is garbled: [llength $words] columns where $against $ncol"
        }
        lappend rows $words
        lappend line_numbers $n
    }
    return [dict create path $path names $names header_line $n0 rows $rows lines $line_numbers]
}

# A wrdata file written with wr_vecnames and wr_singlescale, as a dict: path, scale
# (its name), f (the scale values), vectors (name -> list of complex values). A
# complex vector fills two columns and its name stands twice in the header.
proc ::distil::measure::read_results {path} {
    set data [read_columns $path]
    set names [dict get $data names]

    # Lay out the columns
    set layout {}
    set i 1
    while {$i < [llength $names]} {
        set name [lindex $names $i]
        if {[dict exists $layout $name]} {
            error "measure: results file $path line [dict get $data header_line] names $name twice apart"
        }
        if {[lindex $names $i+1] eq $name} {
            dict set layout $name [list $i [expr {$i + 1}]]
            incr i 2
        } else {
            dict set layout $name [list $i]
            incr i
        }
    }

    # Gather each vector
    set fs {}
    set vectors {}
    dict for {name cols} $layout { dict set vectors $name {} }
    foreach w [dict get $data rows] {
        lappend fs [lindex $w 0]
        dict for {name cols} $layout {
            set z [list [expr {double([lindex $w [lindex $cols 0]])}] 0.0]
            if {[llength $cols] == 2} { lset z 1 [expr {double([lindex $w [lindex $cols 1]])}] }
            dict lappend vectors $name $z
        }
    }
    return [dict create path $path scale [lindex $names 0] f $fs vectors $vectors]
}

# An AC wrdata file without a header: the frequency and the real and imaginary part
# of each vector, the frequency once (wr_singlescale, 1 + 2n columns) or before each
# vector (3n columns). Returns the rows of vector VEC (0 = first) as {f re im}.
proc ::distil::measure::read_wrdata {path {vec 0}} {
    set rows [dict get [read_columns $path 0] rows]
    set ncol [llength [lindex $rows 0]]

    # Tell a repeated scale from a single one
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
        error "measure: results file $path has $ncol columns, which is not frequency with complex vectors (1 + 2n or 3n)"
    }
    if {![string is integer -strict $vec] || $vec < 0 || $vec >= $nvec} {
        error "measure: results file $path holds $nvec vector(s); there is no vector $vec"
    }

    set out {}
    foreach r $rows { lappend out [lmap c $cols { lindex $r $c }] }
    return $out
}

# The tables that ngspice's 'print' writes into a batch log, for vector NAME (as in
# the header, e.g. i(vio1)): a header "Index frequency NAME" and a dashed line, then
# rows "index f re, im" (complex) or "index f value", page after page. A table ends
# at the first line that is not a row; a line that starts like a row but does not
# parse is garbled. Rows must run 0, 1, 2 ... without a gap, and their count must
# be the "No. of Data Rows" that ngspice announced for the run.
proc ::distil::measure::read_print {path name} {
    set text [::distil::util::read $path]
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
            # ngspice's notes follow the last row, so a line that is no row ends the table.
            set in 0
            set broke " (the table broke off at line $n: '$show')"
            continue
        }
        foreach w [list $f $re $im] {
            if {![is_number $w]} {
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

# ---------------------------------------------------------------- values of vectors

# The value of vector VEC at scale value F, within 1 ppm (ngspice's lin steps land on
# the end points). A leading '-' turns its sign; with F empty, the only point (an
# operating point).
proc ::distil::measure::value_at {data vec {f ""}} {
    set neg [string match -* $vec]
    set name [string range $vec $neg end]
    set path [dict get $data path]
    if {![dict exists $data vectors $name]} {
        error "measure: results file $path has no vector $name (it has [join [dict keys [dict get $data vectors]] {, }])"
    }
    set fs [dict get $data f]
    if {$f eq ""} {
        if {[llength $fs] != 1} { error "measure: results file $path has [llength $fs] points where one was due" }
        set i 0
    } else {
        set i -1
        set k 0
        foreach x $fs {
            if {abs($x - $f) <= 1e-6 * abs($f)} { set i $k; break }
            incr k
        }
        if {$i < 0} { error "measure: results file $path has no point at $f Hz (it has [join $fs {, }])" }
    }
    set z [lindex [dict get $data vectors $name] $i]
    return [expr {$neg ? [complex_negate $z] : $z}]
}

# A current gain is current over current, an impedance voltage over the current into
# the node, an admittance that current over the voltage.
proc ::distil::measure::ratio {data num den f} {
    set d [value_at $data $den $f]
    if {[magnitude $d] == 0} { error "measure: [dict get $data path]: $den is zero at $f Hz, no ratio to it" }
    return [complex_divide [value_at $data $num $f] $d]
}

proc ::distil::measure::gain {data out in f} { return [ratio $data $out $in $f] }
proc ::distil::measure::impedance {data v i f} { return [ratio $data $v $i $f] }
proc ::distil::measure::admittance {data i v f} { return [ratio $data $i $v $f] }

# ---------------------------------------------------------------- cell figures

# The measured gm is the reference of the row.
proc ::distil::measure::pred_err_pct {gm pred} {
    if {$gm == 0} { error "measure: gm is zero, so no error of the prediction can be taken" }
    return [expr {100.0 * abs($gm - $pred) / abs($gm)}]
}

# The worse of the two other copies against xp1, the inverted one with its sign
# turned; a phase difference of the copies counts as well.
proc ::distil::measure::x_copy_err_pct {gm1 gm2 gmm} {
    if {[magnitude $gm1] == 0} { error "measure: gm of xp1 is zero, so no copy error can be taken" }
    set e2 [magnitude [complex_subtract [complex_divide $gm2 $gm1] 1.0]]
    set em [magnitude [complex_subtract [complex_divide [complex_negate $gmm] $gm1] 1.0]]
    return [expr {100.0 * max($e2, $em)}]
}

proc ::distil::measure::worst_lag_deg {args} {
    if {![llength $args]} { error "measure: no phase lag given" }
    set worst ""
    foreach z $args {
        set lag [phase_lag_deg $z]
        if {$worst eq "" || $lag > $worst} { set worst $lag }
    }
    return $worst
}

# The cell's figures from the results of its deck (a dict of read_results dicts: op,
# p, n, z, x, z2) and the predicted gm at the corner (S). i(vNAME) of a holding source
# is the current out of the DUT pin into that source; i(vip), i(vin) the AC current
# into p and n. No figure is judged against its limit here; the sign-off does that.
proc ::distil::measure::cell_figures {results gm_pred} {
    variable f_low
    variable f_high
    foreach k {op p n z x z2} {
        if {![dict exists $results $k]} { error "measure: the results of analysis '$k' are missing" }
    }
    foreach k {op p n z x z2} { set $k [dict get $results $k] }
    set figures {}

    # Take the current gains into z
    # n's gain is negative by design, so its signed value is turned and a wrong sign
    # reads near -1.
    dict set figures alpha_p [real_part [gain $p i(vz) i(vip) $f_low]]
    dict set figures alpha_n [real_part [gain $n -i(vz) i(vin) $f_low]]

    # Take gm of z to the x outputs
    set y1  [admittance $z i(vx1) v(z) $f_low]
    set y2  [admittance $z i(vx2) v(z) $f_low]
    set ym  [admittance $z i(vxm) v(z) $f_low]
    set gm  [real_part $y1]
    set gm2 [real_part [admittance $z2 i(vx1) v(z) $f_low]]
    if {$gm == 0} { error "measure: gm of z to xp1 is zero" }
    dict set figures gm_pred_err_pct [pred_err_pct $gm $gm_pred]
    dict set figures gm_ratio [expr {$gm2 / $gm}]
    dict set figures x_copy_err_pct [x_copy_err_pct $y1 $y2 $ym]
    dict set figures gm_xp1_us [expr {1e6 * $gm}]
    dict set figures gm_xp2_us [expr {1e6 * [real_part $y2]}]
    dict set figures gm_xm_us [expr {-1e6 * [real_part $ym]}]

    # Take the impedances and the supply
    # The current into z from its source is -i(vz); rz = 1 / Re(Y).
    set yz [real_part [admittance $z -i(vz) v(z) $f_low]]
    if {$yz == 0} { error "measure: Re(Y) at z is zero" }
    dict set figures rz_mohm [expr {1e-6 / $yz}]
    dict set figures isupply_ua [expr {-1e6 * [real_part [value_at $op i(vdd)]]}]
    dict set figures zin_p_kohm [expr {1e-3 * [magnitude [impedance $p v(p) i(vip) $f_low]]}]
    set yx [magnitude [admittance $x -i(vx1) v(xp1) $f_low]]
    if {$yx == 0} { error "measure: Y at xp1 is zero" }
    dict set figures zout_x_mohm [expr {1e-6 / $yx}]

    # Take the phase lags at f0
    dict set figures gm_phase_deg [phase_lag_deg [admittance $z i(vx1) v(z) $f_high]]
    dict set figures alpha_phase_deg [worst_lag_deg \
        [gain $p i(vz) i(vip) $f_high] [gain $n -i(vz) i(vin) $f_high]]
    return $figures
}

# Values that explain the figures: the op voltages and the two gm.
proc ::distil::measure::cell_details {results} {
    variable f_low
    set op [dict get $results op]
    set details {}
    foreach v {v(p) v(n) v(z) v(xp1) v(xp2) v(xm)} { dict set details $v [real_part [value_at $op $v]] }
    dict set details gm_s [real_part [admittance [dict get $results z] i(vx1) v(z) $f_low]]
    dict set details gm_2ib_s [real_part [admittance [dict get $results z2] i(vx1) v(z) $f_low]]
    return $details
}

# xp1 and xp2 must sit at the op voltage of p, where the alter after the first op
# put them.
proc ::distil::measure::check_hold {op} {
    variable hold_tol_v
    set vp [real_part [value_at $op v(p)]]
    foreach pin {xp1 xp2} {
        set v [real_part [value_at $op v($pin)]]
        if {abs($v - $vp) > $hold_tol_v} {
            error "measure: $pin is held at $v V, not at v(p) = $vp V: the alter of its source did not take"
        }
    }
    return $vp
}

# Six significant digits, so that a value just past a limit is not rounded onto it.
proc ::distil::measure::format_figures {figures} {
    set out {}
    dict for {name value} $figures {
        if {![string is double -strict $value] || $value != $value} {
            error "measure: figure $name has no number ('$value')"
        }
        lappend out [format "%s = %.6g" $name $value]
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- AC response figures

# A response is a list of {f_hz gain_db} with f rising; the gain must be nonzero.
proc ::distil::measure::to_db {rows {what response}} {
    set out {}
    set last -1
    set i 0
    foreach r $rows {
        lassign $r f re im
        foreach w [list $f $re $im] {
            if {![is_number $w]} { error "measure: $what: point $i holds '$w', not a number" }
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

proc ::distil::measure::check_response {response what} {
    if {[llength $response] < 3} { error "measure: $what: [llength $response] point(s), at least 3 are needed" }
    set last -1
    set i 0
    foreach p $response {
        if {[llength $p] != 2 || ![is_number [lindex $p 0]] || ![is_number [lindex $p 1]]} {
            error "measure: $what: point $i is not {f gain_db}: '$p'"
        }
        if {!([lindex $p 0] > $last)} { error "measure: $what: frequency does not rise at point $i" }
        set last [lindex $p 0]
        incr i
    }
}

# The greatest sampled gain, refined by a parabola through it and its two neighbours
# in (log f, dB), which near the peak of a second-order response is close to exact. A
# greatest gain at either end of the sweep is no peak.
proc ::distil::measure::bp_peak {response} {
    check_response $response "BP peak"
    set imax 0
    set gmax [lindex $response 0 1]
    set i 0
    foreach p $response {
        if {[lindex $p 1] > $gmax} { set gmax [lindex $p 1]; set imax $i }
        incr i
    }
    set n [llength $response]
    if {$imax == 0 || $imax == $n - 1} {
        error "measure: BP peak: the greatest gain ([format %.4g $gmax] dB) lies at the sweep's [expr {$imax == 0 ? "start" : "end"}] (f = [format %.6g [lindex $response $imax 0]] Hz): no peak inside the sweep"
    }
    lassign [lindex $response [expr {$imax - 1}]] fa ya
    lassign [lindex $response $imax] fb yb
    lassign [lindex $response [expr {$imax + 1}]] fc yc
    set xa [expr {log10($fa)}]; set xb [expr {log10($fb)}]; set xc [expr {log10($fc)}]

    # Find the vertex between the neighbours
    set num [expr {($xb - $xa)**2 * ($yb - $yc) - ($xb - $xc)**2 * ($yb - $ya)}]
    set den [expr {($xb - $xa) * ($yb - $yc) - ($xb - $xc) * ($yb - $ya)}]
    if {$den == 0} {
        set x $xb; set y $yb
    } else {
        set x [expr {$xb - 0.5 * $num / $den}]
        if {$x < $xa || $x > $xc} { set x $xb }
        set y [expr {$ya * ($x - $xb) * ($x - $xc) / (($xa - $xb) * ($xa - $xc))
                   + $yb * ($x - $xa) * ($x - $xc) / (($xb - $xa) * ($xb - $xc))
                   + $yc * ($x - $xa) * ($x - $xb) / (($xc - $xa) * ($xc - $xb))}]
    }
    return [dict create f0_hz [expr {10.0 ** $x}] gain_db $y index $imax]
}

# Linear in (log f, dB) between the two points around F.
proc ::distil::measure::gain_at {response f {what "gain"}} {
    check_response $response $what
    if {![is_number $f] || !($f > 0)} { error "measure: $what: '$f' is not a frequency" }
    set f0 [lindex $response 0 0]
    set f1 [lindex $response end 0]
    if {$f < $f0 || $f > $f1} {
        error "measure: $what: f = [format %.6g $f] Hz lies outside the sweep ([format %.6g $f0] to [format %.6g $f1] Hz)"
    }
    set prev [lindex $response 0]
    foreach p [lrange $response 1 end] {
        if {[lindex $p 0] >= $f} {
            lassign $prev fa ya
            lassign $p fb yb
            set t [expr {(log10($f) - log10($fa)) / (log10($fb) - log10($fa))}]
            return [expr {$ya + $t * ($yb - $ya)}]
        }
        set prev $p
    }
    return [lindex $response end 1]
}

# Where the gain, walking from index I in direction DIR (-1 or +1), first falls to
# LEVEL dB, linear in (log f, dB). Empty if it never does.
proc ::distil::measure::crossing {response i dir level} {
    set n [llength $response]
    for {set j [expr {$i + $dir}]} {$j >= 0 && $j < $n} {incr j $dir} {
        lassign [lindex $response $j] fb yb
        if {$yb <= $level} {
            lassign [lindex $response [expr {$j - $dir}]] fa ya
            set t [expr {($level - $ya) / ($yb - $ya)}]
            return [expr {10.0 ** (log10($fa) + $t * (log10($fb) - log10($fa)))}]
        }
    }
    return ""
}

# Q of a band-pass is f0 / (fhi - flo) of its -3 dB band, f0 the peak.
proc ::distil::measure::q_band {response} {
    variable half_power_db
    set peak [bp_peak $response]
    set level [expr {[dict get $peak gain_db] + $half_power_db}]
    set i [dict get $peak index]
    set flo [crossing $response $i -1 $level]
    set fhi [crossing $response $i 1 $level]
    foreach {side fx} [list below $flo above $fhi] {
        if {$fx eq ""} {
            error "measure: Q: no -3 dB crossing $side the peak at [format %.6g [dict get $peak f0_hz]] Hz (the gain stays above [format %.4g $level] dB to the sweep's [expr {$side eq "below" ? "start" : "end"}])"
        }
    }
    set f0 [dict get $peak f0_hz]
    return [dict create q [expr {$f0 / ($fhi - $flo)}] f0_hz $f0 gain_db [dict get $peak gain_db] flo_hz $flo fhi_hz $fhi]
}

# The LP gain is read at f0/100, well inside the pass band.
proc ::distil::measure::lp_gain_db {response f0} {
    if {![is_number $f0] || !($f0 > 0)} { error "measure: LP gain: f0 '$f0' is not a frequency" }
    return [gain_at $response [expr {$f0 / 100.0}] "LP gain at f0/100"]
}

# Every figure of a BP and an LP response.
proc ::distil::measure::biquad {bp lp} {
    set band [q_band $bp]
    return [dict create bp_f0_hz [dict get $band f0_hz] q [dict get $band q] \
        bp_peak_gain_db [dict get $band gain_db] \
        lp_gain_db [lp_gain_db $lp [dict get $band f0_hz]] \
        flo_hz [dict get $band flo_hz] fhi_hz [dict get $band fhi_hz]]
}

# ---------------------------------------------------------------- saturation margins

# The kit transistors of '.subckt CELL' in a netlist, as an ordered dict of instance
# name (lower case) -> {d g s b model}. Continuation lines are joined; resistors,
# capacitors and other instances are left out. A cell with no transistor stops.
proc ::distil::measure::netlist_fets {path cell} {
    set lines [::distil::util::netlist_lines [::distil::util::read $path]]
    set fets {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} { set inside 1; continue }
        if {$inside && [lindex $words 0] eq ".ends"} break
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set at [lsearch -regexp $words {^sky130_fd_pr__[np]fet_g5v0d10v5$}]
        if {$at < 0} continue
        if {$at != 5} { error "measure: netlist $path: transistor [lindex $words 0] has [expr {$at - 1}] nodes, not 4" }
        set model [lindex $words 5]
        dict set fets [lindex $words 0] [dict create d [lindex $words 1] g [lindex $words 2] \
            s [lindex $words 3] b [lindex $words 4] model $model]
    }
    if {![dict size $fets]} { error "measure: netlist $path has no transistor in .subckt $cell" }
    return $fets
}

# The devices of series stacks other than the one at the stack's drain end, which
# run in triode by design: a net with two channel ends, no gate and no port joins two
# devices of one gate. A stack saturates when its drain-end device does. Of a
# stack's two outer nets, a supply rail is the source end. Where neither is, the
# drain end is the higher of the two in VOLTAGES (net -> V) for nfets and the lower
# for pfets, or without both voltages the outer net that the netlist writes as a
# drain. An extraction writes a device's drain and source in either order.
proc ::distil::measure::stack_followers {fets ports {rails {vdd vss}} {voltages {}}} {
    set ends {}; set gates {}
    dict for {name f} $fets {
        foreach t {d s} { dict lappend ends [dict get $f $t] $name }
        dict lappend gates [dict get $f g] $name
    }

    # Join the devices on inner nets
    set inner {}
    dict for {net names} $ends {
        if {$net in $ports || [dict exists $gates $net] || [llength $names] != 2} continue
        lassign $names a b
        if {$a eq $b || [dict get $fets $a g] ne [dict get $fets $b g]} continue
        dict set inner $net $names
    }
    set stack {}
    dict for {name f} $fets { dict set stack $name $name }
    dict for {net names} $inner {
        lassign $names a b
        set from [dict get $stack $b]; set to [dict get $stack $a]
        dict for {name s} $stack { if {$s eq $from} { dict set stack $name $to } }
    }

    # Find each stack's drain-end device
    set members {}
    dict for {name s} $stack { dict lappend members $s $name }
    set out {}
    dict for {s names} $members {
        if {[llength $names] < 2} continue
        set outer {}
        foreach name $names {
            foreach t {d s} {
                set net [dict get $fets $name $t]
                if {![dict exists $inner $net]} { lappend outer [list $name $t $net] }
            }
        }
        set drain ""
        set railed [lmap o $outer { if {[lindex $o 2] in $rails} { set o } else continue }]
        if {[llength $railed] == 1} {
            foreach o $outer { if {$o ne [lindex $railed 0]} { set drain [lindex $o 0] } }
        } elseif {[llength $outer] == 2 && [dict exists $voltages [lindex $outer 0 2]] \
                && [dict exists $voltages [lindex $outer 1 2]]} {
            lassign $outer a b
            foreach o $outer {
                set v [dict get $voltages [lindex $o 2]]
                if {![is_number $v]} { error "measure: net [lindex $o 2] holds '$v', not a voltage" }
            }
            set a_high [expr {[dict get $voltages [lindex $a 2]] > [dict get $voltages [lindex $b 2]]}]
            set nfet [string match *nfet* [dict get $fets [lindex $a 0] model]]
            set drain [lindex [expr {$a_high == $nfet ? $a : $b}] 0]
        } else {
            foreach o $outer { if {[lindex $o 1] eq "d"} { set drain [lindex $o 0] } }
        }
        if {$drain eq ""} { error "measure: the stack of [join [lsort $names] {, }] has no drain end" }
        foreach name $names { if {$name ne $drain} { lappend out $name } }
    }
    return [lsort $out]
}

# The least margin of the rows {device margin_mv vds vdsat id} whose device starts
# with PREFIX, as {margin_mv device}. No such row stops.
proc ::distil::measure::least_margin {rows prefix} {
    set least ""; set where ""
    foreach row $rows {
        lassign $row device margin
        if {![string match $prefix* $device]} continue
        if {![is_number $margin]} { error "measure: the margin of $device is '$margin', not a number" }
        if {$least eq "" || $margin < $least} { set least $margin; set where $device }
    }
    if {$least eq ""} { error "measure: no transistor of $prefix has a margin" }
    return [list $least $where]
}

# Control lines that write VDS and VDSAT of every transistor of instance INST to FILE
proc ::distil::measure::margin_lines {fets {inst xdut} {file margins.txt}} {
    set lines {}
    set vectors {}
    set k 0
    dict for {name f} $fets {
        incr k
        set device "@m.$inst.$name.m[dict get $f model]"
        lappend lines "let vds_$k = $device\[vds\]" "let vdsat_$k = $device\[vdsat\]"
        lappend vectors vds_$k vdsat_$k
    }
    lappend lines "wrdata $file [join $vectors]"
    return $lines
}

# The least |VDS| - |VDSAT| over the transistors, those in SKIP left out, from the file
# that margin_lines wrote: {margin_v device}. A transistor without its two values stops.
proc ::distil::measure::vds_margin {path fets skip} {
    set data [read_results $path]
    set least ""; set where ""
    set k 0
    dict for {name f} $fets {
        incr k
        foreach v [list vds_$k vdsat_$k] {
            if {![dict exists $data vectors $v]} { error "measure: $path has no $v for $name" }
        }
        if {$name in $skip} continue
        set margin [expr {abs([real_part [value_at $data vds_$k]]) - abs([real_part [value_at $data vdsat_$k]])}]
        if {$least eq "" || $margin < $least} { set least $margin; set where $name }
    }
    if {$least eq ""} { error "measure: every transistor of $path is left out, so no margin can be taken" }
    return [list $least $where]
}

# ---------------------------------------------------------------- filter core figures

# The ac figures from one sweep's biquad figures and the supply current (A).
proc ::distil::measure::ac_figures {biquad isupply_a} {
    foreach k {bp_f0_hz q bp_peak_gain_db lp_gain_db} {
        if {![dict exists $biquad $k]} { error "measure: the biquad figures have no $k" }
    }
    if {![is_number $isupply_a]} { error "measure: the supply current '$isupply_a' is not a number" }
    return [dict create \
        bp_f0_khz [expr {[dict get $biquad bp_f0_hz] / 1e3}] \
        q [dict get $biquad q] \
        bp_peak_gain_db [dict get $biquad bp_peak_gain_db] \
        lp_dc_gain_db [dict get $biquad lp_gain_db] \
        isupply_ua [expr {1e6 * $isupply_a}]]
}

# The ac figures of the core from one sweep's biquad figures and its op: the supply
# current is -i(vdd), the bias sinks included.
proc ::distil::measure::core_ac_figures {biquad op} {
    foreach k {bp_f0_hz q bp_peak_gain_db lp_gain_db} {
        if {![dict exists $biquad $k]} { error "measure: the biquad figures have no $k" }
    }
    return [ac_figures $biquad [expr {-[real_part [value_at $op i(vdd)]]}]]
}

proc ::distil::measure::f0_ratio {f0 f0_doubled} {
    foreach x [list $f0 $f0_doubled] {
        if {![is_number $x] || !($x > 0)} { error "measure: f0 ratio: '$x' is not a frequency" }
    }
    return [expr {double($f0_doubled) / $f0}]
}

# Mean, sample sigma (n - 1) and sigma over mean of a list of numbers.
proc ::distil::measure::stats {values} {
    if {[llength $values] < 2} { error "measure: stats: [llength $values] value(s), at least 2 are needed" }
    foreach x $values {
        if {![is_number $x]} { error "measure: stats: '$x' is not a number" }
    }
    set n [llength $values]
    set sum 0.0
    foreach x $values { set sum [expr {$sum + $x}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach x $values { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    if {$mean == 0} { error "measure: stats: the mean is zero, so sigma over mean is undefined" }
    return [dict create n $n mean $mean sigma $sigma sigma_over_mean [expr {$sigma / abs($mean)}]]
}

# The value of a list farthest from CENTER; the first of equal ones.
proc ::distil::measure::farthest {values center} {
    if {![llength $values]} { error "measure: farthest: no value given" }
    set worst ""
    foreach x $values {
        if {![is_number $x]} { error "measure: farthest: '$x' is not a number" }
        if {$worst eq "" || abs($x - $center) > abs($worst - $center)} { set worst $x }
    }
    return $worst
}

# ---------------------------------------------------------------- power-up checks

namespace eval ::distil::measure {
    variable settle_tol_v 10e-3 ;# a node settled this close to the op, V
}

# The nodes of END (node -> V) that sit farther than TOL from REF, as {node ref end}
# with the largest move first. A node of REF missing from END is an error.
proc ::distil::measure::moved_nodes {ref end {tol ""}} {
    if {$tol eq ""} { set tol $::distil::measure::settle_tol_v }
    if {![dict size $ref]} { error "measure: no reference node voltage given" }
    set out {}
    dict for {node v} $ref {
        if {![dict exists $end $node]} { error "measure: the end state has no node $node" }
        set e [dict get $end $node]
        foreach x [list $v $e] {
            if {![is_number $x]} { error "measure: node $node holds '$x', not a voltage" }
        }
        if {abs($e - $v) > $tol} { lappend out [list $node $v $e [expr {abs($e - $v)}]] }
    }
    return [lmap m [lsort -real -decreasing -index 3 $out] { lrange $m 0 2 }]
}

# The largest |end - ref| over NODES, in mV.
proc ::distil::measure::settle_err_mv {ref end nodes} {
    set worst ""
    foreach node $nodes {
        foreach {what d} [list reference $ref "end state" $end] {
            if {![dict exists $d $node]} { error "measure: the $what has no node $node" }
            if {![is_number [dict get $d $node]]} { error "measure: node $node of the $what holds '[dict get $d $node]'" }
        }
        set e [expr {1e3 * abs([dict get $end $node] - [dict get $ref $node])}]
        if {$worst eq "" || $e > $worst} { set worst $e }
    }
    if {$worst eq ""} { error "measure: no node to compare" }
    return $worst
}

# The largest change of the biquad figures of AFTER against REF: f0 and Q in
# percent, the two gains in dB.
proc ::distil::measure::figures_change {ref after} {
    foreach d [list $ref $after] {
        foreach k {bp_f0_hz q bp_peak_gain_db lp_gain_db} {
            if {![dict exists $d $k]} { error "measure: the biquad figures have no $k" }
        }
    }
    set f [expr {100.0 * abs([dict get $after bp_f0_hz] / [dict get $ref bp_f0_hz] - 1.0)}]
    set q [expr {100.0 * abs([dict get $after q] / [dict get $ref q] - 1.0)}]
    set g [expr {max(abs([dict get $after bp_peak_gain_db] - [dict get $ref bp_peak_gain_db]),
                     abs([dict get $after lp_gain_db] - [dict get $ref lp_gain_db]))}]
    return [dict create f0_pct $f q_pct $q gain_db $g]
}

# 1 if VALUE lies in [LO, HI]; an empty bound is open.
proc ::distil::measure::meets {value lo hi} {
    if {![is_number $value]} { error "measure: '$value' is not a figure" }
    if {$lo ne "" && $value < $lo} { return 0 }
    if {$hi ne "" && $value > $hi} { return 0 }
    return 1
}

# ---------------------------------------------------------------- trim search

# The codes within REACH of PREDICTED, clipped to the trim's codes 0 to COUNT - 1.
proc ::distil::measure::code_window {predicted reach count} {
    foreach {what x} [list "predicted code" $predicted reach $reach "code count" $count] {
        if {![string is integer -strict $x] || $x < 0} { error "measure: code window: $what '$x' is not a whole number" }
    }
    if {$predicted >= $count} { error "measure: code window: predicted code $predicted lies outside 0 to [expr {$count - 1}]" }
    set out {}
    for {set k [expr {max(0, $predicted - $reach)}]} {$k <= min($count - 1, $predicted + $reach)} {incr k} { lappend out $k }
    return $out
}

# The code whose f0 lies nearest TARGET, from a dict code -> f0 (Hz); of two codes
# equally near, the lower.
proc ::distil::measure::best_code {f0s target} {
    if {[catch {dict size $f0s} n] || $n == 0} { error "measure: best code: no code with its f0 given" }
    if {![is_number $target] || !($target > 0)} { error "measure: best code: target '$target' is not a frequency" }
    set best ""
    set err ""
    dict for {code f0} $f0s {
        if {![string is integer -strict $code]} { error "measure: best code: '$code' is not a code" }
        if {![is_number $f0] || !($f0 > 0)} { error "measure: best code: f0 of code $code is '$f0', not a frequency" }
        set e [expr {abs($f0 - $target)}]
        if {$best eq "" || $e < $err || ($e == $err && $code < $best)} {
            set best $code
            set err $e
        }
    }
    return $best
}

# ---------------------------------------------------------------- bias generator figures

namespace eval ::distil::measure {
    variable bias_nodes      {vcn 1.98 vref 1.24 vcp -1.7} ;# bias nodes at the real solution, V; a negative one counts down from vdd
    variable bias_node_tol_v 0.5                         ;# a bias node farther off: a false solution
    variable bias_ib_range   {0.5 2.0}                   ;# IB1 over its prediction at a real solution
}

# One operating point of a bias bench from its wrdata file, as a dict: ib1, ib2,
# ibc1, ibc2 (A sunk by each output), isupply (A drawn from vdd), vcn, vref, vcp and
# vdd (V), and path.
proc ::distil::measure::bias_op {path} {
    set data [read_results $path]
    set op [dict create path $path]
    foreach {key vec} {ib1 i(vib1) ib2 i(vib2) ibc1 i(vibc1) ibc2 i(vibc2) isupply -i(vdd)
                       vcn v(vcn) vref v(vref) vcp v(vcp) vdd v(vdd)} {
        dict set op $key [real_part [value_at $data $vec]]
    }
    return $op
}

# A bias node's value at the real solution for a supply vdd
proc ::distil::measure::bias_node_v {v vdd} { return [expr {$v < 0 ? $vdd + $v : $v}] }

# Stop unless OP is the real solution: each bias node within bias_node_tol_v of its
# value there, and IB1 inside bias_ib_range of its prediction IB1_PRED.
proc ::distil::measure::check_bias_op {op ib1_pred {what "the operating point"}} {
    variable bias_nodes
    variable bias_node_tol_v
    variable bias_ib_range
    if {![is_number $ib1_pred] || !($ib1_pred > 0)} { error "measure: the predicted IB1 '$ib1_pred' is not a positive current" }
    if {![dict exists $op vdd] || ![is_number [dict get $op vdd]]} { error "measure: $what has no v(vdd)" }
    dict for {node v} $bias_nodes {
        set v [bias_node_v $v [dict get $op vdd]]
        if {![dict exists $op $node]} { error "measure: $what has no v($node)" }
        set x [dict get $op $node]
        if {![is_number $x]} { error "measure: $what holds '$x' for v($node)" }
        if {abs($x - $v) > $bias_node_tol_v} {
            error "measure: $what is a false solution: v($node) = [format %.4g $x] V, more than $bias_node_tol_v V off [format %.4g $v] V"
        }
    }
    if {![dict exists $op ib1] || ![is_number [dict get $op ib1]]} { error "measure: $what has no IB1" }
    set ratio [expr {[dict get $op ib1] / double($ib1_pred)}]
    lassign $bias_ib_range low high
    if {$ratio < $low || $ratio > $high} {
        error "measure: $what is a false solution: IB1 = [format %.4g [dict get $op ib1]] A, [format %.3g $ratio] times its prediction [format %.4g $ib1_pred] A"
    }
    return $ratio
}

# The largest |measured - predicted| / measured over two lists of currents, code 0
# first, as {percent code}; the first of equal errors. The measured current is the
# reference of the row.
proc ::distil::measure::ib_pred_err {measured predicted} {
    if {![llength $measured]} { error "measure: no measured current given" }
    if {[llength $measured] != [llength $predicted]} {
        error "measure: [llength $measured] measured currents against [llength $predicted] predicted ones"
    }
    set worst ""; set at ""
    set code 0
    foreach m $measured p $predicted {
        foreach {what x} [list measured $m predicted $p] {
            if {![is_number $x]} { error "measure: the $what current of code $code is '$x', not a number" }
        }
        if {!($m > 0)} { error "measure: the measured current of code $code is [format %.4g $m] A, not a positive current" }
        set e [expr {100.0 * abs($m - $p) / $m}]
        if {$worst eq "" || $e > $worst} { set worst $e; set at $code }
        incr code
    }
    return [list $worst $at]
}

# The sweep's figures from IB1 and IB2 at every code (A, code 0 first), their
# predictions at the corner and the supply current at code 16 (A). The trim figures
# are those of IB1, the prediction error the largest over both outputs. Returns a
# dict of figures and of where (the output and code of the largest error, the codes
# of the largest and least step).
proc ::distil::measure::sweep_figures {ib1 ib2 pred1 pred2 isupply} {
    set codes [expr {1 << $::distil::bias::bits}]
    foreach {what list} [list IB1 $ib1 IB2 $ib2 "predicted IB1" $pred1 "predicted IB2" $pred2] {
        if {[llength $list] != $codes} { error "measure: sweep: $what holds [llength $list] codes where $codes were due" }
    }
    if {![is_number $isupply]} { error "measure: sweep: the supply current '$isupply' is not a number" }
    lassign [ib_pred_err $ib1 $pred1] e1 c1
    lassign [ib_pred_err $ib2 $pred2] e2 c2
    set trim [::distil::predict::trim_figures $ib1]
    set figures [dict create ib_pred_err_pct [expr {max($e1, $e2)}]]
    foreach k {trim_step_pct trim_low_ratio trim_full_scale_ratio trim_min_step_pct} { dict set figures $k [dict get $trim $k] }
    dict set figures isupply_ua [expr {1e6 * $isupply}]
    set where [dict create ib_pred_err_output [expr {$e2 > $e1 ? "ib2" : "ib1"}] \
        ib_pred_err_code [expr {$e2 > $e1 ? $c2 : $c1}] \
        trim_step_code [dict get $trim trim_step_code] trim_min_step_code [dict get $trim trim_min_step_code]]
    return [dict create figures $figures where $where]
}

# Values printed into FILE as "name = value" lines, as a dict of NAMES. A missing
# file or name, or a value that is no number, stops.
proc ::distil::measure::printed {path names} {
    if {![file exists $path]} { error "measure: $path is missing" }
    if {[catch {::distil::util::values [::distil::util::read $path]} d]} { error "measure: $path: $d" }
    set out {}
    foreach name $names {
        if {![dict exists $d $name]} { error "measure: $path has no $name" }
        if {![is_number [dict get $d $name]]} { error "measure: $path: $name = '[dict get $d $name]' is not a finite number" }
        dict set out $name [dict get $d $name]
    }
    return $out
}

# IB1 averaged after a supply ramp over IB1 of the operating point
proc ::distil::measure::ib_ratio {average op} {
    foreach {what x} [list "averaged IB1" $average "IB1 of the op" $op] {
        if {![is_number $x]} { error "measure: $what '$x' is not a number" }
    }
    if {!($op > 0)} { error "measure: IB1 of the op is [format %.4g $op] A, not a positive current" }
    return [expr {double($average) / $op}]
}

# The time at or after FROM from which the current of ROWS ({t i}, t rising) stays at
# or above LEVEL, linear between the samples around its last rise; empty if it ends
# below. A spike of displacement current while the supply rises crosses LEVEL too,
# so the first crossing alone would time that spike, not the core's start.
proc ::distil::measure::rise_time {rows level {from 0}} {
    if {![is_number $level]} { error "measure: rise time: level '$level' is not a number" }
    set last ""
    set crossing ""
    foreach r $rows {
        lassign $r t i
        foreach x [list $t $i] {
            if {![is_number $x]} { error "measure: rise time: '$x' is not a number" }
        }
        if {$last ne "" && !($t >= [lindex $last 0])} { error "measure: rise time: time falls at t = $t s" }
        if {$t >= $from} {
            if {$i < $level} {
                set crossing ""
            } elseif {$crossing eq ""} {
                if {$last eq "" || [lindex $last 0] < $from || [lindex $last 1] >= $level} {
                    set crossing $t
                } else {
                    lassign $last ta ia
                    set crossing [expr {$ta + ($level - $ia) * ($t - $ta) / ($i - $ia)}]
                }
            }
        }
        set last [list $t $i]
    }
    return $crossing
}

# IB1 in uA and the error of IB2 against it in percent, from an op of the bias bench
proc ::distil::measure::match_figures {op} {
    foreach k {ib1 ib2} {
        if {![dict exists $op $k] || ![is_number [dict get $op $k]]} { error "measure: the op has no number for $k" }
    }
    set ib1 [dict get $op ib1]
    if {!($ib1 > 0)} { error "measure: IB1 is [format %.4g $ib1] A, not a positive current" }
    return [dict create ib1_ua [expr {1e6 * $ib1}] ib2_ib1_err_pct [expr {100.0 * ([dict get $op ib2] / $ib1 - 1.0)}]]
}
