# Test runner
# Usage: tclsh tests/all.tcl ?PATTERN ...?, where each PATTERN selects test files by name.

set here [file dirname [file normalize [info script]]]

# Read the listed misses
set misses {}
set misses_path [file join $here misses]
if {[file exists $misses_path]} {
    set f [open $misses_path]; set text [read $f]; close $f
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
}

# Select the test files
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set keep {}
    foreach file $files {
        foreach pattern $argv {
            if {[string match $pattern [file tail $file]]} { lappend keep $file; break }
        }
    }
    set files $keep
}
if {![llength $files]} {
    puts "BROKEN: no test file matches [expr {[llength $argv] ? $argv : {*.test}}]"
    puts "tests: 0 passed, 0 failed, 0 skipped"
    exit 1
}

# Run each file in its own tclsh
set tally {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
set passed 0; set skipped 0
set unlisted {}; set listed {}; set broken {}
foreach file $files {
    set name [file tail $file]
    set start [clock milliseconds]
    catch {exec [info nameofexecutable] $file 2>@1} out
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Show what the file printed besides its tally
    set detail {}
    foreach line [split $out \n] {
        if {![regexp $tally $line]} { lappend detail $line }
    }
    set detail [string trim [join $detail \n]]
    if {$detail ne ""} { puts $detail }

    # Count its results
    if {![regexp -line $tally $out -> total file_passed file_skipped file_failed] || $total == 0} {
        lappend broken "$name ran no test or crashed"
        puts "$name: ran no test or crashed ($seconds s)"
        continue
    }
    incr passed $file_passed; incr skipped $file_skipped
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $out]
    set file_listed 0; set file_unlisted 0
    foreach {- test} $failures {
        if {[dict exists $misses $test]} {
            lappend listed $test; incr file_listed
        } else {
            lappend unlisted $test; incr file_unlisted
        }
    }
    if {$file_failed != [llength $failures] / 2} {
        lappend broken "$name counts $file_failed failures but names [expr {[llength $failures] / 2}]"
    }
    set line "$name: $file_passed passed, $file_unlisted failed"
    if {$file_skipped} { append line ", $file_skipped skipped" }
    if {$file_listed} { append line ", $file_listed listed [expr {$file_listed == 1 ? "miss" : "misses"}]" }
    puts "$line ($seconds s)"
}

# Sum up
puts ""
foreach test $listed { puts "listed miss: $test -- [dict get $misses $test]" }
dict for {test reason} $misses {
    if {$test ni $listed} { puts "note: listed miss $test did not fail in this run" }
}
foreach test $unlisted { puts "FAILED: $test" }
foreach entry $broken { puts "BROKEN: $entry" }
puts "listed misses: [llength $listed] (failing cases kept in, counted neither as passed nor as failed)"
puts "tests: $passed passed, [llength $unlisted] failed, $skipped skipped"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
