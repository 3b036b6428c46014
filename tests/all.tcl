# Run every tcltest file of the project

package require tcltest 2
# Keep the suites' scratch files out of the tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] chep-tests-[pid]]
file mkdir $scratch
::tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv

# Keep the running totals, then close with one summary line
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
::tcltest::runAllTests
file delete -force $scratch
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
