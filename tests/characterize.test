package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]
set out [file join $root build tests characterize]
lappend auto_path [file join $root kuntrim lib]
source [file join $root benches seed_rule.tcl]

# a coarse run of the committed small specification, with the shell's PDK
# pointing at another kit, on two workers
proc small_run {} {
    if {![file exists [file join $::out unit_mismatch.tbl]]} {
        file delete -force $::out
        exec env PDK=sky130A {*}$::kuntrim characterize -lut $::out -jobs 2 \
            [file join $::cases small_spec.tcl] 2>@1
    }
    return $::out
}

proc decks {pattern} {
    lsort [glob -nocomplain -directory [file join [small_run] runs] */$pattern]
}

test characterize-1 {the run leaves every table} {
    lsort [lmap path [glob -directory [small_run] *.tbl] {file tail $path}]
} {rppd.tbl sg13_lv_nmos-tt_27.tbl sg13_lv_pmos-tt_27.tbl unit_mismatch.tbl}

test characterize-2 {two workers, one folder each} {
    lsort [lmap path [glob -type d -directory [file join [small_run] runs] *] {file tail $path}]
} {worker1 worker2}

test characterize-3 {each worker's .spiceinit is the kit's with one thread} {
    set kit [viewFile .spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]]
    lmap folder [glob -type d -directory [file join [small_run] runs] *] {
        expr {[viewFile .spiceinit $folder] eq "$kit\nset num_threads=1"}
    }
} {1 1}

test characterize-4 {device decks load the corner's MOS section} {
    lmap path [decks sg13_lv_*.sp] {
        regexp -line {^\.lib cornerMOSlv\.lib mos_tt$} [viewFile $path]
    }
} {1 1}

test characterize-5 {rppd decks load the resistor section} {
    lmap path [decks rppd-*.sp] {
        regexp -line {^\.lib cornerRES\.lib res_(typ|bcs)$} [viewFile $path]
    }
} {1 1}

test characterize-6 {the mismatch deck is seeded before its first draw} -body {
    set path [decks unit_mismatch.sp]
    if {[llength $path] != 1} {
        error "no unit mismatch deck"
    }
    seed_rule [viewFile [lindex $path 0]]
} -result {}

test characterize-7 {the fresh tables equal the committed ones below their generator line} {
    lmap name {sg13_lv_nmos-tt_27.tbl sg13_lv_pmos-tt_27.tbl rppd.tbl} {
        string equal [lrange [split [viewFile $name [small_run]] \n] 1 end] \
            [lrange [split [viewFile $name [file join $::cases lut]] \n] 1 end]
    }
} {1 1 1}

test characterize-8 {the committed tables name their generator} {
    lmap path [lsort [glob -directory [file join $cases lut] *.tbl]] {
        string match "# written by kuntrim characterize tests/cases/small_spec.tcl *" \
            [lindex [split [viewFile $path] \n] 0]
    }
} {1 1 1 1}

test characterize-9 {the four mismatch samples differ} {
    set text [viewFile unit_mismatch.tbl [small_run]]
    regexp -line {^unit_sigma_pct (\S+)$} $text -> sigma
    regexp -line {^count (\S+)$} $text -> count
    list [expr {$count == 4}] [expr {$sigma > 0.1}]
} {1 1}

test characterize-10 {a deck that ngspice refuses fails the run} -body {
    package require kuntrim
    kuntrim::ngspice::run_all [file join $out broken] ihp-sg13g2 1 \
        [list broken "* broken\nx1 a b nosuchmodel\n.control\nop\n.endc\n.end\n"]
} -returnCodes error -match glob -result {ngspice failed: broken*}

test characterize-11 {the log's figures are read, and a missing one fails} -body {
    package require kuntrim
    kuntrim::ngspice::figures "r1 = 2.9e5\nr2 = abc\n" {r1 r2}
} -returnCodes error -result {unreadable r2 'abc'}

test characterize-12 {a figure the log lacks fails} -body {
    package require kuntrim
    kuntrim::ngspice::figures "r1 = 2.9e5\n" {r1 r3}
} -returnCodes error -result {the log lacks r3}

file delete -force $out
cleanupTests
