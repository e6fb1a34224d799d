# Layout unit tests

package require tcltest 2
namespace import ::tcltest::*

# Run every test file in this folder
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

# Count the results of each file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests

# Report the totals
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
