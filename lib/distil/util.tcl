# Shared helpers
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
# ENDED, if given, is a command prefix called with the index, exit code and output of
# each command as it ends.
proc ::distil::util::pool {cmds {jobs 0} {ended {}}} {
    if {$jobs <= 0} { set jobs [nproc] }
    variable pool_state
    array unset pool_state
    set pool_state(next) 0; set pool_state(running) 0; set pool_state(done) 0
    set pool_state(n) [llength $cmds]
    set pool_state(cmds) $cmds
    set pool_state(ended) $ended
    if {$pool_state(n) == 0} { return {} }
    for {set i 0} {$i < $jobs && $pool_state(next) < $pool_state(n)} {incr i} { _start }
    while {$pool_state(done) < $pool_state(n)} { vwait ::distil::util::pool_state(done) }
    set out {}
    for {set i 0} {$i < $pool_state(n)} {incr i} { lappend out [list $pool_state(rc,$i) $pool_state(out,$i)] }
    return $out
}

proc ::distil::util::_start {} {
    variable pool_state
    set i $pool_state(next); incr pool_state(next)
    set cmd [lindex $pool_state(cmds) $i]
    set pool_state(out,$i) ""
    if {[catch {open |[concat $cmd [list 2>@1]] r} ch]} {
        set pool_state(rc,$i) 127; set pool_state(out,$i) $ch
        if {$pool_state(ended) ne ""} { {*}$pool_state(ended) $i 127 $ch }
        incr pool_state(done)
        if {$pool_state(next) < $pool_state(n)} { _start }
        return
    }
    fconfigure $ch -blocking 0
    incr pool_state(running)
    fileevent $ch readable [list ::distil::util::_read $ch $i]
}

proc ::distil::util::_read {ch i} {
    variable pool_state
    append pool_state(out,$i) [::read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        append pool_state(out,$i) $msg
    }
    set pool_state(rc,$i) $rc
    incr pool_state(running) -1
    if {$pool_state(ended) ne ""} { {*}$pool_state(ended) $i $rc $pool_state(out,$i) }
    if {$pool_state(next) < $pool_state(n)} { _start }
    incr pool_state(done)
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

# The lines of a SPICE netlist with each continuation line ('+') joined to the line
# before it
proc ::distil::util::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Format a number for a netlist or a table: at most 6 significant digits.
proc ::distil::util::num {x} { return [format %.6g $x] }
