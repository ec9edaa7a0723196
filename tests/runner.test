package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] runner.tcl]

set line "all.tcl:\tTotal\t12\tPassed\t11\tSkipped\t0\tFailed\t1\n"
set clean "all.tcl:\tTotal\t12\tPassed\t12\tSkipped\t0\tFailed\t0\n"

test order-1 {the slow files come first in their own order, the rest by name} {
    runner::order {b.test size.test a.test delay.test clock_fine.test}
} {size.test clock_fine.test delay.test a.test b.test}

test order-2 {the order does not follow the order given} {
    runner::order {delay.test a.test clock_fine.test b.test size.test}
} {size.test clock_fine.test delay.test a.test b.test}

test totals-1 {the counts of the totals line} {
    runner::totals "some.test\n$line"
} {total 12 passed 11 skipped 0 failed 1}

test totals-2 {the last totals line counts} {
    runner::totals "$clean$line"
} {total 12 passed 11 skipped 0 failed 1}

test totals-3 {a run without totals fails} -body {
    runner::totals "some.test\nTest file error: no such file\n"
} -returnCodes error -result {the run prints no line of totals}

test totals-4 {totals that do not add up fail} -body {
    runner::totals "all.tcl:\tTotal\t12\tPassed\t12\tSkipped\t0\tFailed\t1\n"
} -returnCodes error -result {the totals do not add up: 12 against 12 + 0 + 1}

test verdict-1 {a clean run passes} {
    lindex [runner::verdict a.test $clean 0] 1
} {}

test verdict-2 {a failed test fails the file} {
    lindex [runner::verdict a.test $line 1] 1
} {a.test: 1 failed}

test verdict-3 {a non-zero exit without a failed test fails the file} {
    lindex [runner::verdict a.test $clean 1] 1
} {a.test: exited with status 1}

test verdict-4 {a child that prints no totals fails the file} {
    lindex [runner::verdict a.test "crashed\n" 0] 1
} {a.test: the run prints no line of totals}

cleanupTests
