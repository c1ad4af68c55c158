# bench: the measurement procs of the cell bench (current gain, phase lag, impedance
# and admittance from ngspice AC results), the figures of one CDTA, and the writer of
# its deck. The procs compute; they never judge a figure against a limit, so a value
# past its limit is printed as it is and the sign-off decides.
#
# Results come from ngspice's wrdata with 'set wr_vecnames' and 'set wr_singlescale':
# a header line naming the scale and each vector, then one line per point. A complex
# vector (AC) fills two columns, real and imaginary, and its name stands twice in the
# header; a real one (op) fills one. Complex numbers are Tcl lists {re im}; a plain
# number counts as real.
namespace eval ::distil::bench {
    # Every port the cell bench drives, by circuit name (design review R7: the DUT
    # line is written from the port list of the netlist, each port to the bench node
    # of the same name).
    variable ports {p n z xp1 xp2 xm ib ibc vref vdd vss}
    # Frequencies of the figures: 1 kHz (static gains and impedances) and f0 of the
    # reference chip, 159.155 kHz (phase lags), Hz.
    variable f_low 1e3
    variable f_high 159.155e3
    # Keys of the sizing result that the bench needs.
    variable size_keys {ib_port_a ibc_port_a vref_v ib_tail_a gm_pred_s}
    # xp1 must sit at v(p) after the alter; more than this apart means the alter
    # did not take, V.
    variable hold_tol_v 1e-3
    # The figures in the order the bench prints them.
    variable figures {alpha_p alpha_n gm_pred_err_pct gm_ratio x_copy_err_pct rz_mohm
        isupply_ua zin_p_kohm zout_x_mohm gm_phase_deg alpha_phase_deg}
}

# ---------------------------------------------------------------- numbers

# A finite decimal number as ngspice writes it; nan, inf and words are not (Tcl's
# 'string is double' takes NaN and Inf, so it is not used here).
proc ::distil::bench::is_number {x} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} { return 0 }
    return [expr {abs(double($x)) < 1e300}]
}

proc ::distil::bench::c {z} {
    switch [llength $z] {
        1 { set z [list $z 0.0] }
        2 { }
        default { error "bench: '$z' is not a complex number {re im}" }
    }
    foreach x $z {
        if {![string is double -strict $x] || $x != $x} { error "bench: '$z' is not a complex number {re im}" }
    }
    return $z
}
proc ::distil::bench::re {z} { return [lindex [c $z] 0] }
proc ::distil::bench::im {z} { return [lindex [c $z] 1] }
proc ::distil::bench::cneg {z} { lassign [c $z] a b; return [list [expr {-$a}] [expr {-$b}]] }
proc ::distil::bench::csub {x y} {
    lassign [c $x] a b; lassign [c $y] p q
    return [list [expr {$a - $p}] [expr {$b - $q}]]
}
proc ::distil::bench::cabs {z} { lassign [c $z] a b; return [expr {hypot($a, $b)}] }
# (a + jb) / (p + jq) = ((a p + b q) + j (b p - a q)) / (p^2 + q^2)
proc ::distil::bench::cdiv {x y} {
    lassign [c $x] a b; lassign [c $y] p q
    set d [expr {$p * $p + $q * $q}]
    if {$d == 0} { error "bench: division by a zero complex value" }
    return [list [expr {($a * $p + $b * $q) / $d}] [expr {($b * $p - $a * $q) / $d}]]
}

# Phase lag of z in degrees, -arg(z), taken in (-90, 270]: a lead up to 90 degrees
# reads as a negative lag, and a gain that should be positive but comes out inverted
# reads near 180 degrees from either side, past any small limit on the lag.
proc ::distil::bench::phase_lag_deg {z} {
    lassign [c $z] a b
    if {$a == 0 && $b == 0} { error "bench: the phase of a zero value is undefined" }
    set lag [expr {-atan2($b, $a) * 45.0 / atan(1.0)}]
    if {$lag <= -90.0} { set lag [expr {$lag + 360.0}] }
    return $lag
}

# ---------------------------------------------------------------- results files

