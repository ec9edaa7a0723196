package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seed_rule.tcl]

set deck [viewFile unit_mismatch.sp [file join $root scripts]]

test seed-1 {the unit mismatch bench keeps the rule} {
    seed_rule $deck
} {}

test seed-2 {a deck without mismatch sections needs no seed} {
    seed_rule [viewFile ring.sp [file join $root benches]]
} {}

test seed-3 {set rndseed is refused} -body {
    seed_rule [string map [list "setseed 7\nreset" "set rndseed=7"] $deck]
} -returnCodes error -match glob -result {*set rndseed=7*}

test seed-4 {.option seed is refused} -body {
    seed_rule [string map [list "vout out 0 0.6" "vout out 0 0.6\n.option seed=7"] $deck]
} -returnCodes error -match glob -result {*.option seed=7*}

test seed-5 {setseed without reset is refused} -body {
    seed_rule [string map [list "setseed 7\nreset" "setseed 7"] $deck]
} -returnCodes error -match glob -result {*must open with*}

test seed-6 {reset before setseed is refused} -body {
    seed_rule [string map [list "setseed 7\nreset" "reset\nsetseed 7"] $deck]
} -returnCodes error -match glob -result {*must open with*}

test seed-7 {a seed after the first analysis is refused} -body {
    seed_rule [string map [list "setseed 7\nreset" "op\nsetseed 7\nreset"] $deck]
} -returnCodes error -match glob -result {*must open with*}

test seed-8 {a mismatch deck without a control block is refused} -body {
    seed_rule [regsub {\.control.*\.endc} $deck {.op}]
} -returnCodes error -match glob -result {*no .control block*}

test seed-9 {every deck under benches/ and scripts/ keeps the rule} -body {
    exec tclsh [file join $root scripts seed_rule.tcl] {*}[glob [file join $root benches *.sp] [file join $root scripts *.sp] \
        [file join $root scripts study *.sp]]
} -result {}

test seed-10 {the script fails on a missing deck} -body {
    exec tclsh [file join $root scripts seed_rule.tcl] [file join $root benches no_such_deck.sp]
} -returnCodes error -match glob -result {*seed_rule:*}

cleanupTests
