# ----------------------------------------------------------------------------
# all.tcl    runs every measurement test and prints the count
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
set passed 0

# Count at the end of each test file
# In one process the counts run on from file to file, so the last file's
# figures are the totals.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {[file extension [info script]] ne ".test"} {
        return
    }
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
