# distil-gm commands
namespace eval ::distil::cli {
    variable commands {
        tables {?-jobs N? ?-corners {NAMES}?}  "gm/ID tables at every corner into build/tables/"
        solve  CHIP                            "Table 1 conductances of a chip dict"
        size   CHIP                            "sizes of one CDTA and its budgets"
        views  CHIP                            "SPICE and xschem views of the sized cell into build/"
        ideal  CHIP                            "the ideal biquad of a chip in ngspice against the closed forms"
        core   {CHIP ?-xm2 vss|vref? ?-dir DIR?} "SPICE and xschem views of the filter core into build/"
        bias   CHIP                            "sizes and views of the bias generator, with its prediction"
        predict CHIP                           "IB1 and IB2 at every code and corner, the code for each corner"
        biquad CHIP                            "the biquad's netlist, two cdta, the capacitors and the bias, into build/"
    }
}

proc ::distil::cli::names {} {
    variable commands
    set names {}
    foreach {name arguments what} $commands { lappend names $name }
    return $names
}

proc ::distil::cli::usage {} {
    variable commands
    set out "usage: distil-gm [join [names] |] ?args?"
    foreach {name arguments what} $commands {
        append out \n [format "  distil-gm %-36s %s" "$name $arguments" $what]
    }
    return $out
}

proc ::distil::cli::tables {args} {
    set r [::distil::tables::build {*}$args]
    puts "tables_files = [llength [dict get $r files]]"
    puts "tables_runs = [dict get $r runs]"
    puts "tables_jobs = [dict get $r jobs]"
    puts "tables_s = [format %.1f [dict get $r tables_s]]"
}

# Units go in the names of the printed values.
proc ::distil::cli::solve {chip} {
    set d [::distil::chip::load $chip]
    set r [::distil::solve::table1 $d]
    set lo [expr {$::distil::solve::gm_nominal * $::distil::solve::trim_low}]
    set hi [expr {$::distil::solve::gm_nominal * $::distil::solve::trim_high}]
    puts "# distil-gm solve: chip [dict get $d name] ($chip), topology 1 case 1 of Table 1, g1 = gm1"
    foreach {name value} [list \
        gm1_us     [expr {[dict get $r gm1] * 1e6}] \
        gm2_us     [expr {[dict get $r gm2] * 1e6}] \
        g1_us      [expr {[dict get $r g1] * 1e6}] \
        c1_pf      [expr {[dict get $r C1] * 1e12}] \
        c2_pf      [expr {[dict get $r C2] * 1e12}] \
        f0_khz     [expr {[dict get $r f0] / 1e3}] \
        q          [dict get $r q] \
        h0_bp      [dict get $r h0_bp] \
        h0_lp      [dict get $r h0_lp] \
        ib1_ratio  [dict get $r ib_ratio1] \
        ib2_ratio  [dict get $r ib_ratio2] \
        gm_reach_low_us  [expr {$lo * 1e6}] \
        gm_reach_high_us [expr {$hi * 1e6}] \
        loop_lag_budget_deg [dict get $r loop_lag_budget_deg] \
        loop_lag_assumed_deg [dict get $r loop_lag_deg] \
        q_with_assumed_lag [dict get $r q_with_lag] \
        isupply_tt_hot_est_ua [dict get $r isupply_hot_est_ua]] {
        puts "$name = [format %.6g $value]"
    }
}

proc ::distil::cli::size {chip} {
    set r [::distil::size::chip $chip]
    ::distil::util::write [::distil::size::result_path] $r
    puts [::distil::size::report $r]
}

proc ::distil::cli::views {chip} {
    # Validate the chip again, so that a bad dict writes nothing
    set c [::distil::chip::load $chip]

    # Refuse another chip's sizing
    set r [::distil::size::result]
    if {![dict exists $r chip] || [dict get $r chip] ne [dict get $c name]} {
        error "the sizing result is not chip [dict get $c name]'s (run distil-gm size $chip first)"
    }

    ::distil::views::write_cell [file join $::distil::root build] cdta $r
    puts "views: build/cells/cdta.spice build/views/cdta.devices.tcl build/xschem/cdta.sch build/xschem/cdta.sym"
}

