# gm/ID tables
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::cases [file join $::testdir cases tables]
# Read build/tables when make has built it, else build tt alone into a scratch
# folder (about 15 s with 3 runs at a time).
if {[file exists [file join $::root build tables done]]} {
    set ::tdir [file join $::root build tables]
} else {
    set ::tdir [scratch tables-build]
    distil::tables::build -corners tt -dir $::tdir -jobs 3
}
set ::wdir [scratch tables]

proc rel {a b} { expr {abs($a - $b) / abs($b)} }
# The message of an error, and whether it is one line.
proc fails {script} {
    if {![catch {uplevel 1 $script} msg]} { return "no error: $msg" }
    if {[string first \n $msg] >= 0} { return "more than one line: $msg" }
    return $msg
}

# ---- lookups against a direct operating point -------------------------------------
# Each case: device, VSB, gm/ID. L = 4 um, |VDS| = 1.3 V lies between the grid's 1.1
# and 1.5 V, gm/ID = 15.3 and 17 /V between stored points; VSB = 0.5 V is off the
# body grid (0.35, 0.7). The table's VGS goes into a one-point deck of the same
# device (w = 5 um, nf = 1) at the same VDS and VSB; gm/ID and ID/W must agree
# within 2 %, and Cgg/W within 5 % of the gate current of an AC run at 100 kHz.
set ::opcases {
    n0   nfet 0   15.3
    n07  nfet 0.7 15.3
    n05  nfet 0.5 15.3
    nw   nfet 0   17
    p0   pfet 0   15.3
    p07  pfet 0.7 15.3
    p05  pfet 0.5 15.3
    pw   pfet 0   17
}
set ::oplen 4
set ::opvds 1.3