# Read one wrdata file into a dict: path, scale (its name), f (the scale values),
# vectors (name -> list of complex values). A missing or empty file, a header that
# does not name the columns, a line that is not all numbers, or a line with another
# number of columns each stop with one line naming the file.
proc ::distil::bench::read_results {path} {
    if {![file exists $path]} { error "bench: results file $path is missing" }
    if {![file readable $path]} { error "bench: results file $path is unreadable" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] ne ""} { lappend lines [list $n $line] }
    }
    if {![llength $lines]} { error "bench: results file $path is empty" }
    lassign [lindex $lines 0] n0 head
    set names [regexp -all -inline {\S+} $head]
    if {[llength $names] < 2 || [is_number [lindex $names 0]]} {
        error "bench: results file $path line $n0 is not a header of vector names (wr_vecnames)"
    }
    # Columns: the scale, then each vector once (real) or twice in a row (complex).
    set scale [lindex $names 0]
    set layout {}
    set i 1
    while {$i < [llength $names]} {
        set name [lindex $names $i]
        if {[dict exists $layout $name]} {
            error "bench: results file $path line $n0 names $name twice apart"
        }
        if {[lindex $names $i+1] eq $name} {
            dict set layout $name [list $i [expr {$i + 1}]]
            incr i 2
        } else {
            dict set layout $name [list $i]
            incr i
        }
    }
    set ncol [llength $names]
    if {[llength $lines] < 2} { error "bench: results file $path has a header and no data" }
    set fs {}
    set vecs {}
    dict for {name cols} $layout { dict set vecs $name {} }
    foreach item [lrange $lines 1 end] {
        lassign $item n line
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $ncol} {
            error "bench: results file $path line $n is garbled: [llength $w] columns where the header names $ncol"
        }
        foreach x $w {
            if {![is_number $x]} {
                error "bench: results file $path line $n is garbled: '$x' is not a finite number"
            }
        }
        lappend fs [lindex $w 0]
        dict for {name cols} $layout {
            set z [list [expr {double([lindex $w [lindex $cols 0]])}] 0.0]
            if {[llength $cols] == 2} { lset z 1 [expr {double([lindex $w [lindex $cols 1]])}] }
            dict lappend vecs $name $z
        }
    }
    return [dict create path $path scale $scale f $fs vectors $vecs]
}

# The value of vector VEC at scale value F (within 1 ppm: ngspice's lin steps land
# on the end points); a leading '-' turns its sign. With F empty, the only point (an
# operating point).
proc ::distil::bench::at {data vec {f ""}} {
    set neg [string match -* $vec]
    set name [string range $vec $neg end]
    set path [dict get $data path]
    if {![dict exists $data vectors $name]} {
        error "bench: results file $path has no vector $name (it has [join [dict keys [dict get $data vectors]] {, }])"
    }
    set fs [dict get $data f]
    if {$f eq ""} {
        if {[llength $fs] != 1} { error "bench: results file $path has [llength $fs] points where one was due" }
        set i 0
    } else {
        set i -1
        set k 0
        foreach x $fs {
            if {abs($x - $f) <= 1e-6 * abs($f)} { set i $k; break }
            incr k
        }
        if {$i < 0} { error "bench: results file $path has no point at $f Hz (it has [join $fs {, }])" }
    }
    set z [lindex [dict get $data vectors $name] $i]
    return [expr {$neg ? [cneg $z] : $z}]
}

# Ratio of two vectors at F: a current gain (current out over current in), a
# transconductance (current over voltage), an impedance (voltage over the current
# into the node) or an admittance (that current over the voltage).
proc ::distil::bench::ratio {data num den f} {
    set d [at $data $den $f]
    if {[cabs $d] == 0} { error "bench: [dict get $data path]: $den is zero at $f Hz, no ratio to it" }
    return [cdiv [at $data $num $f] $d]
}
proc ::distil::bench::gain {data out in f} { return [ratio $data $out $in $f] }
proc ::distil::bench::impedance {data v i f} { return [ratio $data $v $i $f] }
proc ::distil::bench::admittance {data i v f} { return [ratio $data $i $v $f] }

# ---------------------------------------------------------------- figures

# 100 |gm - gm_pred| / |gm|, the measured value as the reference (the row's form).
proc ::distil::bench::pred_err_pct {gm pred} {
    if {$gm == 0} { error "bench: gm is zero, so no error of the prediction can be taken" }
    return [expr {100.0 * abs($gm - $pred) / abs($gm)}]
}

# 100 max(|gm2/gm1 - 1|, |-gmm/gm1 - 1|): the worse of the two other copies against
# xp1, the inverted one with its sign turned. Complex values: a phase difference of
# the copies counts as well.
proc ::distil::bench::x_copy_err_pct {gm1 gm2 gmm} {
    if {[cabs $gm1] == 0} { error "bench: gm of xp1 is zero, so no copy error can be taken" }
    set e2 [cabs [csub [cdiv $gm2 $gm1] 1.0]]
    set em [cabs [csub [cdiv [cneg $gmm] $gm1] 1.0]]
    return [expr {100.0 * max($e2, $em)}]
}

