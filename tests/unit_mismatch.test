package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set make [auto_execok make]
source [file join $root benches unit_mismatch.tcl]

set log [viewFile unit_mismatch_run.txt [file join $root tests cases]]

proc with_figure {name value} {
    regsub -line "^($name = )\\S+" $::log "\\1$value"
}

# figures of the log

test mismatch-1 {the four figures of a real log} {
    mismatch_figures $log
} {count 2.000000e+02 unit_na 4.001752e+01 unit_sigma_pct 1.175392e+00 gm_over_id 1.136557e+01}

test mismatch-2 {a spread just under 0.1 % is refused as one repeated draw} -body {
    mismatch_figures [with_figure unit_sigma_pct 0.0999]
} -returnCodes error -match glob -result {*repeat one draw*}

test mismatch-3 {a spread just over 0.1 % is read} {
    dict get [mismatch_figures [with_figure unit_sigma_pct 0.1001]] unit_sigma_pct
} 0.1001

test mismatch-4 {a log without a figure is refused} -body {
    mismatch_figures [regsub -line {^gm_over_id = .*$} $log {}]
} -returnCodes error -match glob -result {*lacks gm_over_id*}

test mismatch-5 {a garbled figure is refused} -body {
    mismatch_figures [with_figure unit_na nan4.0]
} -returnCodes error -match glob -result {*unreadable unit_na*}

test mismatch-6 {one sample gives no spread} -body {
    mismatch_figures [with_figure count 1]
} -returnCodes error -match glob -result {*no spread*}

# comparison of two runs

test mismatch-7 {equal runs pass} {
    mismatch_same [mismatch_figures $log] [mismatch_figures $log]
} {}

test mismatch-8 {a run with the lower spread first is refused} -body {
    mismatch_same [mismatch_figures [with_figure unit_sigma_pct 1.168]] [mismatch_figures $log]
} -returnCodes error -match glob -result {*unit_sigma_pct 1.168 against 1.175392e+00*}

test mismatch-9 {a run with the higher spread first is refused} -body {
    mismatch_same [mismatch_figures $log] [mismatch_figures [with_figure unit_sigma_pct 1.168]]
} -returnCodes error -match glob -result {*unit_sigma_pct 1.175392e+00 against 1.168*}

test mismatch-10 {the script fails on a missing log} -body {
    exec tclsh [file join $root benches unit_mismatch.tcl] [file join $root tests cases no_such_run.txt]
} -returnCodes error -match glob -result {*unit_mismatch:*}

# the bench itself, two runs in folders of their own

test mismatch-11 {two runs of make unit-mismatch print the same figures} -body {
    set runs {}
    foreach folder {mismatch_a mismatch_b} {
        exec $make -s -C $root unit-mismatch MISMATCH_DIR=build/tests/$folder 2>@1
        lappend runs [mismatch_figures [viewFile unit_mismatch.log [file join $root build tests $folder]]]
    }
    mismatch_same {*}$runs
} -result {}

test mismatch-12 {the bench seeded with .option seed is refused} -body {
    set copy [file join $root build tests option_seed]
    file delete -force $copy
    file mkdir $copy
    foreach name {Makefile benches kuntrim xschem} {
        file copy [file join $root $name] $copy
    }
    exec patch -s -d $copy -p1 < [file join $root tests faults option_seed.patch]
    exec $make -s -C $copy unit-mismatch 2>@1
} -returnCodes error -match glob -result {*samples repeat one draw*}

# sigma(I)/I from the kit's mismatch parameters of sg13_lv_pmos for a 0.5/15 um unit
proc hand_sigma_pct {gm_over_id} {
    set area [expr {0.5 * 15}]
    set threshold [expr {$gm_over_id * 2.2e-3 / sqrt($area)}]
    set mobility [expr {0.0033 / sqrt($area)}]
    set width [expr {4e-9 / 0.5e-6}]
    set length [expr {2e-9 / 15e-6}]
    expr {100 * sqrt($threshold**2 + $mobility**2 + $width**2 + $length**2)}
}

test mismatch-13 {the run against the hand calculation: 40 nA within 1 %, sigma within 15 %} -body {
    set run [lindex $runs 0]
    set hand [hand_sigma_pct [dict get $run gm_over_id]]
    list [expr {abs([dict get $run unit_na] / 40.0 - 1) < 0.01}] \
        [expr {abs([dict get $run unit_sigma_pct] / $hand - 1) < 0.15}]
} -result {1 1}

test mismatch-14 {the hand calculation gives 1.22 % at the gm/ID of the run} {
    format %.2f [hand_sigma_pct 11.366]
} 1.22

foreach folder {mismatch_a mismatch_b option_seed} {
    file delete -force [file join $root build tests $folder]
}

cleanupTests
