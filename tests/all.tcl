package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here work]
configure -testdir $here -file *.test -tmpdir [file join $here work] -singleproc 1 {*}$argv

# runAllTests leaves the exit code at zero, so the totals of its last report are kept
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(passed) $numTests(Passed)
    set ::totals(failed) $numTests(Failed)
    set ::totals(skipped) $numTests(Skipped)
}
array set totals {passed 0 failed 0 skipped 0}

# runAllTests returns 1 when a test failed or a test file stopped with an error outside any test
set troubled [runAllTests]

puts "$totals(passed) passed, $totals(failed) failed, $totals(skipped) skipped"
if {$troubled && !$totals(failed)} {
    puts "a test file stopped with an error outside its tests"
}
exit [expr {$totals(failed) > 0 || $troubled}]