# The larger of two phase lags.
proc ::distil::bench::worst_lag_deg {args} {
    if {![llength $args]} { error "bench: no phase lag given" }
    set worst ""
    foreach z $args {
        set lag [phase_lag_deg $z]
        if {$worst eq "" || $lag > $worst} { set worst $lag }
    }
    return $worst
}

# The cell's figures from its results (a dict of read_results dicts: op, p, n, z, x,
# z2, as the deck of cell_deck writes them) and the predicted gm at the corner (S).
# Sign conventions: i(vNAME) of a holding source is the current out of the DUT pin
# into that source; i(vip), i(vin) the AC current into p and n.
proc ::distil::bench::cell_figures {res gm_pred} {
    variable f_low
    variable f_high
    foreach k {op p n z x z2} {
        if {![dict exists $res $k]} { error "bench: the results of analysis '$k' are missing" }
    }
    foreach k {op p n z x z2} { set $k [dict get $res $k] }
    set F {}
    # p and n to z, z held at vref: the current out of z over the current in; n's
    # gain is negative by design, so its signed value is turned and a wrong sign
    # reads near -1.
    dict set F alpha_p [re [gain $p i(vz) i(vip) $f_low]]
    dict set F alpha_n [re [gain $n -i(vz) i(vin) $f_low]]
    # gm of z to xp1: current out of xp1 over the AC voltage at z.
    set y1  [admittance $z i(vx1) v(z) $f_low]
    set y2  [admittance $z i(vx2) v(z) $f_low]
    set ym  [admittance $z i(vxm) v(z) $f_low]
    set gm  [re $y1]
    set gm2 [re [admittance $z2 i(vx1) v(z) $f_low]]
    if {$gm == 0} { error "bench: gm of z to xp1 is zero" }
    dict set F gm_pred_err_pct [pred_err_pct $gm $gm_pred]
    dict set F gm_ratio [expr {$gm2 / $gm}]
    dict set F x_copy_err_pct [x_copy_err_pct $y1 $y2 $ym]
    # z: the current into z from its source is -i(vz); rz = 1 / Re(Y).
    set yz [re [admittance $z -i(vz) v(z) $f_low]]
    if {$yz == 0} { error "bench: Re(Y) at z is zero" }
    dict set F rz_mohm [expr {1e-6 / $yz}]
    dict set F isupply_ua [expr {-1e6 * [re [at $op i(vdd)]]}]
    dict set F zin_p_kohm [expr {1e-3 * [cabs [impedance $p v(p) i(vip) $f_low]]}]
    set yx [cabs [admittance $x -i(vx1) v(xp1) $f_low]]
    if {$yx == 0} { error "bench: Y at xp1 is zero" }
    dict set F zout_x_mohm [expr {1e-6 / $yx}]
    dict set F gm_phase_deg [phase_lag_deg [admittance $z i(vx1) v(z) $f_high]]
    dict set F alpha_phase_deg [worst_lag_deg \
        [gain $p i(vz) i(vip) $f_high] [gain $n -i(vz) i(vin) $f_high]]
    return $F
}

# Values that explain the figures (not figures): the op voltages and the gm values.
proc ::distil::bench::cell_details {res} {
    variable f_low
    set op [dict get $res op]
    set D {}
    foreach v {v(p) v(n) v(z) v(xp1) v(xp2) v(xm)} { dict set D $v [re [at $op $v]] }
    dict set D gm_s [re [admittance [dict get $res z] i(vx1) v(z) $f_low]]
    dict set D gm_2ib_s [re [admittance [dict get $res z2] i(vx1) v(z) $f_low]]
    return $D
}

# xp1 and xp2 must sit at the op voltage of p (the alter from the first op).
proc ::distil::bench::check_hold {op} {
    variable hold_tol_v
    set vp [re [at $op v(p)]]
    foreach pin {xp1 xp2} {
        set v [re [at $op v($pin)]]
        if {abs($v - $vp) > $hold_tol_v} {
            error "bench: $pin is held at $v V, not at v(p) = $vp V: the alter of its source did not take"
        }
    }
    return $vp
}

