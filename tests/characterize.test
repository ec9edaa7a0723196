package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]
set out [file join $root build tests characterize]
lappend auto_path [file join $root kuntrim lib]
source [file join $root scripts seed_rule.tcl]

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

test characterize-1 {the run leaves every table and the manifest} {
    lsort [lmap path [glob -type f -directory [small_run] *] {file tail $path}]
} {manifest rppd.tbl sg13_lv_nmos-tt_27.tbl sg13_lv_pmos-tt_27.tbl unit_mismatch.tbl}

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

# the lines below the generator line, with the run id masked because it
# names the run
proc masked {name folder} {
    lmap line [lrange [split [viewFile $name $folder] \n] 1 end] {
        regsub {^run \S+$} $line {run ID}
    }
}

test characterize-7 {the fresh tables and manifest equal the committed ones but for the run id} {
    lmap name {sg13_lv_nmos-tt_27.tbl sg13_lv_pmos-tt_27.tbl rppd.tbl manifest} {
        string equal [masked $name [small_run]] [masked $name [file join $::cases lut]]
    }
} {1 1 1 1}

test characterize-8 {the committed tables and manifest name their generator} {
    lmap path [lsort [glob -directory [file join $cases lut] *.tbl manifest]] {
        string match "# written by kuntrim characterize tests/cases/small_spec.tcl *" \
            [lindex [split [viewFile $path] \n] 0]
    }
} {1 1 1 1 1}

# every table holds the run on its second line
proc runs {folder} {
    lmap path [lsort [glob -directory $folder *.tbl manifest]] {
        lindex [split [viewFile $path] \n] 1
    }
}

test characterize-13 {the fresh tables name one run, not the committed tables' run} -body {
    set fresh [lsort -unique [runs [small_run]]]
    set committed [lsort -unique [runs [file join $cases lut]]]
    list [llength $fresh] [llength $committed] [regexp {^run \S+$} [lindex $fresh 0]] \
        [regexp {^run \S+$} [lindex $committed 0]] [expr {$fresh ne $committed}]
} -result {1 1 1 1 1}

test characterize-14 {the run leaves no lock and no folder beside its tables} {
    glob -nocomplain -tails -directory [file dirname [small_run]] [file tail [small_run]]*
} characterize

test characterize-15 {the fresh tables pass the check against their specification} -body {
    package require kuntrim
    kuntrim::lut::forget
    kuntrim::lut::check [kuntrim::spec::load [file join $cases small_spec.tcl]] [small_run]
} -result {}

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
    kuntrim::ngspice::read_log "r1 = 2.9e5\nr2 = abc\n" {r1 r2}
} -returnCodes error -result {the log gives r2 as 'abc', not a number}

test characterize-12 {a figure the log lacks fails} -body {
    package require kuntrim
    kuntrim::ngspice::read_log "r1 = 2.9e5\n" {r1 r3}
} -returnCodes error -result {the log lacks r3}

# the table folder's marker, which no other kind of run may empty

test characterize-16 {the run marks its table folder with the characterize kind} {
    string trim [viewFile .kuntrim-run [small_run]]
} {kind characterize}

test characterize-17 {make unit-mismatch in the table folder is refused and leaves every table} -body {
    set before [lsort [glob -tails -directory [small_run] * .*]]
    set code [catch {exec [auto_execok make] -s -C $root unit-mismatch MISMATCH_DIR=[small_run] 2>@1} output]
    list $code [string match "*was made by kuntrim characterize, not by unit-mismatch*" $output] \
        [expr {[lsort [glob -tails -directory [small_run] * .*]] eq $before}]
} -result {1 1 1}

proc table_folder {name marker files} {
    set folder [file join $::out.folders $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $::cases lut] *] {
        file copy $path $folder
    }
    foreach file $files {
        set channel [open [file join $folder $file] w]
        puts $channel kept
        close $channel
    }
    if {$marker ne ""} {
        set channel [open [file join $folder .kuntrim-run] w]
        puts $channel $marker
        close $channel
    }
    return $folder
}

test characterize-18 {characterize replaces tables under its own marker or an earlier kuntrim's, and no others} -body {
    package require kuntrim
    lmap {name marker files} {
        own {kind characterize} {}
        older {run folder of kuntrim, emptied by the next run} {}
        unmarked {} {}
        own_data {kind characterize} {data.txt}
        older_data {run folder of kuntrim, emptied by the next run} {data.txt}
        unmarked_data {} {data.txt}
        unit {kind unit-mismatch} {}
    } {
        kuntrim::characterize::replaceable [table_folder $name $marker $files]
    }
} -result {1 1 1 0 0 0 0}

test characterize-19 {a refused table folder is named with what stops it, and left whole} -body {
    set folder [table_folder refused {kind characterize} {data.txt}]
    set code [catch {exec {*}$::kuntrim characterize -lut $folder -jobs 1 [file join $cases small_spec.tcl]} output]
    list $code $output [llength [glob -directory $folder * .*]]
} -result [list 1 "kuntrim: the table folder [file join $out.folders refused] holds data.txt, which kuntrim\
    characterize does not write; give a new or an empty folder" 9]

file delete -force $out $out.folders
cleanupTests
