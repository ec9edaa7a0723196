package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

# the header's supply

proc header {line} {
    return "* header\n.lib cornerMOSlv.lib mos_tt\n$line\n.temp 27\n"
}

test supply-1 {the header's supply is read} {
    kuntrim::header::supply [header {.param vdd=1.2}]
} 1.2

test supply-2 {spaces around the sign and leading zeros are read as decimal} {
    kuntrim::header::supply [header {.param vdd = 01.08}]
} 1.08

foreach {number value} {3 0x1 4 NaN 5 Inf 6 -Inf 7 1e400 8 1.2V 9 {{vdd}}} {
    test supply-$number "a supply of $value is refused, naming it" -body {
        kuntrim::header::supply [header ".param vdd=$value"]
    } -returnCodes error -result "the header's .param vdd '$value' is not a finite decimal number of volts"
}

foreach {number value} {10 0 11 -1.2 12 0.0} {
    test supply-$number "a supply of $value V is refused" -body {
        kuntrim::header::supply [header ".param vdd=$value"]
    } -returnCodes error -result "the header's .param vdd '$value' is not above 0 V"
}

test supply-13 {a header without the supply is refused} -body {
    kuntrim::header::supply [header {.param vss=0}]
} -returnCodes error -result {the header gives no supply as .param vdd}

test supply-14 {the smallest positive supply is taken} {
    kuntrim::header::supply [header {.param vdd=1e-3}]
} 1e-3

cleanupTests
