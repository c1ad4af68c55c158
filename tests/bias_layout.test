# Bias generator layout
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs layout/bias.tcl in folder DIR with BIAS_DEVICES=PATH; returns {status stdout stderr}.
proc magic_bias {dir path} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(BIAS_DEVICES) $path
    set old [pwd]
    cd $dir
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::root layout bias.tcl] < /dev/null > out.log 2> err.log}]
    cd $old
    unset ::env(BIAS_DEVICES)
    set f [open [file join $dir out.log]]; set out [read $f]; close $f
    set f [open [file join $dir err.log]]; set err [read $f]; close $f
    return [list $status $out [string trim $err]]
}

# Writes the device list of the bias generator at sizing P into DIR, less the devices
# named in DROP; returns its path.
proc bias_list {dir p {drop {}}} {
    set d [::distil::bias::devices $p]
    foreach name $drop { dict unset d devices $name }
    set path [file join $dir devices.tcl]
    set f [open $path w]; puts -nonewline $f [::distil::views::devices_text bias $d]; close $f
    return $path
}

proc errlines {err} {
    set n 0
    foreach l [split $err \n] { if {[string match "bias layout: error:*" $l]} { incr n } }
    return $n
}

test layout-bias-magic {the default sizing draws DRC clean with its 14 ports labelled and 77 dummies} -body {
    set dir [scratch layout-bias]
    puts "layout-bias-magic: drawing the bias generator in Magic"
    lassign [magic_bias $dir [bias_list $dir {}]] status out err
    set f [open [file join $dir bias.mag]]; set mag [read $f]; close $f
    set names {}
    foreach {- n} [regexp -all -inline -line {^rlabel metal2 .* (\S+)$} $mag] { lappend names $n }
    set f [open [file join $dir bias.lef]]; set lef [read $f]; close $f
    list $status [llength $names] [regexp -all -line {^\s*PIN \S+$} $lef] \
        [regexp {Magic DRC 0 error areas} $out] [regexp {49 groups in 17 bands, 77 dummies} $out] \
        [file exists [file join $dir bias.gds]]
} -result {0 14 14 1 1 1}

test layout-bias-missing {a missing device list stops Magic with one line} -body {
    set dir [scratch layout-bias-missing]
    lassign [magic_bias $dir [file join $dir nothing.tcl]] status out err
    list $status [errlines $err] [string match "*nothing.tcl is missing*" $err] [file exists [file join $dir bias.mag]]
} -result {1 1 1 0}

test layout-bias-switch {a trim cell without its switch stops Magic} -body {
    set dir [scratch layout-bias-switch]
    lassign [magic_bias $dir [bias_list $dir {} mw40]] status out err
    list $status [errlines $err] [string match "*trim cell mu40 has no switch mw40*" $err]
} -result {1 1 1}

test layout-bias-core-full {a core of 42 stacks overfills its 4 x 9 grid and stops Magic} -body {
    set dir [scratch layout-bias-core]
    lassign [magic_bias $dir [bias_list $dir {core_k 20}]] status out err
    list $status [errlines $err] [string match "*core array holds 42 positions on a grid of 4 x 9*" $err]
} -result {1 1 1}

cleanupTests
