package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set scratch [file join $root build tests ngspice]
file delete -force $scratch
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] common.tcl]

set good "Circuit: * deck\n\niref = 1.234e-06\nvr = 6.0e-01\n"

# log reader
test log-1 {a clean log gives its figures} {
    kuntrim::ngspice::read_log $good {iref vr}
} {iref 1.234e-06 vr 6.0e-01}

test log-2 {an error on a deck line fails the log} -body {
    kuntrim::ngspice::read_log "Error on line 3 :\n  x1 a b nosuchmodel\n$good" iref
} -returnCodes error -result {ngspice: Error on line 3 :}

test log-3 {an interrupted run fails the log} -body {
    kuntrim::ngspice::read_log "${good}doAnalyses: TRAN:  Timestep too small\nSimulation interrupted due to error!\n" iref
} -returnCodes error -match glob -result {ngspice: *}

test log-4 {a figure printed twice fails} -body {
    kuntrim::ngspice::read_log "${good}iref = 1.3e-06\n" iref
} -returnCodes error -result {the log prints iref 2 times}

test log-5 {a figure with text after it fails} -body {
    kuntrim::ngspice::read_log "iref = 1.2e-06 A\n" iref
} -returnCodes error -result {the log gives iref as '1.2e-06 A', not a number}

test log-6 {an infinite figure fails} -body {
    kuntrim::ngspice::read_log "iref = inf\n" iref
} -returnCodes error -result {the log gives iref as 'inf', not a number}

test log-7 {a vector named error is no error line} {
    kuntrim::ngspice::read_log "error = 1e-3\niref = 2e-06\n" iref
} {iref 2e-06}

test log-8 {an empty log lacks every figure} -body {
    kuntrim::ngspice::read_log "" iref
} -returnCodes error -result {the log lacks iref}

# the kit's name while a run goes on
test kit-1 {PDK names the kit inside and is restored after} {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    set inside [kuntrim::ngspice::with_kit ihp-sg13g2 {set ::env(PDK)}]
    set after $::env(PDK)
    set ::env(PDK) $saved
    list $inside $after
} {ihp-sg13g2 nokit}

test kit-2 {PDK is restored after a failed script, and unset where it was unset} {
    set saved $::env(PDK)
    unset ::env(PDK)
    set refused [catch {kuntrim::ngspice::with_kit ihp-sg13g2 {error "stopped"}} message]
    set unset [expr {![info exists ::env(PDK)]}]
    set ::env(PDK) $saved
    list $refused $message $unset
} {1 stopped 1}

# one run in a folder
test run-1 {a deck's figures come back, and a refused deck names its log} -body {
    set folder [file join $scratch run]
    kuntrim::ngspice::prepare $folder ihp-sg13g2
    set values [kuntrim::ngspice::with_kit ihp-sg13g2 {
        kuntrim::ngspice::run $folder divider "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n" vb
    }]
    set refused [catch {kuntrim::ngspice::with_kit ihp-sg13g2 {
        kuntrim::ngspice::run $folder broken "* broken\nx1 a b nosuchmodel\n.control\nop\n.endc\n.end\n" {}
    }} message]
    list [format %.4f [dict get $values vb]] $refused [string match "*broken.sp*; see [file join $folder broken.log]" $message]
} -result {0.8000 1 1}

# a transient of the whole block at another step
test step-1 {the startup deck at another step differs only in its tran line} {
    set bench [kuntrim::transient::startup_deck h.spice {n.spice} 44 tran.dat]
    set fine [kuntrim::transient::startup_deck h.spice {n.spice} 44 tran.dat 1e-10]
    list [regexp -line {^tran 4e-9 20e-6 0 4e-9$} $bench] [regexp -line {^tran 1e-10 20e-6 0 1e-10$} $fine] \
        [expr {[regsub -line {^tran .*$} $bench {} a] == 1 && [regsub -line {^tran .*$} $fine {} b] == 1 && $a eq $b}]
} {1 1 1}

test options-1 {every transient of the block carries the one option line} {
    set decks [list [kuntrim::transient::startup_deck h.spice {n.spice} 44 tran.dat] \
        [kuntrim::transient::deck h.spice {n.spice} 44 1e-6 xm1 tran.dat] \
        [kuntrim::sweep::dc_deck h.spice {n.spice} xm1 dc.dat] \
        [kuntrim::jitter::tran_deck h.spice {n.spice} 44 1e-6 {r1 r2 r3} 1e-9 tran.dat]]
    lmap deck $decks {regexp -all -line {^\.option klu reltol=1e-4 rshunt=1e13$} $deck}
} {1 1 1 1}

file delete -force $scratch
cleanupTests
