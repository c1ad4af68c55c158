# AC response figures and the results readers
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::dir [scratch measure]
set ::pi [expr {acos(-1)}]

# H = H0 (jx/Q) / (1 - x^2 + jx/Q) (BP) or H0 / (1 - x^2 + jx/Q) (LP), x = f/f0, as
# {f re im} rows from FA to FB at PPD points a decade. The grid starts off any round
# number, so f0 never falls on a point.
proc response {kind f0 Q {H0 1.0} {ppd 200} {fa 100.37} {fb 1.1e9}} {
    set n [expr {int(round(log10($fb / $fa) * $ppd))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$fa * 10 ** (double($i) / $ppd)}]
        set x [expr {$f / $f0}]
        set dr [expr {1 - $x * $x}]
        set di [expr {$x / $Q}]
        if {$kind eq "bp"} { set nr 0.0; set ni [expr {$H0 * $x / $Q}] } else { set nr $H0; set ni 0.0 }
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend out [list $f [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]]
    }
    return $out
}
proc db {rows} { distil::measure::to_db $rows }

# Rows as 'wrdata' writes them with wr_singlescale (frequency, then re im a vector).
proc write_wrdata {name args} {
    set path [file join $::dir $name]
    set f [open $path w]
    set n [llength [lindex $args 0]]
    for {set i 0} {$i < $n} {incr i} {
        set line [format " %.10e" [lindex $args 0 $i 0]]
        foreach rows $args { append line [format " % .10e % .10e" [lindex $rows $i 1] [lindex $rows $i 2]] }
        puts $f $line
    }
    close $f
    return $path
}

# Rows as 'print' writes them into a batch log: title block, header, pages of 55.
proc write_print {name vec rows} {
    set path [file join $::dir $name]
    set f [open $path w]
    puts $f "Circuit: * made by tests/measure.test\n\nNo. of Data Rows : [llength $rows]"
    puts $f "                                     * made by tests/measure.test"
    puts $f "                                     AC Analysis  Thu Jan  1 00:00:00  1970"
    puts $f [string repeat - 80]
    set i 0
    foreach r $rows {
        if {$i % 55 == 0} {
            if {$i} { puts $f "\f" }
            puts $f "Index   frequency       $vec"
            puts $f [string repeat - 80]
        }
        puts $f [format "%d\t%.10e\t%.10e,\t%.10e\t" $i {*}$r]
        incr i
    }
    puts $f "\nNote: Simulation executed from .control section"
    close $f
    return $path
}

proc rel {a b} { expr {abs($a / $b - 1)} }

# ---- a known response is measured back --------------------------------------------

test measure-known-bp {f0, Q and peak gain of a BP at the design point, within 1e-4} -body {
    set r [distil::measure::q_band [db [response bp 159.155e3 1.0]]]
    list [expr {[rel [dict get $r f0_hz] 159.155e3] < 1e-4}] [expr {[rel [dict get $r q] 1.0] < 1e-4}] \
        [expr {abs([dict get $r gain_db]) < 1e-4}]
} -result {1 1 1}

test measure-known-bp-high-q {Q = 5 and Q = 0.3 are measured back within 1e-4} -body {
    set a [distil::measure::q_band [db [response bp 10e3 5.0]]]
    set b [distil::measure::q_band [db [response bp 159.155e3 0.3]]]
    list [expr {[rel [dict get $a q] 5.0] < 1e-4}] [expr {[rel [dict get $b q] 0.3] < 1e-4}]
} -result {1 1}

test measure-known-lp {LP gain at f0/100 of an LP with H0 = 1: 20 log10 of 1/|1 - 1e-4 + j 0.01| = 4.3e-4 dB} -body {
    set g [distil::measure::lp_gain_db [db [response lp 159.155e3 1.0]] 159.155e3]
    expr {abs($g - 4.3429e-4) < 2e-6}
} -result 1

# ---- just either side of the rows' edges ------------------------------------------
# Each pair lies 0.1 % either side of an edge of the biquad's rows: Q 0.85 and 1.15,
# f0 154.23 and 163.77 kHz, BP peak and LP gain -1 and +1 dB.