proc ::distil::cli::ideal {chip} {
    set b [::distil::ideal::bench $chip]
    set r [dict get $b solve]
    set m [dict get $b sim]
    puts "# distil-gm ideal: chip [dict get $b chip name], ideal CDTAs (models/cdta_ideal.spice), ngspice AC"
    foreach {name value} [list \
        bp_f0_khz [expr {[dict get $m bp_f0_hz] / 1e3}] \
        f0_closed_khz [expr {[dict get $r f0] / 1e3}] \
        q [dict get $m q] \
        q_closed [dict get $r q] \
        bp_peak_gain_db [dict get $m bp_peak_gain_db] \
        lp_gain_db [dict get $m lp_gain_db] \
        h0_bp [expr {10.0 ** ([dict get $m bp_peak_gain_db] / 20.0)}] \
        h0_lp [expr {10.0 ** ([dict get $m lp_gain_db] / 20.0)}]] {
        puts "$name = [format %.6g $value]"
    }
}

proc ::distil::cli::core {chip args} {
    set c [::distil::chip::load $chip]
    set o [dict create -xm2 vss -dir [file join $::distil::root build]]
    if {[llength $args] % 2} { error "core: options come in pairs (-xm2 vss|vref, -dir DIR)" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "core: unknown option $k (-xm2 vss|vref, -dir DIR)" }
        dict set o $k $v
    }
    set files [::distil::core::write $c [dict get $o -dir] [dict get $o -xm2]]
    puts "core: [join $files]"
}

proc ::distil::cli::bias {chip} {
    set r [::distil::size::chip_result $chip]
    puts "bias: fitting the resistor at tt"
    set b [::distil::bias::size $chip $r]
    ::distil::util::write [::distil::bias::result_path] $b
    ::distil::bias::write_views [file join $::distil::root build] $b
    puts "views: build/cells/bias.spice build/views/bias.devices.tcl build/xschem/bias.sch build/xschem/bias.sym"
    puts [::distil::bias::report $b]
}

proc ::distil::cli::predict {chip} {
    set c [::distil::chip::load $chip]
    set b [::distil::bias::result]
    if {[dict get $b chip] ne [dict get $c name]} {
        error "the bias sizing is not chip [dict get $c name]'s (run distil-gm bias $chip first)"
    }
    set p [dict get $b sizing]
    puts "# distil-gm predict: IB1 and IB2 in uA at every code, from the tables and R, chip [dict get $c name]"
    set corners [::distil::corners::names]
    puts "code [join $corners { }]"
    set prs {}
    foreach corner $corners { dict set prs $corner [::distil::predict::bias $p $corner] }
    for {set code 0} {$code < (1 << $::distil::bias::bits)} {incr code} {
        set row [format %4d $code]
        foreach corner $corners {
            set pr [dict get $prs $corner]
            append row [format " %.5f/%.5f" [expr {[lindex [dict get $pr ib1] $code] * 1e6}] [expr {[lindex [dict get $pr ib2] $code] * 1e6}]]
        }
        puts $row
    }
    foreach corner $corners {
        set pr [dict get $prs $corner]
        lassign [::distil::bias::code_for $b $pr $corner] code need
        puts [format "%s: largest step %.4f %%, code %d (IB1 %.4g uA for %.4g uA), bias supply %.4g uA" $corner \
            [dict get $pr figures trim_step_pct] $code [expr {[lindex [dict get $pr ib1] $code] * 1e6}] [expr {$need * 1e6}] \
            [expr {[::distil::bias::supply $p $pr $code] * 1e6}]]
    }
}

proc ::distil::cli::biquad {chip} {
    set c [::distil::chip::load $chip]
    set path [::distil::biquad::write $c [file join $::distil::root build]]
    puts "biquad: $path"
}
