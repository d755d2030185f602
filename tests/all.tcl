# ============================================================================
# all.tcl              runs every tcltest file under tests/
# ============================================================================

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1
file mkdir [tcltest::configure -tmpdir]
if {[llength $argv]} {
    configure -file $argv
}

# Totals
# The hook runs after each file and once more for the whole run, with
# running totals, so the last call holds the sums.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
