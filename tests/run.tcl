# Unit tests of the project's measurement scripts

package require tcltest
namespace import ::tcltest::*
configure -verbose {} -tmpdir [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir [configure -tmpdir]

set here [file dirname [file normalize [info script]]]
foreach file [lsort [glob [file join $here test_*.tcl]]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
