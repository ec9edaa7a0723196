package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring_cost.tcl]

set log [viewFile ring_run.txt [file join $root tests cases]]

test ring_cost-1 {cpu seconds over the ring periods of a real log} {
    format %.5f [ring_cost $log]
} [format %.5f [expr {1.45046 / 60.349429230}]]

test ring_cost-2 {a log without the transient time is refused} -body {
    ring_cost [regsub -line {^Transient analysis time.*$} $log {}]
} -returnCodes error -match glob -result {*lacks the transient time*}

test ring_cost-3 {a log without the period count is refused} -body {
    ring_cost [regsub -line {^ring_periods.*$} $log {}]
} -returnCodes error -match glob -result {*ring_periods*}

test ring_cost-4 {a garbled figure is refused} -body {
    ring_cost [regsub -line {^(Transient analysis time = )\S+} $log {\1nan1.4}]
} -returnCodes error -match glob -result {*unreadable*}

test ring_cost-5 {a ring just short of one period is refused} -body {
    ring_cost [regsub -line {^(ring_periods = )\S+} $log {\10.99}]
} -returnCodes error -match glob -result {*no cost*}

test ring_cost-5a {one whole period is enough} {
    ring_cost [regsub -line {^(ring_periods = )\S+} $log {\11}]
} 1.45046

test ring_cost-5b {a zero transient time is refused} -body {
    ring_cost [regsub -line {^(Transient analysis time = )\S+} $log {\10}]
} -returnCodes error -match glob -result {*no cost*}

test ring_cost-6 {the script fails on a missing log} -body {
    exec tclsh [file join $root benches ring_cost.tcl] [file join $root tests cases no_such_run.txt]
} -returnCodes error -match glob -result {*ring_cost:*}

test ring_cost-7 {the script prints the figure under its name} {
    exec tclsh [file join $root benches ring_cost.tcl] [file join $root tests cases ring_run.txt]
} {cost_s_per_period = 0.02403}

cleanupTests
