# Unit tests of the project's own scripts
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] nlb_tests_[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -file {test_*.tcl} -singleproc 1 -verbose e

set passed 0
set failed 0
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set ::tcltest::numTests(Passed) 0
    set ::tcltest::numTests(Failed) 0
    source $file
    incr passed $::tcltest::numTests(Passed)
    incr failed $::tcltest::numTests(Failed)
}

file delete -force $scratch

# The runner-independent closing line that CI reads
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
