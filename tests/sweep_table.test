package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sweep_table.tcl]
source $script

set scratch [file join $root build tests sweep_table]
file delete -force $scratch
file mkdir $scratch

# A sweep's run folders as the bench leaves them, made up with round figures
# and written here. At tt_27 IDAC starts at 2.50 uA and steps by 40 nA, with
# code 64 a further 20 nA up at 5.08 uA, so the line through the transients
# at codes 0 (0.9 MHz) and 127 (2.8 MHz, 7.58 uA) gives code 64 0.9 + 1.9 x
# 2.58 / 5.08 = 1.864961 MHz, against 0.9 + 1.9 x 64 / 127 = 1.857480 MHz on
# the line through the codes.
set made_up {
    tt_27 {idac 2.5e-6 step 40e-9 bump 20e-9 figures {
        f_lowest_mhz 0.9 f_highest_mhz 2.8 min_step_khz 7.48031 idd_max_ua 16.9 duty_pct 49.99
        slope_khz_per_na 0.374016 idac_0_ua 2.5 idac_127_ua 7.58 carry_khz 20 carry_dc_khz 22.4409
        f_0_mhz 0.9 f_63_mhz 1.84 f_64_mhz 1.86 f_127_mhz 2.8}
        notes {{the least step is from code 64 to 65}}}
    ss_m40 {idac 2.4e-6 step 38e-9 bump 0 figures {
        f_lowest_mhz 0.85 f_highest_mhz 2.7 min_step_khz 14.5669 idd_max_ua 15.8 duty_pct 49.99
        slope_khz_per_na 0.38334 idac_0_ua 2.4 idac_127_ua 7.226 carry_khz 20 carry_dc_khz 14.5669
        f_0_mhz 0.85 f_63_mhz 1.76 f_64_mhz 1.78 f_127_mhz 2.7}
        notes {{the least step is from code 0 to 1}}}
    ff_125 {idac 2.6e-6 step 42e-9 bump 0 figures {
        f_lowest_mhz 0.84 f_highest_mhz 2.52 min_step_khz 13.2283 idd_max_ua 18.5 duty_pct 49.99
        slope_khz_per_na 0.314961 idac_0_ua 2.6 idac_127_ua 7.934 carry_khz 10 carry_dc_khz 13.2283
        f_0_mhz 0.84 f_63_mhz 1.66 f_64_mhz 1.67 f_127_mhz 2.52}
        notes {{the least step is from code 0 to 1}}}
}

