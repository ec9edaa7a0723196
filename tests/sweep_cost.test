package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sweep_cost.tcl]

test dc-time-1 {the analysis time of the log} {
    kuntrim::ngspice::seconds "No. of Data Rows : 128\nTotal analysis time (seconds) = 7.12915\n" "Total analysis time (seconds)"
} 7.12915

test dc-time-2 {a log without the analysis time is refused} -body {
    kuntrim::ngspice::seconds "No. of Data Rows : 128\n" "Total analysis time (seconds)"
} -returnCodes error -result {the log lacks the total analysis time (seconds)}

test dc-time-3 {a log with two analysis times is refused} -body {
    kuntrim::ngspice::seconds "Total analysis time (seconds) = 7.1\nTotal analysis time (seconds) = 7.2\n" \
        "Total analysis time (seconds)"
} -returnCodes error -result {the log gives the total analysis time (seconds) 2 times}

test dc-time-4 {a garbled analysis time is refused} -body {
    kuntrim::ngspice::seconds "Total analysis time (seconds) = 7.1s\n" "Total analysis time (seconds)"
} -returnCodes error -result {unreadable total analysis time (seconds) '7.1s'}

# six signals of the sweep's transient, RCK rising at 1 and 3
proc sweep_data {rck} {
    set lines {}
    foreach time {0 1 2 3 4} level $rck {
        lappend lines [join [lrepeat 6 "$time 0"]]
        lset lines end [string map [list "$time 0 $time 0 $time 0" "$time 0 $time 0 $time $level"] [lindex $lines end]]
    }
    join $lines \n
}

test rings-1 {rising crossings of RCK from the first time point} {
    sweep_cost::ring_periods [sweep_data {0 1.2 0 1.2 0}] 1.2
} 2

test rings-2 {a ring that never rises is refused} -body {
    sweep_cost::ring_periods [sweep_data {0 0 0 0 0}] 1.2
} -returnCodes error -result {the restored ring never rises}

test rusage-1 {the resource report goes before .endc, and a deck without it is refused} -body {
    list [regexp -line {^rusage trantime\n\.endc$} [sweep_cost::with_rusage "tran 1 2\n.endc\n.end\n" trantime]] \
        [regexp -line {^rusage\n\.endc$} [sweep_cost::with_rusage "dc v 0 1 1\n.endc\n" ""]] \
        [catch {sweep_cost::with_rusage "tran 1 2\n.end\n" trantime} message] $message
} -result {1 1 1 {the deck has no .endc}}

cleanupTests
