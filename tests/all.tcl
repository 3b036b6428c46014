# Run every tcltest file of the project

package require tcltest 2
::tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Keep the running totals, then close with one summary line
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
::tcltest::runAllTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
