package require tcltest 2.5

::tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# The totals are taken in the hook, because cleanupTests clears them.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::total $numTests(Total)
}

set file_errors [::tcltest::runAllTests]

# A test file that dies, or a run with no tests, counts as a failure.
if {$file_errors && $failed == 0} {
    incr failed
}
if {$total == 0} {
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
