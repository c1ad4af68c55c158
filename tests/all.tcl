# Runs every tests/*.test file in its own tclsh and sums the results. A failing test
# whose name is in tests/misses (a listed miss, with its reason) is counted and
# printed but does not fail the run; any other failure does, and so does a file that
# crashes or reports no test.
set here [file dirname [file normalize [info script]]]
set misses {}
set mf [file join $here misses]
if {[file exists $mf]} {
    set f [open $mf]; set text [read $f]; close $f
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name why
        dict set misses $name $why
    }
}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set keep {}
    foreach f $files { foreach p $argv { if {[string match $p [file tail $f]]} { lappend keep $f; break } } }
    set files $keep
}
set total 0; set passed 0; set failed 0; set skipped 0
set unlisted {}; set listed {}; set broken {}
foreach f $files {
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        lappend broken [file tail $f]
        continue
    }
    if {$t == 0} { lappend broken [file tail $f]; continue }
    incr total $t; incr passed $p; incr skipped $s
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $out] {
        if {[dict exists $misses $name]} { lappend listed $name } else { lappend unlisted $name }
    }
    if {$fl != [llength [regexp -all -inline -line {^==== \S+ FAILED$} $out]]} {
        lappend broken "[file tail $f] (failure count does not match)"
    }
    incr failed $fl
}
puts ""
foreach name $listed { puts "listed miss: $name -- [dict get $misses $name]" }
dict for {name why} $misses {
    if {$name ni $listed} { puts "note: listed miss $name did not fail in this run" }
}
foreach name $unlisted { puts "FAILED: $name" }
foreach f $broken { puts "BROKEN: $f ran no test or crashed" }
puts "listed misses: [llength $listed] (failing cases kept in, counted neither as passed nor as failed)"
puts "tests: $passed passed, [llength $unlisted] failed, $skipped skipped"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