# "name = value" lines in the bench's order; 6 significant digits, so a value just
# past a limit is not rounded onto it.
proc ::distil::bench::format_figures {F} {
    set out {}
    dict for {name value} $F {
        if {![string is double -strict $value] || $value != $value} {
            error "bench: figure $name has no number ('$value')"
        }
        lappend out [format "%s = %.6g" $name $value]
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- netlist and deck

# The ports of '.subckt NAME' in a netlist, continuation lines ('+') joined;
# parameters (key=value) after the ports are left out.
proc ::distil::bench::subckt_ports {path {name cdta}} {
    if {![file exists $path]} { error "bench: netlist $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set found {}
    foreach line $joined {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [string tolower [lindex $w 1]] eq [string tolower $name]} {
            if {[llength $found]} { error "bench: netlist $path defines .subckt $name twice" }
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p] || [string tolower $p] eq "params:"} break
                lappend ports [string tolower $p]
            }
            if {![llength $ports]} { error "bench: netlist $path: .subckt $name has no ports" }
            set found $ports
        }
    }
    if {![llength $found]} { error "bench: netlist $path has no .subckt $name line" }
    return $found
}

# The DUT line: each port of the subcircuit, in its order, to the bench node of the
# same name. A port the bench does not drive, a port twice, or a bench node that no
# port takes stops with one line.
proc ::distil::bench::dut_line {ports {inst xdut} {cell cdta}} {
    set known $::distil::bench::ports
    set seen {}
    foreach p $ports {
        if {$p ni $known} { error "bench: port $p of $cell is not a node of the bench ([join $known { }])" }
        if {$p in $seen} { error "bench: port $p of $cell stands twice in its port list" }
        lappend seen $p
    }
    foreach k $known {
        if {$k ni $seen} { error "bench: $cell has no port $k, which the bench drives" }
    }
    return "$inst [join $ports { }] $cell"
}

# The deck of the cell bench. D: header, netlist (paths to include), ports (the
# subcircuit's order), ib_a, ibc_a (DC sunk from the ib and ibc ports), ib2_a (the
# doubled ib port current), vref_v, title. Results go to op.txt, ac_p.txt, ac_n.txt,
# ac_z.txt, ac_x.txt, ac_z2.txt in the folder where ngspice runs.
proc ::distil::bench::cell_deck {D} {
    variable f_low
    variable f_high
    foreach k {header netlist ports ib_a ibc_a ib2_a vref_v} {
        if {![dict exists $D $k]} { error "bench: the deck needs $k" }
    }
    foreach k {ib_a ibc_a ib2_a vref_v} {
        set x [dict get $D $k]
        if {![string is double -strict $x] || !($x > 0) || $x > 1e3} {
            error "bench: $k = '$x' is not a positive number"
        }
    }
    set n ::distil::util::num
    set vref [$n [dict get $D vref_v]]
    set title [expr {[dict exists $D title] ? [dict get $D title] : "cell bench of the CDTA"}]
    set L {}
    lappend L "* $title. Generated by benches/cell.tcl (lib/distil/bench.tcl, distil-gm)."
    lappend L "* ib port [$n [dict get $D ib_a]] A (2x: [$n [dict get $D ib2_a]] A), ibc port [$n [dict get $D ibc_a]] A, vref $vref V"
    lappend L ".include [dict get $D header]"
    lappend L ".include [dict get $D netlist]"
    lappend L "" "* supply and ground; isupply = -I(vdd), the bias sinks included"
    lappend L "vdd vdd 0 {vdd}"
    lappend L "vvss vss 0 0"
    lappend L "* bias: DC sunk from the pfet diodes at ib and ibc, vref"
    lappend L "iib ib vss dc [$n [dict get $D ib_a]]"
    lappend L "iibc ibc vss dc [$n [dict get $D ibc_a]]"
    lappend L "vvref vref vss dc $vref"
    lappend L "* p and n: no DC from the bench; AC test current through a 0 V ammeter"
    lappend L "iip vss p_ac dc 0 ac 0"
    lappend L "vip p_ac p dc 0"
    lappend L "iin vss n_ac dc 0 ac 0"
    lappend L "vin n_ac n dc 0"
    lappend L "* z held at vref; xp1, xp2 at v(p) (set after the first op), xm at vref"
    lappend L "vz z vss dc $vref ac 0"
    lappend L "vx1 xp1 vss dc 1 ac 0"
    lappend L "vx2 xp2 vss dc 1"
    lappend L "vxm xm vss dc $vref"
    lappend L [dut_line [dict get $D ports]]
    set ac "ac lin 3 [$n $f_low] [$n $f_high]"
    lappend L "" ".control"
    lappend L "set wr_vecnames" "set wr_singlescale"
    lappend L "op" "let vp0 = v(p)" "alter vx1 dc = vp0" "alter vx2 dc = vp0" "op"
    lappend L "wrdata op.txt v(p) v(n) v(z) v(xp1) v(xp2) v(xm) i(vdd)"
    lappend L "* p to z, and the input impedance at p"
    lappend L "alter iip ac = 1" $ac "wrdata ac_p.txt i(vip) i(vz) v(p)" "alter iip ac = 0"
    lappend L "* n to z"
    lappend L "alter iin ac = 1" $ac "wrdata ac_n.txt i(vin) i(vz) v(n)" "alter iin ac = 0"
    lappend L "* z to the x outputs, and the admittance at z"
    lappend L "alter vz ac = 1" $ac "wrdata ac_z.txt v(z) i(vz) i(vx1) i(vx2) i(vxm)" "alter vz ac = 0"
    lappend L "* output admittance at xp1"
    lappend L "alter vx1 ac = 1" $ac "wrdata ac_x.txt v(xp1) i(vx1)" "alter vx1 ac = 0"
    lappend L "* z to xp1 at twice the ib port current"
    lappend L "alter iib dc = [$n [dict get $D ib2_a]]" "alter vz ac = 1" $ac "wrdata ac_z2.txt v(z) i(vx1)"
    lappend L ".endc" ".end"
    return "[join $L \n]\n"
}