test measure-q-low-edge {Q 0.1 % either side of 0.85 is told apart} -body {
    set a [dict get [distil::measure::q_band [db [response bp 159.155e3 [expr {0.85 * 0.999}]]]] q]
    set b [dict get [distil::measure::q_band [db [response bp 159.155e3 [expr {0.85 * 1.001}]]]] q]
    list [expr {$a < 0.85}] [expr {$b > 0.85}]
} -result {1 1}

test measure-q-high-edge {Q 0.1 % either side of 1.15 is told apart} -body {
    set a [dict get [distil::measure::q_band [db [response bp 159.155e3 [expr {1.15 * 0.999}]]]] q]
    set b [dict get [distil::measure::q_band [db [response bp 159.155e3 [expr {1.15 * 1.001}]]]] q]
    list [expr {$a < 1.15}] [expr {$b > 1.15}]
} -result {1 1}

test measure-f0-edges {f0 0.1 % either side of 154.23 and 163.77 kHz is told apart} -body {
    set out {}
    foreach edge {154.23e3 163.77e3} {
        set a [dict get [distil::measure::bp_peak [db [response bp [expr {$edge * 0.999}] 1.0]]] f0_hz]
        set b [dict get [distil::measure::bp_peak [db [response bp [expr {$edge * 1.001}] 1.0]]] f0_hz]
        lappend out [expr {$a < $edge}] [expr {$b > $edge}]
    }
    set out
} -result {1 1 1 1}

