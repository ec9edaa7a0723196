package require tcltest
namespace import tcltest::*

set tests [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $tests] build tests]
configure -testdir $tests -tmpdir [file join [file dirname $tests] build tests] -singleproc 1 {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}
# a file that stops before its tests counts as a failure too
set broken [runAllTests]
exit [expr {$failed > 0 || $broken}]
