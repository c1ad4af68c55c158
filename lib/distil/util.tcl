# Shared helpers: the kit's location, ngspice runs with one thread each, a job pool
# that spreads runs over the cores, and the reader of "name = value" lines.
namespace eval ::distil::util {
    namespace export *
}

# The kit must be one installed under PDK_ROOT; any other name (nokit in the tests)
# stops with one line naming it.
proc ::distil::util::kit_path {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set, so no kit can be found"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {$kit ne "sky130A" || ![file isdirectory [file join $path libs.tech combined]]} {
        error "kit: '$kit' is not a kit on this machine (only sky130A under $::env(PDK_ROOT) serves this tool)"
    }
    return $path
}

proc ::distil::util::nproc {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} { return 2 }
    return $n
}

proc ::distil::util::mkdir {dir} { file mkdir $dir; return $dir }

proc ::distil::util::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc ::distil::util::read {path} {
    if {![file readable $path]} { error "file: $path is missing or unreadable" }
    set f [open $path r]
    set text [::read $f]
    close $f
    return $text
}

# The start-up file that every ngspice run of the project uses: one thread, the
# kit's HSPICE-compatible parameter handling. Signoff writes the same lines.
proc ::distil::util::spiceinit_dir {} {
    set dir [file join $::distil::root build spiceinit]
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    set path [file join $dir .spiceinit]
    if {![file exists $path] || [read $path] ne $text} { write $path $text }
    return $dir
}

# The shell command that runs one deck in batch; its output goes to log.
proc ::distil::util::ngspice_cmd {deck log} {
    set init [spiceinit_dir]
    return [list env SPICE_USERINIT_DIR=$init OMP_NUM_THREADS=1 ngspice -b $deck -o $log]
}

# Lines of an ngspice log that make its results worthless. Tcl's regexp has no \b
# word boundary (it is a backspace there), so the word end is \y.
proc ::distil::util::spice_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y(?!\s*=)|simulation interrupted|simulation\(s\) aborted|timestep too small|no such vector|singular matrix|could not find a valid modelname|unable to open|too (few|many) parameters for subcircuit|^undefined parameter|^\s*warning:.*(can't find|not found)} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Run one deck now and return its log text. A missing deck or log, an error line in
# the log, or a non-zero exit stops with one line.
proc ::distil::util::ngspice {deck {log ""}} {
    if {$log eq ""} { set log [file rootname $deck].log }
    if {![file exists $deck]} { error "ngspice: deck $deck is missing" }
    file delete $log
    set rc [catch {exec {*}[ngspice_cmd $deck $log] 2>@1} out]
    if {![file exists $log]} { error "ngspice: no log from $deck ([lindex [split [string trim $out] \n] 0])" }
    set text [read $log]
    set bad [spice_errors $text]
    if {[llength $bad]} { error "ngspice: [file tail $deck]: [lindex $bad 0]" }
    if {$rc} { error "ngspice: [file tail $deck]: ngspice exited with an error and no error line in [file tail $log]" }
    return $text
}

# Run shell commands (each a list) at most $jobs at once. Returns a list of
# {exit-code output} in the order given; the caller decides what a failure means.
proc ::distil::util::pool {cmds {jobs 0}} {
    if {$jobs <= 0} { set jobs [nproc] }
    variable P
    array unset P
    set P(next) 0; set P(running) 0; set P(done) 0
    set P(n) [llength $cmds]
    set P(cmds) $cmds
    if {$P(n) == 0} { return {} }
    for {set i 0} {$i < $jobs && $P(next) < $P(n)} {incr i} { _start }
    while {$P(done) < $P(n)} { vwait ::distil::util::P(done) }
    set out {}
    for {set i 0} {$i < $P(n)} {incr i} { lappend out [list $P(rc,$i) $P(out,$i)] }
    return $out
}

proc ::distil::util::_start {} {
    variable P
    set i $P(next); incr P(next)
    set cmd [lindex $P(cmds) $i]
    set P(out,$i) ""
    if {[catch {open |[concat $cmd [list 2>@1]] r} ch]} {
        set P(rc,$i) 127; set P(out,$i) $ch; incr P(done)
        if {$P(next) < $P(n)} { _start }
        return
    }
    fconfigure $ch -blocking 0
    incr P(running)
    fileevent $ch readable [list ::distil::util::_read $ch $i]
}

proc ::distil::util::_read {ch i} {
    variable P
    append P(out,$i) [::read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        append P(out,$i) $msg
    }
    set P(rc,$i) $rc
    incr P(running) -1
    if {$P(next) < $P(n)} { _start }
    incr P(done)
}

# "name = value" lines (as .control print/echo and .meas write them) into a dict.
# A name printed twice keeps the last value; a value that is not a number is an error.
proc ::distil::util::values {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "values: '$name' has no number: [string trim $line]"
            }
            dict set d [string tolower $name] $value
        }
    }
    return $d
}

# Format a number for a netlist or a table: at most 6 significant digits.
proc ::distil::util::num {x} { return [format %.6g $x] }
