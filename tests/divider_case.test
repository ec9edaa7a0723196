package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts divider_case.tcl]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set scratch [file join $root build tests divider_case]
file delete -force $scratch
file mkdir $scratch

# the script sourced by another tclsh, with each simulation reported and refused
test source-1 {sourcing the script runs no simulation} -body {
    set child [file join $scratch child.tcl]
    kuntrim::ngspice::write_file $child [join [list \
        [list lappend auto_path [file join $root kuntrim lib]] \
        "package require kuntrim" \
        {proc kuntrim::ngspice::simulate {folder name args} {puts "simulated $name"; error "no simulation here"}} \
        [list source $script] \
        {puts "thin [llength [info commands divider_case::thin]]"}] \n]\n
    list [catch {exec [info nameofexecutable] $child 2>@1} message] $message
} -result {0 {thin 1}}

# A simulation from the script fails the file here, rather than writing the
# committed runs under tests/cases/clock.
rename kuntrim::ngspice::simulate real_simulate
proc kuntrim::ngspice::simulate {args} {
    error "scripts/divider_case.tcl ran a simulation when sourced"
}
try {
    source $script
} finally {
    rename kuntrim::ngspice::simulate {}
    rename real_simulate kuntrim::ngspice::simulate
}

set vdd 1.2

# transient data as the startup deck's wrdata writes it, CLK, CLKB, RCK and
# i(vdd) on a 1 ns grid. Each signal starts at its value in starts and takes
# each value of its changes from the given line on.
proc samples {count changes} {
    set starts {clk 0.0 clkb 1.2 rck 0.0}
    set lines {}
    for {set line 0} {$line < $count} {incr line} {
        foreach {signal from value} $changes {
            if {$line == $from} {
                dict set starts $signal $value
            }
        }
        set time [expr {$line * 1e-9}]
        lappend lines [format " %.15e %.6f %.15e %.6f %.15e %.6f %.15e %.6e" $time [dict get $starts clk] \
            $time [dict get $starts clkb] $time [dict get $starts rck] $time -9e-6]
    }
    return [join $lines \n]\n
}

# the full data's lines that the thinned data keeps, by number
proc kept {full thinned} {
    set numbers {}
    set lines [lmap line [split [string trim $full] \n] {string trim $line}]
    foreach line [split [string trim $thinned] \n] {
        set number [lsearch -exact $lines [string trim $line]]
        if {$number < 0} {
            error "the thinned data holds a line that the full data lacks: $line"
        }
        lappend numbers $number
    }
    return $numbers
}

proc crossings {text} {
    lassign [kuntrim::ngspice::read_data $text $kuntrim::transient::startup_signals] times columns
    set found {}
    foreach signal {clk clkb rck} {
        lappend found $signal [kuntrim::wave::crossings $times [dict get $columns $signal] [expr {$::vdd / 2.0}]]
    }
    return $found
}

# the grid, the ends and each crossing

test thin-1 {the grid of every 100th line and the first and the last line} -body {
    set full [samples 1000 {}]
    kept $full [divider_case::thin $full $vdd]
} -result {0 100 200 300 400 500 600 700 800 900 999}

test thin-2 {a last line on the grid is kept once} -body {
    set full [samples 1001 {}]
    kept $full [divider_case::thin $full $vdd]
} -result {0 100 200 300 400 500 600 700 800 900 1000}

test thin-3 {each crossing keeps the lines on both sides, in each signal} -body {
    set full [samples 1000 {clk 150 1.2 clk 420 0.0 clkb 333 0.0 rck 777 1.2 rck 778 0.0}]
    kept $full [divider_case::thin $full $vdd]
} -result {0 100 149 150 200 300 332 333 400 419 420 500 600 700 776 777 778 800 900 999}

test thin-4 {a crossing between the first two lines and one between the last two} -body {
    set full [samples 1000 {clk 1 1.2 rck 999 1.2}]
    kept $full [divider_case::thin $full $vdd]
} -result {0 1 100 200 300 400 500 600 700 800 900 998 999}

test thin-5 {the kept lines are the full data's own, in order} -body {
    set full [samples 300 {clk 150 1.2}]
    set lines [split [string trim $full] \n]
    expr {[lmap line [split [string trim [divider_case::thin $full $vdd]] \n] {string trim $line}]
        eq [lmap number {0 100 149 150 200 299} {string trim [lindex $lines $number]}]}
} -result 1

# crossings of the thinned data against the full data

# Ramps that cross between samples, and samples exactly at VDD/2: RCK rises
# onto 0.6 V at line 500 and falls onto it at 502, and CLK falls onto 0.6 V
# at 600 and rises onto it at 602. Neither pulse spans a line of the grid.
set ramps {clk 210 0.9 clk 211 0.3 clk 212 1.2 clk 230 0.55 clk 231 0.0 clkb 705 0.7 clkb 706 0.5 clkb 707 0.0
    rck 500 0.6 rck 501 1.2 rck 502 0.6 rck 503 0.0 clk 590 1.2 clk 600 0.6 clk 601 0.0 clk 602 0.6 clk 603 1.2}

test cross-1 {the thinned data gives each crossing of the full data} -body {
    set full [samples 1000 $ramps]
    set thinned [divider_case::thin $full $vdd]
    list [expr {[crossings $thinned] eq [crossings $full]}] [llength [dict get [crossings $full] clk]] \
        [llength [dict get [crossings $full] rck]]
} -result {1 7 2}

test cross-2 {a fall onto VDD/2 after a rise onto it keeps its sample above} -body {
    set full [samples 1000 $ramps]
    lrange [kept $full [divider_case::thin $full $vdd]] 11 15
} -result {499 500 501 502 589}

test cross-3 {the thinned trtol=2 run gives the crossings of its data once more} -body {
    set text [join [lsearch -all -inline -not -regexp \
        [split [viewFile divider_trtol2_tt_27.txt [file join $root tests cases clock]] \n] {^#}] \n]
    expr {[crossings [divider_case::thin $text $vdd]] eq [crossings $text]}
} -result 1

# refusals of the data

test refuse-1 {a garbled number is refused} -body {
    divider_case::thin [string map {" 1.200000 " " 1.2x0000 "} [samples 10 {}]] $vdd
} -returnCodes error -result {line 1 of the transient data holds '1.2x0000', not a number}

test refuse-2 {a line without the supply column is refused} -body {
    set lines [split [string trim [samples 10 {}]] \n]
    lset lines 3 [join [lrange [regexp -all -inline {\S+} [lindex $lines 3]] 0 5]]
    divider_case::thin [join $lines \n] $vdd
} -returnCodes error -result {line 4 of the transient data has 6 fields, not 8}

test refuse-3 {empty data is refused} -body {
    divider_case::thin "" $vdd
} -returnCodes error -result {the transient data holds 0 points}

file delete -force $scratch
cleanupTests
