# Test setup
package require tcltest 2
namespace import ::tcltest::*
set ::testdir [file dirname [file normalize [info script]]]
set ::root [file dirname $::testdir]
lappend auto_path [file join $::root lib]
package require distil
# A scratch folder per test file under build/test, emptied first
proc scratch {name} {
    set d [file join $::root build test $name]
    file delete -force $d
    file mkdir $d
    return $d
}