# the three corners' dc.dat and command.log in a folder
proc write_runs {folder} {
    dict for {corner run} $::made_up {
        set path [file join $folder $corner]
        file mkdir $path
        set lines {}
        for {set code 0} {$code < 128} {incr code} {
            set idac [expr {[dict get $run idac] + [dict get $run step] * $code + ($code == 64 ? [dict get $run bump] : 0)}]
            lappend lines [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e " \
                $code $idac $code [expr {0.29 + 0.0003 * $code}] $code 1e-6]
        }
        set channel [open [file join $path dc.dat] w]
        puts $channel [join $lines \n]
        close $channel
        set channel [open [file join $path command.log] w]
        foreach note [concat [dict get $run notes] {{the lowest frequency is at code 0, the highest at code 127}
                {the highest supply current is at code 127}}] {
            puts $channel "note: $note"
        }
        dict for {name value} [dict get $run figures] {
            puts $channel "$name = $value"
        }
        close $channel
    }
    return $folder
}

set full [write_runs [file join $scratch full]]

# a copy of the three corners less the given files
proc copied {name {without {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $::full $folder
    foreach path $without {
        file delete -force [file join $folder $path]
    }
    return $folder
}

# a copy with one string of one file replaced
proc garbled {name path from to} {
    set folder [copied $name]
    set file [file join $folder $path]
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set channel [open $file w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $folder
}

proc row {text corner code} {
    lsearch -inline [split $text \n] "$corner,$code,*"
}

# the script run from another folder, its exit status and its output
proc run_script {args} {
    set elsewhere [file join $::scratch elsewhere]
    file mkdir $elsewhere
    set here [pwd]
    cd $elsewhere
    try {
        set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} message options]
    } finally {
        cd $here
    }
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the script did not run: $message"
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $message {} message
    }
    return [list $code $message]
}

proc contents {path} {
    if {![file exists $path]} {
        return none
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the table

test table-1 {code 64 at tt_27 lies on the line through IDAC, as computed above} -body {
    set text [sweep_table::table $full]
    list [row $text tt_27 64] [row $text tt_27 1] [row $text tt_27 127]
} -result {tt_27,64,5.080000,1.864961,1.860000 tt_27,1,2.540000,0.914961, tt_27,127,7.580000,2.800000,2.800000}

test table-2 {the three corners in turn, each with its 128 codes and its four transients} -body {
    set lines [split [string trim [sweep_table::table $full]] \n]
    set counts {}
    foreach corner {tt_27 ss_m40 ff_125} {
        set rows [lsearch -all -inline $lines $corner,*]
        lappend counts $corner [llength $rows] [llength [lsearch -all -inline -not $rows *,]]
    }
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end] $counts
} -result {386 {# written by scripts/sweep_table.tcl from the run folders in build/tests/sweep_table/full}\
    corner,code,idac_ua,f_line_mhz,f_transient_mhz tt_27,0,2.500000,0.900000,0.900000\
    ff_125,127,7.934000,2.520000,2.520000 {tt_27 128 4 ss_m40 128 4 ff_125 128 4}}

# missing and garbled runs

test lack-1 {a sweep of one corner names the two it lacks and the folder} -body {
    sweep_table::table [copied one_corner {ss_m40 ff_125}]
} -returnCodes error -result {the run folders in build/tests/sweep_table/one_corner lack ss_m40 and ff_125 (each corner needs dc.dat and command.log)}

test lack-2 {a corner without its command.log is named} -body {
    sweep_table::table [copied no_log {ff_125/command.log}]
} -returnCodes error -result {the run folders in build/tests/sweep_table/no_log lack ff_125 (each corner needs dc.dat and command.log)}

test lack-3 {a corner without its dc.dat is named} -body {
    sweep_table::table [copied no_dc {tt_27/dc.dat}]
} -returnCodes error -result {the run folders in build/tests/sweep_table/no_dc lack tt_27 (each corner needs dc.dat and command.log)}

test lack-4 {a folder that does not exist lacks every corner} -body {
    sweep_table::table [file join $scratch nowhere]
} -returnCodes error -result {the run folders in build/tests/sweep_table/nowhere lack tt_27, ss_m40 and ff_125 (each corner needs dc.dat and command.log)}

test garbled-1 {a garbled number in a DC sweep is refused with its file} -body {
    sweep_table::table [garbled garbled_dc ss_m40/dc.dat " 5.0000000000e+00  2.5900000000e-06" " 5.0000000000e+00  2.59x0000000e-06"]
} -returnCodes error -result {build/tests/sweep_table/garbled_dc/ss_m40/dc.dat: line 6 of the transient data holds '2.59x0000000e-06', not a number}

test garbled-2 {a DC sweep that stops at code 126 is refused} -body {
    set folder [copied short_dc]
    set path [file join $folder ff_125 dc.dat]
    set lines [split [string trim [contents $path] \n] \n]
    kuntrim::ngspice::write_file $path [join [lrange $lines 0 end-1] \n]\n
    sweep_table::table $folder
} -returnCodes error -result {build/tests/sweep_table/short_dc/ff_125/dc.dat: the DC sweep holds 127 codes, not 128}

test garbled-3 {a garbled frequency in a log is refused with its file} -body {
    sweep_table::table [garbled garbled_log tt_27/command.log "f_127_mhz = 2.8" "f_127_mhz = 2.8x"]
} -returnCodes error -result {build/tests/sweep_table/garbled_log/tt_27/command.log: the log gives f_127_mhz as '2.8x', not a number}

test garbled-4 {a log without a transient of the corner is refused} -body {
    sweep_table::table [garbled no_transient ss_m40/command.log "f_64_mhz = 1.78\n" ""]
} -returnCodes error -result {build/tests/sweep_table/no_transient/ss_m40/command.log: the log lacks f_64_mhz}

test garbled-5 {an IDAC that does not rise from code 0 to code 127 is refused} -body {
    sweep_table::table [garbled flat ff_125/dc.dat "  7.9340000000e-06  " "  2.6000000000e-06  "]
} -returnCodes error -result {build/tests/sweep_table/flat/ff_125/dc.dat: IDAC does not rise from code 0 to code 127 (2.6e-06 A to 2.6e-06 A)}

# the script itself

test paths-1 {the run folder and the output lie under the project's root, whatever the current folder} -body {
    set here [pwd]
    cd $scratch
    try {
        source $script
    } finally {
        cd $here
    }
    list [expr {$sweep_table::folder eq [file join $root build signoff trim_osc.sim.sweep spec sweep]}] \
        [expr {$sweep_table::output eq [file join $root doc plots sweep_codes.csv]}]
} -result {1 1}

test script-1 {run from another folder on a sweep of one corner, the script fails in one line and writes nothing} -body {
    set output [file join $scratch one_corner.csv]
    kuntrim::ngspice::write_file $output "kept\n"
    list {*}[run_script [copied one_corner {ss_m40 ff_125}] $output] [contents $output]
} -result {1 {sweep_table: the run folders in build/tests/sweep_table/one_corner lack ss_m40 and ff_125 (each corner needs dc.dat and command.log)} {kept
}}

test script-2 {run from another folder on a garbled log, the script fails in one line and writes nothing} -body {
    set output [file join $scratch garbled.csv]
    file delete $output
    list {*}[run_script [garbled garbled_log tt_27/command.log "f_0_mhz = 0.9" "f_0_mhz = nan"] $output] \
        [contents $output]
} -result {1 {sweep_table: build/tests/sweep_table/garbled_log/tt_27/command.log: the log gives f_0_mhz as 'nan', not a number} none}

test script-3 {run from another folder on the three corners, the script writes the table} -body {
    set output [file join $scratch full.csv]
    file delete $output
    lassign [run_script $full $output] code message
    list $code $message [expr {[contents $output] eq [sweep_table::table $full]}]
} -result {0 {wrote build/tests/sweep_table/full.csv} 1}

test script-4 {a folder given relative to the current folder is read from there} -body {
    set output [file join $scratch relative.csv]
    file delete $output
    copied elsewhere/runs
    lassign [run_script runs $output] code message
    list $code $message [lindex [split [contents $output] \n] 0]
} -result {0 {wrote build/tests/sweep_table/relative.csv} {# written by scripts/sweep_table.tcl from the run folders in build/tests/sweep_table/elsewhere/runs}}

test script-5 {a third argument is refused} -body {
    run_script a b c
} -result {1 {sweep_table: usage: tclsh scripts/sweep_table.tcl ?FOLDER? ?OUTPUT?}}

file delete -force $scratch
cleanupTests
