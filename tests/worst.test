package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

# one procedure, both directions

test worst-1 {the lower of two values, lower first} {
    kuntrim::worst {ss_m40 1.2 ff_125 1.9} lowest
} {ss_m40 1.2}

test worst-2 {the lower of two values, lower second} {
    kuntrim::worst {ff_125 1.9 ss_m40 1.2} lowest
} {ss_m40 1.2}

test worst-3 {the higher of two values, higher first} {
    kuntrim::worst {ff_125 1.9 ss_m40 1.2} highest
} {ff_125 1.9}

test worst-4 {the higher of two values, higher second} {
    kuntrim::worst {ss_m40 1.2 ff_125 1.9} highest
} {ff_125 1.9}

test worst-5 {negative values} {
    kuntrim::worst {a -0.5 b -2.5 c 0.1} lowest
} {b -2.5}

test worst-6 {an unknown direction is refused} -body {
    kuntrim::worst {a 1} largest
} -returnCodes error -match glob -result {*lowest or highest*}

test worst-7 {a value that is not a number is refused} -body {
    kuntrim::worst {a 1 b NaN} highest
} -returnCodes error -match glob -result {*not a number*}

test worst-8 {no values is refused} -body {
    kuntrim::worst {} highest
} -returnCodes error -result {worst: no values}

cleanupTests
