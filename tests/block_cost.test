package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts block_cost.tcl]

set cases [file join $root tests cases]
set small [viewFile small_block.spice $cases]

# The count written out: inv holds an nmos and a pmos of two fingers (3 transistors,
# 2 instances) and buf two inv and an nmos of three fingers with m=2 (12, 6).
# top holds one inv, one inv with m=2, a pmos of four fingers and one buf, so
# 3 + 6 + 4 + 12 = 25 transistors in 2 + 4 + 1 + 6 = 13 instances. The
# resistor and the capacitor hold none, and unused is never placed.
test count-1 {transistors and instances of a small netlist against the count written out above} {
    block_cost::transistors $small top
} {25 13}

test count-2 {one cell alone} {
    block_cost::transistors $small buf
} {12 6}

test count-3 {an instance of a cell the netlist lacks is refused} -body {
    block_cost::transistors [string map {{N Y INV} {N Y nand2}} $small] top
} -returnCodes error -result {X2 in buf is of nand2, which is neither a subcircuit of the netlist nor a kit device}

test count-4 {a garbled finger count is refused} -body {
    block_cost::transistors [string map {ng=4 ng=4.5} $small] top
} -returnCodes error -result {XBIG gives ng as '4.5', not a whole number}

test count-5 {a missing top cell is refused} -body {
    block_cost::transistors $small trim_osc
} -returnCodes error -result {the netlist has no subcircuit trim_osc}

test count-6 {a subcircuit without .ends is refused} -body {
    block_cost::transistors [regsub {\.ends\s*$} [string trimright $small] {}] top
} -returnCodes error -result {subcircuit unused has no .ends}

# the transient time of the ring bench's log

set log [viewFile ring_run.txt $cases]

test time-1 {the transient analysis time of a log} {
    kuntrim::ngspice::seconds $log "Transient analysis time"
} 1.45046

test time-2 {a log without the time line is refused} -body {
    kuntrim::ngspice::seconds [regsub -line {^Transient analysis time.*$} $log {}] "Transient analysis time"
} -returnCodes error -result {the log lacks the transient analysis time}

test time-3 {a garbled time is refused} -body {
    kuntrim::ngspice::seconds [regsub -line {^(Transient analysis time = )\S+} $log {\11.4x}] "Transient analysis time"
} -returnCodes error -result {unreadable transient analysis time '1.4x'}

# ring periods from transient data, a ring that toggles every 100 ns from 1 us

proc ring_data {stop} {
    set lines {}
    for {set step 0} {$step * 50e-9 <= $stop} {incr step} {
        set time [expr {$step * 50e-9}]
        set rck [expr {$time >= 1e-6 && ($step / 2) % 2 ? 1.2 : 0.0}]
        lappend lines [format "%.9e 0 %.9e 1.2 %.9e %g %.9e -9e-06" $time $time $time $rck $time]
    }
    join $lines \n
}

test periods-1 {rising edges of the ring after EN rises at 2 us} {
    block_cost::ring_periods [ring_data 3.05e-6] 1.2
} 5

test periods-2 {a ring that stops before EN rises is refused} -body {
    block_cost::ring_periods [ring_data 1.9e-6] 1.2
} -returnCodes error -result {the restored ring never rises after EN}

cleanupTests