proc op_deck {} {
    set m {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    set d "* one-point check of the gm/ID tables, written by tests/tables.test\n"
    append d [distil::corners::header tt]
    set lets {}
    foreach {name dev vsb gmid} $::opcases {
        set r [distil::tables::lookup $dev tt -L $::oplen -vds $::opvds -vsb $vsb -gmid $gmid -dir $::tdir]
        dict set ::looked $name $r
        set s [expr {$dev eq "nfet" ? 1 : -1}]
        set model [dict get $m $dev]
        append d "vg$name g$name 0 dc [format %.9g [expr {$s * [dict get $r vgs]}]] ac 1\n"
        append d "vd$name d$name 0 dc [format %.9g [expr {$s * $::opvds}]]\n"
        append d "vb$name b$name 0 dc [format %.9g [expr {-$s * $vsb}]]\n"
        append d "x$name d$name g$name 0 b$name $model w=5 l=$::oplen nf=1 m=1\n"
        # the drain source carries -ID for the nfet and +|ID| for the pfet
        lappend lets "let id_$name = [expr {-$s}]*i(vd$name)" "print id_$name" \
            "let gm_$name = @m.x$name.m$model\[gm\]" "print gm_$name"
        lappend acs "let cg_$name = -imag(i(vg$name))/(2*pi*1e5)" "print cg_$name"
    }
    append d ".control\noption numdgt=10\nop\n[join $lets \n]\nac lin 1 1e5 1e5\n[join $acs \n]\n.endc\n.end\n"
    return $d
}

proc op_values {} {
    if {![info exists ::opv]} {
        set deck [file join $::wdir op.spice]
        distil::util::write $deck [op_deck]
        set ::opv [distil::util::values [distil::util::ngspice $deck]]
    }
    return $::opv
}

foreach {name dev vsb gmid} $::opcases {
    test tables-op-$name "$dev L = 4 um, VDS = 1.3 V, VSB = $vsb V, gm/ID = $gmid: table against a direct operating point" -body {
        set v [op_values]
        set r [dict get $::looked $name]
        set id [dict get $v id_$name]
        set e_gmid [rel [dict get $r gmid] [expr {[dict get $v gm_$name] / $id}]]
        set e_idw [rel [dict get $r idw] [expr {$id / 5.0}]]
        set e_cgg [rel [expr {[dict get $r cggw] * 5}] [dict get $v cg_$name]]
        list [expr {$e_gmid < 0.02 ? "gmid ok" : "gmid off by [format %.2f [expr {100 * $e_gmid}]] %"}] \
            [expr {$e_idw < 0.02 ? "idw ok" : "idw off by [format %.2f [expr {100 * $e_idw}]] %"}] \
            [expr {$e_cgg < 0.05 ? "cgg ok" : "cgg off by [format %.2f [expr {100 * $e_cgg}]] %"}]
    } -result {{gmid ok} {idw ok} {cgg ok}}
}

# L = 32 um lies past the kit's last bin (20.2 um): the tables hold it as two 16 um
# segments in series, gm from the sweep's d ln(ID)/dVGS and Cgg with the internal
# node following the gate. The same stack at the table's VGS, with gm and Cgg from
# the drain and gate currents of an AC run at 100 Hz.
set ::stackcases {
    s0   nfet 0   15
    s07  nfet 0.7 10
    sp05 pfet 0.5 7
}
proc stack_values {} {
    if {![info exists ::stackv]} {
        set d "* L = 32 um stack check of the gm/ID tables, written by tests/tables.test\n"
        append d [distil::corners::header tt]
        set lets {}
        foreach {name dev vsb gmid} $::stackcases {
            set r [distil::tables::lookup $dev tt -L 32 -vds 1.3 -vsb $vsb -gmid $gmid -dir $::tdir]
            dict set ::looked $name $r
            set s [expr {$dev eq "nfet" ? 1 : -1}]
            set m sky130_fd_pr__${dev}_g5v0d10v5
            append d "vg$name g$name 0 dc [format %.9g [expr {$s * [dict get $r vgs]}]] ac 1\n"
            append d "vd$name d$name 0 dc [expr {$s * 1.3}]\nvb$name b$name 0 dc [expr {-$s * $vsb}]\n"
            append d "xa$name n$name g$name 0 b$name $m w=5 l=16 nf=1 m=1\n"
            append d "xb$name d$name g$name n$name b$name $m w=5 l=16 nf=1 m=1\n"
            lappend lets "let id_$name = [expr {-$s}]*i(vd$name)" "print id_$name"
            lappend acs "let gm_$name = abs(real(i(vd$name)))" "print gm_$name" \
                "let cg_$name = -imag(i(vg$name))/(2*pi*100)" "print cg_$name"
        }
        append d ".control\noption numdgt=10\nop\n[join $lets \n]\nac lin 1 100 100\n[join $acs \n]\n.endc\n.end\n"
        set deck [file join $::wdir stack.spice]
        distil::util::write $deck $d
        set ::stackv [distil::util::values [distil::util::ngspice $deck]]
    }
    return $::stackv
}
foreach {name dev vsb gmid} $::stackcases {
    test tables-op32-$name "$dev L = 32 um (2 x 16 um), VDS = 1.3 V, VSB = $vsb V, gm/ID = $gmid: table against the stack's AC run" -body {
        set v [stack_values]
        set r [dict get $::looked $name]
        set id [dict get $v id_$name]
        set e_gmid [rel [dict get $r gmid] [expr {[dict get $v gm_$name] / $id}]]
        set e_idw [rel [dict get $r idw] [expr {$id / 5.0}]]
        set e_cgg [rel [expr {[dict get $r cggw] * 5}] [dict get $v cg_$name]]
        list [expr {$e_gmid < 0.02 ? "gmid ok" : "gmid off by [format %.2f [expr {100 * $e_gmid}]] %"}] \
            [expr {$e_idw < 0.02 ? "idw ok" : "idw off by [format %.2f [expr {100 * $e_idw}]] %"}] \
            [expr {$e_cgg < 0.05 ? "cgg ok" : "cgg off by [format %.2f [expr {100 * $e_cgg}]] %"}]
    } -result {{gmid ok} {idw ok} {cgg ok}}
}

test tables-op-atvgs "at_vgs at the VGS a gm/ID lookup returned gives that point back" -body {
    set r [dict get $::looked n07]
    set a [distil::tables::at_vgs nfet tt -L 4 -vds 1.3 -vsb 0.7 -vgs [dict get $r vgs] -dir $::tdir]
    list [expr {[rel [dict get $a gmid] 15.3] < 1e-3}] [expr {[rel [dict get $a idw] [dict get $r idw]] < 1e-3}]
} -result {1 1}

test tables-op-idw "an ID/W lookup at the current a gm/ID lookup returned gives that gm/ID back" -body {
    set r [dict get $::looked p05]
    set a [distil::tables::lookup pfet tt -L 4 -vds 1.3 -vsb 0.5 -idw [dict get $r idw] -dir $::tdir]
    expr {[rel [dict get $a gmid] 15.3] < 1e-3}
} -result 1

# ---- interpolation and marks on the own small table --------------------------------
# good/nfet_tt.tab: VGS 0 .. 1 V in 0.2 V steps, ID/W 1e-12 .. 1e-7 A/um (a decade a
# step). Curve VDS 1.5, VSB 0: gm/ID 5 20 18 14 8 4, so gm/ID = 16 lies half way
# between 0.4 and 0.6 V: VGS = 0.5 V, ID/W = sqrt(1e-10 1e-9) = 3.1623e-10 A/um.
test tables-case-interp "gm/ID between two stored points: VGS linear, ID/W in log" -body {
    set r [distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0 -gmid 16 -dir [file join $::cases good]]
    format "%.4f %.4e %.4f" [dict get $r vgs] [dict get $r idw] [dict get $r gmid]
} -result {0.5000 3.1623e-10 16.0000}

# gm/ID = 6 lies half way between the last two points of the same curve (8 at 0.8 V,
# 4 at 1 V): VGS = 0.9 V, ID/W = sqrt(1e-8 1e-7) = 3.1623e-8 A/um. The same point is
# read back by ID/W and by VGS.
test tables-case-last-interval "gm/ID, ID/W and VGS between the last two stored points: VGS linear, ID/W in log" -body {
    set dir [file join $::cases good]
    set a [distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0 -gmid 6 -dir $dir]
    set b [distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0 -idw 3.16227766e-8 -dir $dir]
    set c [distil::tables::at_vgs nfet tt -L 4 -vds 1.5 -vsb 0 -vgs 0.9 -dir $dir]
    lmap r [list $a $b $c] { format "%.4f %.4e %.4f" [dict get $r vgs] [dict get $r idw] [dict get $r gmid] }
} -result {{0.9000 3.1623e-08 6.0000} {0.9000 3.1623e-08 6.0000} {0.9000 3.1623e-08 6.0000}}

# VDS = 1 V lies half way in the last interval of the drain grid. VT is the same on
# every curve, so the two curves at VSB = 0 mix at equal VGS: at 0.5 V, gm/ID is
# (16 + 22)/2 = 19 at VDS = 0.5 V and (18 + 14)/2 = 16 at 1.5 V, 17.5 between them.
test tables-case-last-vds "a drain voltage in the last grid interval reads the mean of its two neighbours" -body {
    format %.4f [dict get [distil::tables::at_vgs nfet tt -L 4 -vds 1.0 -vsb 0 -vgs 0.5 -dir [file join $::cases good]] gmid]
} -result 17.5000

# The two marks in both orders. Curve VDS 1.5, VSB 0.7: 5 22 17 18 8 4 (the larger
# maximum at the floor): the branch starts at 18 (0.6 V), the floor at 22 (0.2 V).
# Curve VDS 0.5, VSB 0: 5 17 16 22 8 4 (the larger maximum above): both at 22.
test tables-case-marks-floorhump "larger maximum below: branch from the upper maximum, floor at the lower" -body {
    set r [distil::tables::peak nfet tt -L 4 -vds 1.5 -vsb 0.7 -dir [file join $::cases good]]
    format "%.1f %.1f %.1f %.1f" [dict get $r gmid] [dict get $r vgs] [dict get $r floor_gmid] [dict get $r floor_vgs]
} -result {18.0 0.6 22.0 0.2}

test tables-case-marks-upper "larger maximum above: branch and floor at the same maximum" -body {
    set r [distil::tables::peak nfet tt -L 4 -vds 0.5 -vsb 0 -dir [file join $::cases good]]
    format "%.1f %.1f %.1f %.1f" [dict get $r gmid] [dict get $r vgs] [dict get $r floor_gmid] [dict get $r floor_vgs]
} -result {22.0 0.6 22.0 0.6}

test tables-case-above-branch "gm/ID 18.01 on the hump curve is above the branch's 18 and stops" -body {
    fails { distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0.7 -gmid 18.01 -dir [file join $::cases good] }
} -match glob -result {tables: gmid 18.01 1/V is above the gm/ID peak 18 1/V*VSB=0.7 V}

test tables-case-at-branch "gm/ID 17.99 on the hump curve is on the branch" -body {
    set r [distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0.7 -gmid 17.99 -dir [file join $::cases good]]
    expr {[dict get $r vgs] > 0.6 && [dict get $r vgs] < 0.8}
} -result 1

test tables-case-idw-floor "ID/W just below the floor's 1e-11 A/um stops, just above is read" -body {
    set dir [file join $::cases good]
    list [fails { distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0.7 -idw 0.99e-11 -dir $dir }] \
        [format %.4f [dict get [distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0.7 -idw 1.01e-11 -dir $dir] vgs]]
} -match glob -result {{tables: idw 0.99e-11 A/um is below the leakage-floor bend at 1e-11 A/um*} 0.2009}

# ---- bad table files --------------------------------------------------------------
foreach {case pattern} {
    garbled {*garbled/nfet_tt.tab line 8 is not 11 numbers: *O.01*}
    nan     {*nan/nfet_tt.tab line 17 is not 11 numbers: *NaN*}
    fields  {*fields/nfet_tt.tab line 7 is not 11 numbers*}
    short   {*short/nfet_tt.tab: the curve from line 21 (L=4 VDS=1.5 VSB=0.7) has other VGS points than the first (5 against 6)}
    header  {*header/nfet_tt.tab line 2 is not the column line*}
} {
    test tables-file-$case "a table file ($case) stops the load with one line naming the file and line" -body {
        fails { distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0 -gmid 16 -dir [file join $::cases $case] }
    } -match glob -result $pattern
}

test tables-file-missing "a missing table file stops with one line naming it" -body {
    set empty [scratch tables-empty]
    fails { distil::tables::lookup pfet tt -L 4 -vds 1.5 -vsb 0 -gmid 16 -dir $empty }
} -match glob -result {tables: */build/test/tables-empty/pfet_tt.tab is missing (make tables builds it)}

test tables-file-missing-passives "a missing passives file stops with one line" -body {
    fails { distil::tables::passives tt [scratch tables-empty] }
} -match glob -result {tables: */passives_tt.txt is missing*}

test tables-file-garbled-values "a passives file with a line that is not name = value stops with its number" -body {
    set d [scratch tables-badvalues]
    distil::util::write [file join $d passives_tt.txt] "# test\nres_rsq_w0p69_ohm = 2000\ncap_ca_ff_per_um2 2.0\n"
    fails { distil::tables::passives tt $d }
} -match glob -result {tables: */passives_tt.txt line 3 is not 'name = value': cap_ca_ff_per_um2 2.0}

# ---- requests outside the swept range, one past each limit -------------------------
# The grid: VDS 0.1 .. 3.3 V, VSB 0 .. 1.8 V, VGS 0 .. 3.3 V, L 0.5 .. 32 um. At tt,
# L = 4 um, VDS = 1.5 V, VSB = 0 the monotone branch runs from 18.33 /V (VGS = 0.75 V)
# down to 0.5674 /V (VGS = 3.3 V).
proc lk {args} { distil::tables::lookup nfet tt -L 4 -vds 1.5 -vsb 0 {*}$args -dir $::tdir }
foreach {name script pattern} {
    vds-high  {lk -vds 3.301 -gmid 10}         {tables: vds 3.301 V is outside the swept range 0.1 .. 3.3 V}
    vds-low   {lk -vds 0.099 -gmid 10}         {tables: vds 0.099 V is outside the swept range 0.1 .. 3.3 V}
    vsb-high  {lk -vsb 1.801 -gmid 10}         {tables: vsb 1.801 V is outside the swept range 0 .. 1.8 V}
    vsb-neg   {lk -vsb -0.001 -gmid 10}        {tables: vsb -0.001 V is outside the swept range 0 .. 1.8 V}
    gmid-peak {lk -gmid 18.34}                 {tables: gmid 18.34 1/V is above the gm/ID peak 18.33 1/V (VGS = 0.750 V) at L=4 um VDS=1.5 V VSB=0 V}
    gmid-end  {lk -gmid 0.567}                 {tables: gmid 0.567 1/V is below the strong-inversion end of the sweep (0.5674 1/V at VGS = 3.300 V) at L=4 um VDS=1.5 V VSB=0 V}
    idw-high  {lk -idw 1e-3}                   {tables: idw 1e-3 A/um is above the sweep's largest current density*}
    idw-zero  {lk -idw 0}                      {tables: idw 0 is not positive}
    l-off     {distil::tables::lookup nfet tt -L 3 -vds 1.5 -vsb 0 -gmid 10 -dir $::tdir} {tables: L 3 um is not a swept length (0.5 1 2 4 8 16 32 um); the tables do not interpolate in L}
    vgs-high  {distil::tables::at_vgs nfet tt -L 4 -vds 1.5 -vsb 0 -vgs 3.31 -dir $::tdir} {tables: vgs 3.31 V is outside the swept range 0 .. 3.3 V*}
    dev       {distil::tables::lookup xfet tt -L 4 -vds 1.5 -vsb 0 -gmid 10 -dir $::tdir} {tables: device 'xfet' is not nfet or pfet}
    corner    {distil::tables::lookup nfet ttx -L 4 -vds 1.5 -vsb 0 -gmid 10 -dir $::tdir} {corner: 'ttx' is not a corner of the specification*}
    nonnum    {lk -gmid 1O}                    {tables: -gmid '1O' is not a finite number}
    missing   {distil::tables::lookup nfet tt -L 4 -vds 1.5 -gmid 10 -dir $::tdir} {tables: option -vsb is missing}
    both      {lk -gmid 10 -idw 1e-8}          {tables: give -gmid or -idw, not both}
    unknown   {lk -gmid 10 -vbs 0}             {tables: unknown option '-vbs'*}
    pelgrom   {distil::tables::pelgrom xfet $::tdir} {tables: device 'xfet' is not nfet or pfet}
} {
    test tables-range-$name "out of range or bad request ($name) stops with one line naming the key" -body {
        fails $script
    } -match glob -result $pattern
}

test tables-range-inside "just inside each limit the lookups answer" -body {
    list [dict exists [lk -vds 3.3 -gmid 10] vgs] [dict exists [lk -vsb 1.8 -gmid 10] vgs] \
        [dict exists [lk -gmid 18.32] vgs] [dict exists [lk -vds 0.1 -gmid 10] vgs] \
        [dict exists [lk -gmid 0.568] vgs]
} -result {1 1 1 1 1}

test tables-kit "a kit that is not on this machine is refused" -body {
    fails { distil::util::kit_path nokit }
} -match glob -result {kit: 'nokit' is not a kit on this machine*}

test tables-build-options "the build refuses a bad option before it runs anything" -body {
    list [fails { distil::tables::build -jobs 0 }] [fails { distil::tables::build -corners {tt nocorner} }] \
        [fails { distil::tables::build -speed 2 }]
} -match glob -result {{tables: -jobs '0' is not a positive count} {corner: 'nocorner' is not a corner*} {tables: unknown option '-speed'*}}

test tables-block-columns "a sweep block with another count of vectors than asked stops with one line" -body {
    set d [scratch tables-block]
    set path [::distil::util::write [file join $d block_0.txt] " v-sweep i(vm1) i(vm2)\n 0 1e-9 2e-9\n 0.01 2e-9 3e-9\n"]
    list [dict get [distil::tables::read_block $path 2] rows] [fails { distil::tables::read_block $path 3 }]
} -match glob -result {{{0 1e-9 2e-9} {0.01 2e-9 3e-9}} {tables: */block_0.txt has 3 columns, expected 4}}

# ---- progress of the build ----------------------------------------------------------
# stdout while SCRIPT runs, caught by a channel transform.
namespace eval capture {
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} { append ::captured $data; return "" }
    namespace export *
    namespace ensemble create
}
proc captured {script} {
    set ::captured ""
    chan push stdout capture
    set rc [catch {uplevel 1 $script} msg]
    chan pop stdout
    if {$rc} { error $msg }
    return $::captured
}

test tables-job-name "a job is named by its device or kind and its corner" -body {
    list [distil::tables::job_name {fet nfet ss /tmp/x}] [distil::tables::job_name {passives {} tt /tmp/x}] \
        [distil::tables::job_name {pelgrom {} tt /tmp/x}]
} -result {{nfet ss} {passives tt} {pelgrom tt}}

test tables-progress-lines "each job that ends prints one line with the count, a failed one as failed" -body {
    set jobs {{fet nfet ss a} {passives {} tt b} {fet pfet ff c}}
    set cmds [list [list sh -c "exit 0"] [list sh -c "exit 3"] [list sh -c "exit 0"]]
    set out [captured { set results [distil::tables::run_jobs $jobs $cmds 1] }]
    list [split [string trim $out] \n] [lmap r $results { lindex $r 0 }]
} -result {{{tables: nfet ss done (1/3)} {tables: passives tt failed (2/3)} {tables: pfet ff done (3/3)}} {0 3 0}}

test tables-collect-failed "a failed job stops the build with its first line and its name" -body {
    fails { distil::tables::collect {{fet nfet ss a} {fet pfet ss b}} {{0 "wrote = /x/nfet_ss.tab"} {1 "tables: no log\nmore"}} }
} -result {tables: no log (pfet ss, exit 1)}

test tables-collect-silent "a job that exits 0 and names no file written stops the build" -body {
    fails { distil::tables::collect {{passives {} tt a}} {{0 "nothing here"}} }
} -result {nothing here (passives tt, exit 0)}

# ---- passives and mismatch ---------------------------------------------------------
test tables-passives-tt "res_xhigh_po and cap_mim_m3_1 unit values at tt" -body {
    set p [distil::tables::passives tt $::tdir]
    list [expr {[dict get $p res_rsq_w0p69_ohm] > 1800 && [dict get $p res_rsq_w0p69_ohm] < 2600}] \
        [expr {abs([dict get $p res_rend_w0p69_ohm]) < 200}] \
        [expr {[dict get $p cap_ca_ff_per_um2] > 1.5 && [dict get $p cap_ca_ff_per_um2] < 2.5}]
} -result {1 1 1}

test tables-pelgrom "A_VT of both devices near the kit's sw_mm_vth0 times sqrt 2 (11.6, 17.0 mV um) within the spread of 40 pairs" -body {
    set n [distil::tables::pelgrom nfet $::tdir]
    set p [distil::tables::pelgrom pfet $::tdir]
    list [expr {abs([dict get $n avt_mv_um] / 11.6 - 1) < 0.3}] [expr {abs([dict get $p avt_mv_um] / 17.0 - 1) < 0.3}]
} -result {1 1}

# The threshold extrapolated from the two linear-region points reads higher than the
# model's own, since mobility degradation bends the current down, but by less than
# half. The pooled figure is the root mean of sigma^2 W L over the pair sizes.
test tables-pelgrom-extrapolated "the extrapolated A_VT of each device lies within 1 to 1.5 times its A_VT and pools its sizes' sigmas" -body {
    set v [distil::tables::read_values [file join $::tdir pelgrom.txt]]
    set out {}
    foreach dev {nfet pfet} {
        set p [distil::tables::pelgrom $dev $::tdir]
        set avtx [dict get $p avt_extrapolated_mv_um]
        set ratio [expr {$avtx / [dict get $p avt_mv_um]}]
        set sum 0.0
        foreach size $::distil::tables::mm_sizes {
            lassign $size w l
            set sigma [dict get $v ${dev}_w${w}_l${l}_sigma_dvt_extrapolated_mv]
            set sum [expr {$sum + $sigma * $sigma * $w * $l}]
        }
        set pooled [expr {sqrt($sum / [llength $::distil::tables::mm_sizes])}]
        puts [format "tables.test: %s extrapolated A_VT %.4g mV um, %.3f times A_VT, pooled by hand %.4g mV um" $dev $avtx $ratio $pooled]
        lappend out [expr {$ratio > 1.0 && $ratio < 1.5}] [expr {abs($avtx / $pooled - 1.0) < 2e-3}]
    }
    set out
} -result {1 1 1 1}


# Probes of the interpolation where the grid is coarse for the curve: the triode
# region between VDS = 0.1 and 0.2 V and between 0.2 and 0.3 V, and VSB between 0.7
# and 1.2 V in weak inversion. The same 2 % bar as above; a case that misses stays in
# as a listed miss (tests/misses).
set ::probecases {
    tri15  nfet 0.15 0   10
    tri25  nfet 0.25 0   10
    ptri25 pfet 0.25 0   10
    pvsb1  pfet 1.3  1.0 16
    nvsb1  nfet 1.3  1.0 16
}
proc probe_values {} {
    if {![info exists ::probev]} {
        set d "* interpolation probes of the gm/ID tables, written by tests/tables.test\n"
        append d [distil::corners::header tt]
        set lets {}
        foreach {name dev vds vsb gmid} $::probecases {
            set r [distil::tables::lookup $dev tt -L 4 -vds $vds -vsb $vsb -gmid $gmid -dir $::tdir]
            dict set ::looked $name $r
            set s [expr {$dev eq "nfet" ? 1 : -1}]
            set m sky130_fd_pr__${dev}_g5v0d10v5
            append d "vg$name g$name 0 dc [format %.9g [expr {$s * [dict get $r vgs]}]]\n"
            append d "vd$name d$name 0 dc [expr {$s * $vds}]\nvb$name b$name 0 dc [expr {-$s * $vsb}]\n"
            append d "x$name d$name g$name 0 b$name $m w=5 l=4 nf=1 m=1\n"
            lappend lets "let id_$name = [expr {-$s}]*i(vd$name)" "print id_$name" \
                "let gm_$name = @m.x$name.m$m\[gm\]" "print gm_$name"
        }
        append d ".control\noption numdgt=10\nop\n[join $lets \n]\n.endc\n.end\n"
        set deck [file join $::wdir probe.spice]
        distil::util::write $deck $d
        set ::probev [distil::util::values [distil::util::ngspice $deck]]
    }
    return $::probev
}
foreach {name dev vds vsb gmid} $::probecases {
    test tables-probe-$name "$dev L = 4 um, VDS = $vds V, VSB = $vsb V, gm/ID = $gmid: table between grid points against an operating point" -body {
        set v [probe_values]
        set r [dict get $::looked $name]
        set id [dict get $v id_$name]
        set e_gmid [rel [dict get $r gmid] [expr {[dict get $v gm_$name] / $id}]]
        set e_idw [rel [dict get $r idw] [expr {$id / 5.0}]]
        list [expr {$e_gmid < 0.02 ? "gmid ok" : "gmid off by [format %.2f [expr {100 * $e_gmid}]] %"}] \
            [expr {$e_idw < 0.02 ? "idw ok" : "idw off by [format %.2f [expr {100 * $e_idw}]] %"}]
    } -result {{gmid ok} {idw ok}}
}

cleanupTests