test measure-gain-edges {BP peak and LP gain 0.01 dB either side of -1 and +1 dB are told apart} -body {
    set out {}
    foreach edge {-1.0 1.0} {
        foreach d {-0.01 0.01} {
            set H0 [expr {10 ** (($edge + $d) / 20.0)}]
            set bp [dict get [distil::measure::bp_peak [db [response bp 159.155e3 1.0 $H0]]] gain_db]
            set lp [distil::measure::lp_gain_db [db [response lp 159.155e3 1.0 $H0]] 159.155e3]
            lappend out [expr {$d < 0 ? $bp < $edge : $bp > $edge}] [expr {$d < 0 ? $lp < $edge : $lp > $edge}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# ---- the greatest gain, whichever comes first -------------------------------------

test measure-peak-both-orders {of two unequal peaks the greater is taken, in either order} -body {
    set out {}
    foreach {ga gb} {1.0 0.5 0.5 1.0} {
        set a [response bp 10e3 2.0 $ga]
        set b [response bp 1e6 2.0 $gb]
        set sum {}
        foreach ra $a rb $b { lappend sum [list [lindex $ra 0] [expr {[lindex $ra 1] + [lindex $rb 1]}] [expr {[lindex $ra 2] + [lindex $rb 2]}]] }
        # The other peak's skirt moves the greater one by a little: kHz to 2 digits.
        lappend out [format %.2g [expr {[dict get [distil::measure::bp_peak [db $sum]] f0_hz] / 1e3}]]
    }
    set out
} -result {10 1e+03}

# ---- what can't be measured stops with one line ----------------------------------

test measure-no-crossing-below {the sweep starts inside the -3 dB band: no crossing below the peak} -body {
    set r [db [response bp 159.155e3 1.0 1.0 200 120e3 10e6]]
    list [catch {distil::measure::q_band $r} msg] $msg
} -result {1 {measure: Q: no -3 dB crossing below the peak at 159155 Hz (the gain stays above -3.01 dB to the sweep's start)}}

test measure-no-crossing-above {the sweep ends inside the -3 dB band: no crossing above the peak} -body {
    set r [db [response bp 159.155e3 1.0 1.0 200 1e3 200e3]]
    list [catch {distil::measure::q_band $r} msg] [regexp {^measure: Q: no -3 dB crossing above the peak at \S+ Hz \(the gain stays above -3.01 dB to the sweep's end\)$} $msg]
} -result {1 1}

test measure-no-peak {a response whose greatest gain is at the sweep's start (an LP) has no BP peak} -body {
    set r [db [response lp 159.155e3 0.5]]
    list [catch {distil::measure::bp_peak $r} msg] [regexp {^measure: BP peak: the greatest gain .* lies at the sweep's start .*: no peak inside the sweep$} $msg]
} -result {1 1}

test measure-lp-outside {LP gain at an f0/100 below the sweep stops} -body {
    set r [db [response lp 159.155e3 1.0 1.0 200 10e3 1e7]]
    list [catch {distil::measure::lp_gain_db $r 159.155e3} msg] [regexp {^measure: LP gain at f0/100: f = 1591.55 Hz lies outside the sweep} $msg]
} -result {1 1}

test measure-not-rising {a frequency column that does not rise stops} -body {
    set r [response bp 159.155e3 1.0 1.0 20 1e3 1e7]
    set r [lreplace $r 5 5 [lindex $r 3]]
    list [catch {distil::measure::to_db $r} msg] $msg
} -result {1 {measure: response: frequency does not rise at point 5 (f = 1412.5375446227545 Hz)}}

# ---- reading wrdata ---------------------------------------------------------------

test measure-wrdata-roundtrip {wrdata with one scale and two vectors: each vector read back} -body {
    set bp [response bp 159.155e3 1.0]
    set lp [response lp 159.155e3 1.0]
    set path [write_wrdata two.dat $bp $lp]
    set a [distil::measure::read_wrdata $path 0]
    set b [distil::measure::read_wrdata $path 1]
    list [llength $a] [expr {[rel [lindex $a 700 1] [lindex $bp 700 1]] < 1e-9}] \
        [expr {[rel [lindex $b 700 2] [lindex $lp 700 2]] < 1e-9}] [catch {distil::measure::read_wrdata $path 2} msg] $msg
} -result [list 1409 1 1 1 "measure: results file [file join $::dir two.dat] holds 2 vector(s); there is no vector 2"]

test measure-wrdata-repeated-scale {wrdata without wr_singlescale (f re im f re im) is read too} -body {
    set bp [response bp 159.155e3 1.0 1.0 20]
    set lp [response lp 159.155e3 1.0 1.0 20]
    set path [file join $::dir rep.dat]
    set f [open $path w]
    foreach a $bp b $lp { puts $f [format " %.10e % .10e % .10e %.10e % .10e % .10e" {*}$a {*}$b] }
    close $f
    expr {[rel [lindex [distil::measure::read_wrdata $path 1] 50 1] [lindex $lp 50 1]] < 1e-9}
} -result 1

test measure-wrdata-empty {an empty wrdata file stops with one line} -body {
    set path [file join $::dir empty.dat]
    close [open $path w]
    list [catch {distil::measure::read_wrdata $path} msg] $msg
} -result [list 1 "measure: results file [file join $::dir empty.dat] is empty"]

test measure-wrdata-missing {a wrdata file that is not there stops with one line} -body {
    list [catch {distil::measure::read_wrdata [file join $::dir none.dat]} msg] $msg
} -result [list 1 "measure: results file [file join $::dir none.dat] is missing"]

test measure-wrdata-garbled {a garbled line (a word that is not a number) stops, naming the line} -body {
    set path [write_wrdata garbled.dat [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    lset lines 9 [string map {e-0 x-0} [lindex $lines 9]]
    set f [open $path w]; puts $f [join $lines \n]; close $f
    list [catch {distil::measure::read_wrdata $path} msg] [regexp {line 10 is garbled: .* is not a finite number$} $msg] [llength [split $msg \n]]
} -result {1 1 1}

test measure-wrdata-nan {a line holding nan (a failed point) stops: nan is no measurement} -body {
    set path [write_wrdata nan.dat [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    lset lines 4 [lreplace [lindex $lines 4] 1 1 nan]
    set f [open $path w]; puts $f [join $lines \n]; close $f
    list [catch {distil::measure::read_wrdata $path} msg] [regexp {line 5 is garbled: 'nan' is not a finite number$} $msg]
} -result {1 1}

test measure-wrdata-short-line {a line with fewer columns than the first stops} -body {
    set path [write_wrdata short.dat [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path a]; puts $f " 1.0e9 0.1"; close $f
    list [catch {distil::measure::read_wrdata $path} msg] [regexp {line \d+ is garbled: 2 columns where the first line has 3$} $msg]
} -result {1 1}

test measure-wrdata-overflow {a value past a double's range (1e400) stops: it is no finite number} -body {
    set path [write_wrdata big.dat [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    lset lines 6 [lreplace [lindex $lines 6] 2 2 1.0e400]
    set f [open $path w]; puts $f [join $lines \n]; close $f
    list [catch {distil::measure::read_wrdata $path} msg] [regexp {line 7 is garbled: '1.0e400' is not a finite number$} $msg]
} -result {1 1}

test measure-columns-header {a header of vector names is kept with its line, and the rows with theirs} -body {
    set path [file join $::dir named.txt]
    ::distil::util::write $path "\n frequency i(vio1) i(vio1)\n 1e3 0.5 -0.1\n\n 2e3 0.4 -0.2\n"
    set d [distil::measure::read_columns $path]
    list [dict get $d names] [dict get $d header_line] [dict get $d rows] [dict get $d lines]
} -result {{frequency i(vio1) i(vio1)} 2 {{1e3 0.5 -0.1} {2e3 0.4 -0.2}} {3 5}}

# ---- reading print tables ---------------------------------------------------------

test measure-print-roundtrip {a print table over several pages is read back whole} -body {
    set bp [response bp 159.155e3 1.0 1.0 50]
    set path [write_print p.log i(vio1) $bp]
    set r [distil::measure::read_print $path i(vio1)]
    list [llength $r] [llength $bp] [expr {[rel [lindex $r 200 1] [lindex $bp 200 1]] < 1e-9}] \
        [expr {[rel [dict get [distil::measure::q_band [db $r]] q] 1.0] < 1e-3}]
} -result {353 353 1 1}

test measure-print-garbled {a garbled row inside a print table stops, naming the line} -body {
    set path [write_print pg.log i(vio1) [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set i [lsearch -regexp $lines {^17\t}]
    lset lines $i "17\t1.0e4\t#garbage"
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    list [catch {distil::measure::read_print $path i(vio1)} msg] \
        [regexp "line [expr {$i + 1}] is garbled \\('17 1.0e4 #garbage'\\): '#garbage' is not a number\$" $msg]
} -result {1 1}

test measure-print-not-a-row {a line inside a print table that is no row at all stops} -body {
    set path [write_print pn.log i(vio1) [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set i [lsearch -regexp $lines {^12\t}]
    lset lines $i "simulation interrupted"
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    list [catch {distil::measure::read_print $path i(vio1)} msg] \
        [regexp "row 55 of i\\(vio1\\) where row 12 was due \\(the table broke off at line [expr {$i + 1}]: 'simulation interrupted'\\)\$" $msg]
} -result {1 1}

test measure-print-cut-short {a table that ends before the announced number of rows stops} -body {
    set path [write_print cut.log i(vio1) [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set i [lsearch -regexp $lines {^100\t}]
    set lines [lrange $lines 0 [expr {$i - 1}]]
    set f [open $path w]; puts $f [join $lines \n]; close $f
    list [catch {distil::measure::read_print $path i(vio1)} msg] \
        [regexp {the table of i\(vio1\) has 100 rows where the run announced 142$} $msg]
} -result {1 1}

test measure-print-gap {a print table with a row missing stops} -body {
    set path [write_print gap.log i(vio1) [response bp 159.155e3 1.0 1.0 20]]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set i [lsearch -regexp $lines {^30\t}]
    set lines [lreplace $lines $i $i]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    list [catch {distil::measure::read_print $path i(vio1)} msg] [regexp {row 31 of i\(vio1\) where row 30 was due$} $msg]
} -result {1 1}

test measure-print-no-vector {a log without the asked vector's table stops} -body {
    set path [write_print nv.log i(vio1) [response bp 159.155e3 1.0 1.0 20]]
    list [catch {distil::measure::read_print $path i(vio2)} msg] $msg
} -result [list 1 "measure: [file join $::dir nv.log] has no printed table of i(vio2)"]

test measure-print-empty {an empty log stops} -body {
    set path [file join $::dir e.log]
    close [open $path w]
    list [catch {distil::measure::read_print $path i(vio1)} msg] $msg
} -result [list 1 "measure: [file join $::dir e.log] is empty (no AC data)"]

cleanupTests