# The results files of cell_deck in DIR, read into the dict that cell_figures takes.
proc ::distil::bench::cell_results {dir} {
    set res {}
    foreach {k file} {op op.txt p ac_p.txt n ac_n.txt z ac_z.txt x ac_x.txt z2 ac_z2.txt} {
        dict set res $k [read_results [file join $dir $file]]
    }
    return $res
}

# ---------------------------------------------------------------- ngspice run

# Run DECK with the project's ngspice runner (one thread, the project's .spiceinit)
# in the current folder; see ::distil::util::ngspice for what stops it.
proc ::distil::bench::run_ngspice {deck log} {
    return [::distil::util::ngspice $deck $log]
}

# ---------------------------------------------------------------- sizing result

# The sizing result the bench drives the cell with: the file that the environment
# variable DISTIL_SIZE_RESULT names (a Tcl dict), else ::distil::size::result. Each
# key of size_keys must be there, each current and voltage a positive number, and
# gm_pred_s a dict corner -> S.
proc ::distil::bench::size_result {} {
    if {[info exists ::env(DISTIL_SIZE_RESULT)] && $::env(DISTIL_SIZE_RESULT) ne ""} {
        set path $::env(DISTIL_SIZE_RESULT)
        if {![file exists $path]} { error "bench: sizing result $path (DISTIL_SIZE_RESULT) is missing" }
        set f [open $path r]; set text [read $f]; close $f
        set d {}
        foreach line [split $text \n] {
            if {[string index [string trim $line] 0] ne "#"} { append d $line \n }
        }
        set where $path
    } elseif {[info commands ::distil::size::result] ne ""} {
        if {[catch {::distil::size::result} d]} { error "bench: ::distil::size::result failed: [lindex [split $d \n] 0]" }
        set where "::distil::size::result"
    } else {
        error "bench: no sizing result: ::distil::size::result does not exist (lib/distil/size.tcl) and DISTIL_SIZE_RESULT is not set"
    }
    return [check_size $d $where]
}

proc ::distil::bench::check_size {d where} {
    variable size_keys
    if {[catch {dict size $d}]} { error "bench: sizing result from $where is not a dict" }
    foreach k $size_keys {
        if {![dict exists $d $k]} { error "bench: sizing result from $where has no $k" }
    }
    foreach k {ib_port_a ibc_port_a vref_v ib_tail_a} {
        set x [dict get $d $k]
        if {![is_number $x] || !($x > 0)} { error "bench: sizing result from $where: $k = '$x' is not a positive number" }
    }
    set g [dict get $d gm_pred_s]
    if {[catch {dict size $g}] || [dict size $g] == 0} { error "bench: sizing result from $where: gm_pred_s is not a dict corner -> S" }
    dict for {corner x} $g {
        if {![is_number $x] || !($x > 0)} { error "bench: sizing result from $where: gm_pred_s of $corner = '$x' is not a positive number" }
    }
    return $d
}

proc ::distil::bench::gm_pred {size corner} {
    set g [dict get $size gm_pred_s]
    if {![dict exists $g $corner]} {
        error "bench: the sizing result predicts no gm at corner $corner (it has [join [dict keys $g] {, }])"
    }
    return [dict get $g $corner]
}
