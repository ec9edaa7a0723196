package require tcltest
namespace import tcltest::*

set tests [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $tests] build tests]

# -jobs N runs the files in N children at once, unless -file picks some
set jobs 1
set index [lsearch -exact $argv -jobs]
if {$index >= 0} {
    set jobs [lindex $argv $index+1]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "all.tcl: -jobs '$jobs' is not a whole number of at least 1"
        exit 1
    }
    set argv [lreplace $argv $index $index+1]
}
if {$jobs > 1 && "-file" ni $argv} {
    source [file join $tests runner.tcl]
    set files [lmap path [glob -directory $tests *.test] {file tail $path}]
    exit [runner::run [info script] $files $jobs $argv]
}

configure -testdir $tests -tmpdir [file join [file dirname $tests] build tests] -singleproc 1 {*}$argv
# kept out of the global names, which the test files use freely
namespace eval all {
    variable failed 0
}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::all::failed $numTests(Failed)
}
# a file that stops before its tests counts as a failure too
set broken [runAllTests]
exit [expr {$::all::failed > 0 || $broken}]
