package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set scratch [file join $root build tests folder]
file delete -force $scratch
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] common.tcl]

# a folder in the scratch folder holding the named files, and the marker's text where it is given
proc folder_with {name files {marker ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder $folder.lock
    file mkdir $folder
    foreach file $files {
        write [file join $folder $file] "kept\n"
    }
    if {$marker ne ""} {
        write [file join $folder .kuntrim-run] $marker
    }
    return $folder
}

proc contents {folder} {
    lsort [glob -nocomplain -tails -directory $folder * .*]
}

proc refused {folder kind} {
    list [catch {kuntrim::folder::fresh $folder $kind} message] $message [contents $folder]
}

# a pid that has ended
proc dead_pid {} {
    set pid [exec sh -c {echo $$}]
    if {[file isdirectory /proc/$pid]} {
        error "pid $pid still runs"
    }
    return $pid
}

# which folders a kind may empty

test fresh-1 {a new folder is made and marked with its kind} -body {
    set folder [file join $scratch new]
    file delete -force $folder
    kuntrim::folder::fresh $folder unit-mismatch
    list [contents $folder] [string trim [viewFile .kuntrim-run $folder]]
} -result {{. .. .kuntrim-run} {kind unit-mismatch}}

test fresh-2 {an empty folder is taken and marked} -body {
    set folder [folder_with empty {}]
    kuntrim::folder::fresh $folder dac-mismatch
    list [contents $folder] [string trim [viewFile .kuntrim-run $folder]]
} -result {{. .. .kuntrim-run} {kind dac-mismatch}}

test fresh-3 {a folder of its own kind holding only what that kind writes is emptied} -body {
    set folder [folder_with own {.spiceinit dac_unit.spice unit_mismatch.sp unit_mismatch.log} \
        "kind unit-mismatch\n"]
    kuntrim::folder::fresh $folder unit-mismatch
    contents $folder
} -result {. .. .kuntrim-run}

test fresh-4 {a folder of its own kind that also holds a user's file is refused and left whole} -body {
    refused [folder_with own_data {data.txt unit_mismatch.log} "kind unit-mismatch\n"] unit-mismatch
} -result [list 1 "the run folder [file join $scratch own_data] holds data.txt, which kuntrim unit-mismatch\
    does not write; give a new or an empty folder" {. .. .kuntrim-run data.txt unit_mismatch.log}]

test fresh-5 {a name just past a pattern of the kind is refused} -body {
    refused [folder_with past {unit_mismatch.log.1} "kind unit-mismatch\n"] unit-mismatch
} -result [list 1 "the run folder [file join $scratch past] holds unit_mismatch.log.1, which kuntrim\
    unit-mismatch does not write; give a new or an empty folder" {. .. .kuntrim-run unit_mismatch.log.1}]

test fresh-6 {the lookup tables' folder is refused by a mismatch run and left whole} -body {
    refused [folder_with lut {manifest rppd.tbl} "kind characterize\n"] unit-mismatch
} -result [list 1 "the run folder [file join $scratch lut] was made by kuntrim characterize, not by\
    unit-mismatch; give a new or an empty folder" {. .. .kuntrim-run manifest rppd.tbl}]

test fresh-7 {a unit-mismatch folder is refused by a dac-mismatch run, and the other way round} -body {
    set unit [folder_with unit_run {unit_mismatch.log} "kind unit-mismatch\n"]
    set dac [folder_with dac_run {dac_mismatch.log} "kind dac-mismatch\n"]
    list [lindex [refused $unit dac-mismatch] 1] [lindex [refused $dac unit-mismatch] 1] \
        [contents $unit] [contents $dac]
} -result [list "the run folder [file join $scratch unit_run] was made by kuntrim unit-mismatch, not by\
    dac-mismatch; give a new or an empty folder" "the run folder [file join $scratch dac_run] was made by\
    kuntrim dac-mismatch, not by unit-mismatch; give a new or an empty folder" \
    {. .. .kuntrim-run unit_mismatch.log} {. .. .kuntrim-run dac_mismatch.log}]

test fresh-8 {a folder without a marker is refused, naming its first file} -body {
    refused [folder_with unmarked {results.txt data.txt}] bench
} -result [list 1 "the run folder [file join $scratch unmarked] holds files that no kuntrim run wrote,\
    among them data.txt; give a new or an empty folder" {. .. data.txt results.txt}]

test fresh-9 {a marker of an earlier kuntrim, which names no kind, is refused} -body {
    refused [folder_with older {manifest rppd.tbl} "run folder of kuntrim, emptied by the next run\n"] \
        characterize
} -result [list 1 "the run folder [file join $scratch older] holds a .kuntrim-run that names no kind of\
    run; give a new or an empty folder" {. .. .kuntrim-run manifest rppd.tbl}]

test fresh-10 {a garbled marker and a marker of an unknown kind are refused} -body {
    set garbled [folder_with garbled {unit_mismatch.log} "kind unit-mismatch extra\n"]
    set unknown [folder_with unknown {unit_mismatch.log} "kind unit_mismatch\n"]
    list [lindex [refused $garbled unit-mismatch] 1] [lindex [refused $unknown unit-mismatch] 1]
} -result [list "the run folder [file join $scratch garbled] holds a .kuntrim-run that names no kind of\
    run; give a new or an empty folder" "the run folder [file join $scratch unknown] holds a .kuntrim-run\
    that names no kind of run; give a new or an empty folder"]

test fresh-11 {a file given as the folder is refused and kept} -body {
    set folder [folder_with file {notes.txt}]
    list [catch {kuntrim::folder::fresh [file join $folder notes.txt] bench} message] $message \
        [viewFile notes.txt $folder]
} -result [list 1 "the run folder [file join $scratch file notes.txt] is not a folder; give a new or an\
    empty folder" kept]

test fresh-12 {a call without a kind fails and leaves the folder} -body {
    set folder [folder_with no_kind {unit_mismatch.log} "kind unit-mismatch\n"]
    list [catch {kuntrim::folder::fresh $folder} message] $message [contents $folder]
} -result {1 {wrong # args: should be "kuntrim::folder::fresh path kind"} {. .. .kuntrim-run unit_mismatch.log}}

test fresh-13 {an unknown kind fails and leaves the folder} -body {
    set folder [folder_with bad_kind {unit_mismatch.log} "kind unit-mismatch\n"]
    list [catch {kuntrim::folder::fresh $folder unit} message] $message [contents $folder]
} -result {1 {kuntrim knows no kind of run folder 'unit', only characterize, size, ngspice, bench,\
    unit-mismatch, dac-mismatch} {. .. .kuntrim-run unit_mismatch.log}}

test fresh-14 {each kind takes the entries it writes, and a folder of the size runs} -body {
    set folder [folder_with sized {bias_ref.spice dac.spice} "kind size\n"]
    file mkdir [file join $folder runs worker1]
    kuntrim::folder::fresh $folder size
    set lut [folder_with tables {manifest manifest.part rppd.tbl rppd.tbl.part} "kind characterize\n"]
    file mkdir [file join $lut runs]
    kuntrim::folder::fresh $lut characterize
    set bench [folder_with bench {.spiceinit header.spice tran.sp tran.log tran.dat} "kind bench\n"]
    kuntrim::folder::fresh $bench bench
    set workers [folder_with workers {} "kind ngspice\n"]
    file mkdir [file join $workers worker1] [file join $workers worker12]
    kuntrim::folder::fresh $workers ngspice
    lmap path [list $folder $lut $bench $workers] {contents $path}
} -result {{. .. .kuntrim-run} {. .. .kuntrim-run} {. .. .kuntrim-run} {. .. .kuntrim-run}}

test fresh-15 {a size folder with the tables of characterize beside its runs is refused} -body {
    lindex [refused [folder_with sized_tables {bias_ref.spice rppd.tbl} "kind size\n"] size] 1
} -result "the run folder [file join $scratch sized_tables] holds rppd.tbl, which kuntrim size does not write;\
    give a new or an empty folder"

# the lock beside a run folder

test lock-1 {the lock names the run's pid, start, host and kind, and unlock removes it} -body {
    set folder [file join $scratch own_lock]
    file delete -force $folder.lock
    set path [kuntrim::folder::lock $folder unit-mismatch]
    set owner [kuntrim::folder::owner $path]
    set state [kuntrim::folder::running $owner]
    kuntrim::folder::unlock $path
    list [expr {$owner eq [kuntrim::folder::identity unit-mismatch]}] [dict get $owner kind] $state \
        [file exists $path]
} -result {1 unit-mismatch 1 0}

set dead [dead_pid]
test lock-2 {a lock whose pid no longer runs is taken over, and the run says so} -body {
    set folder [file join $scratch stale]
    write $folder.lock "pid $dead start 1 host [info hostname] kind unit-mismatch\n"
    set script [list lappend auto_path [file join $root kuntrim lib]]
    append script "\npackage require kuntrim\nputs \[kuntrim::folder::lock [list $folder] unit-mismatch\]\n"
    set output [exec [info nameofexecutable] << $script]
    list $output [dict get [kuntrim::folder::owner $folder.lock] kind] \
        [expr {[dict get [kuntrim::folder::owner $folder.lock] pid] != $dead}]
} -cleanup {
    file delete $folder.lock
} -result [list "unit-mismatch: took over [file join $scratch stale.lock] from pid $dead, which no longer runs\n[file join $scratch stale.lock]" unit-mismatch 1]

foreach {number text what} {
    3 "" {an empty lock}
    4 "1\n" {a bare pid}
    5 "pid 12x start 5 host HOST kind unit-mismatch\n" {a garbled pid}
    6 "pid 1 start 5 host HOST\n" {a lock without a kind}
    7 "pid 1 start 5 host HOST kind unit\n" {a lock of an unknown kind}
    8 "pid 1 start 5 host HOST kind unit-mismatch \{\n" {a lock that is no list}
} {
    test lock-$number "$what is refused, with how to clear it, and left" -body {
        set folder [file join $scratch garbled_$number]
        set path [write $folder.lock [string map [list HOST [info hostname]] $text]]
        list [catch {kuntrim::folder::lock $folder unit-mismatch} message] $message [viewFile $path]
    } -cleanup {
        file delete $path
    } -result [list 1 "the lock [file join $scratch garbled_$number.lock] names no run of kuntrim unit-mismatch;\
        remove [file join $scratch garbled_$number.lock] if no kuntrim unit-mismatch runs on\
        [file join $scratch garbled_$number]" [string trimright [string map [list HOST [info hostname]] $text] \n]]
}

test lock-9 {a lock of another host is refused} -body {
    set folder [file join $scratch other_host]
    write $folder.lock "pid 1 start 5 host nohost kind dac-mismatch\n"
    kuntrim::folder::lock $folder dac-mismatch
} -cleanup {
    file delete $folder.lock
} -returnCodes error -result "the lock [file join $scratch other_host.lock] names pid 1 on nohost, which this\
    host can't tell is running; remove [file join $scratch other_host.lock] if no kuntrim dac-mismatch\
    runs on [file join $scratch other_host]"

test lock-10 {a live holder is named by its own kind, pid and host} -body {
    set folder [file join $scratch held]
    file delete -force $folder.lock
    set script [list lappend auto_path [file join $root kuntrim lib]]
    append script "\npackage require kuntrim\nkuntrim::folder::lock [list $folder] characterize\nputs held\n"
    append script "flush stdout\ngets stdin\n"
    set holder [open |[list [info nameofexecutable] [write [file join $scratch holder.tcl] $script]] r+]
    gets $holder
    set owner [pid $holder]
    set code [catch {kuntrim::folder::lock $folder unit-mismatch} message]
    set kept [file exists $folder.lock]
    puts $holder done
    close $holder
    list $code [string equal $message "kuntrim characterize with pid $owner on [info hostname] holds\
        $folder.lock; wait for it to end, or remove $folder.lock if no kuntrim characterize runs on $folder"] $kept
} -cleanup {
    file delete -force $folder.lock
} -result {1 1 1}

test lock-11 {a lock naming a live pid that started at another time is taken over} -body {
    set folder [file join $scratch reused]
    set start [kuntrim::folder::started 1]
    if {$start eq ""} {
        error "/proc gives no start of pid 1"
    }
    write $folder.lock "pid 1 start [expr {$start + 1}] host [info hostname] kind bench\n"
    set path [kuntrim::folder::lock $folder bench]
    set owner [kuntrim::folder::owner $path]
    kuntrim::folder::unlock $path
    list [expr {[dict get $owner pid] == [pid]}] [file exists $path]
} -result {1 0}

test lock-12 {unlock leaves a lock that another run holds} -body {
    set folder [file join $scratch not_ours]
    set path [write $folder.lock "pid 1 start 5 host [info hostname] kind bench\n"]
    kuntrim::folder::unlock $path
    file exists $path
} -cleanup {
    file delete $path
} -result 1

# a run held in its folder

test hold-1 {the script runs in a fresh folder under the lock, and the lock goes after it} -body {
    set folder [folder_with held_run {unit_mismatch.log} "kind unit-mismatch\n"]
    kuntrim::folder::hold $folder unit-mismatch {
        set inside [list [contents $folder] [dict get [kuntrim::folder::owner $folder.lock] pid]]
    }
    list $inside [file exists $folder.lock]
} -result [list [list {. .. .kuntrim-run} [pid]] 0]

test hold-2 {a failing script leaves no lock} -body {
    set folder [file join $scratch held_failure]
    file delete -force $folder
    list [catch {kuntrim::folder::hold $folder bench {error "the deck failed"}} message] $message \
        [file exists $folder.lock]
} -result {1 {the deck failed} 0}

test hold-3 {a folder of other files is refused before any lock is taken} -body {
    set folder [folder_with held_foreign {data.txt}]
    list [catch {kuntrim::folder::hold $folder bench {set ran 1}} message] $message [file exists $folder.lock] \
        [info exists ran] [contents $folder]
} -result [list 1 "the run folder [file join $scratch held_foreign] holds files that no kuntrim run wrote,\
    among them data.txt; give a new or an empty folder" 0 0 {. .. data.txt}]

test hold-4 {a held folder is refused and left as it is} -body {
    set folder [folder_with held_busy {unit_mismatch.log} "kind unit-mismatch\n"]
    write $folder.lock "pid 1 start [kuntrim::folder::started 1] host [info hostname] kind unit-mismatch\n"
    list [catch {kuntrim::folder::hold $folder unit-mismatch {set ran 1}} message] $message \
        [info exists ran] [contents $folder]
} -cleanup {
    file delete $folder.lock
} -result [list 1 "kuntrim unit-mismatch with pid 1 on [info hostname] holds [file join $scratch held_busy.lock];\
    wait for it to end, or remove [file join $scratch held_busy.lock] if no kuntrim unit-mismatch runs on\
    [file join $scratch held_busy]" 0 {. .. .kuntrim-run unit_mismatch.log}]

# the runs that take a folder's lock

set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]

proc live_lock {folder kind} {
    write $folder.lock "pid 1 start [kuntrim::folder::started 1] host [info hostname] kind $kind\n"
}

test held-1 {a run of the startup deck is refused while another holds its folder} -body {
    set folder [file join $scratch fine_busy]
    file delete -force $folder
    live_lock $folder bench
    set header [kuntrim::header::recorded]
    list [catch {kuntrim::transient::startup_run $folder $header [file join $root build netlist trim_osc.spice] 44 4e-9} message] \
        [string match "kuntrim bench with pid 1 on [info hostname] holds $folder.lock;*" $message] [file exists $folder]
} -cleanup {
    file delete $folder.lock
} -result {1 1 0}

test held-2 {kuntrim size is refused before its sweeps while another sizing holds its runs folder} -body {
    set xschem [file join $scratch size_xschem]
    file delete -force $xschem
    file mkdir $xschem
    foreach path [glob [file join $root xschem *.sch] [file join $root xschem *.sym]] {
        file copy $path $xschem
    }
    set runs [file join $scratch size_runs]
    live_lock $runs size
    set caught [catch {exec {*}$kuntrim size -jobs 1 -runs $runs -xschem $xschem \
        -sizes [file join $scratch size_sizes.tcl] [file join $root spec trim_osc.tcl] 2>@1} message]
    list $caught [string match "kuntrim: kuntrim size with pid 1 on [info hostname] holds $runs.lock;*" $message] \
        [regexp -line {^size: } $message] [file exists [file join $scratch size_sizes.tcl]]
} -cleanup {
    file delete $runs.lock
} -result {1 1 0 0}

test held-3 {make jitter-floor's script is refused while another run holds its folder} -body {
    set folder [file join $root build jitter_floor]
    if {[file exists $folder.lock]} {
        error "$folder.lock exists; a jitter-floor run may be going on"
    }
    live_lock $folder bench
    set caught [catch {exec [info nameofexecutable] [file join $root scripts jitter_floor.tcl]} message]
    list $caught [string match "jitter-floor: kuntrim bench with pid 1 on [info hostname] holds $folder.lock;*" $message]
} -cleanup {
    file delete $folder.lock
} -result {1 1}

file delete -force $scratch
cleanupTests
