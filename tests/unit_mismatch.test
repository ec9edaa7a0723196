package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set make [auto_execok make]
source [file join $root scripts unit_mismatch.tcl]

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
} -returnCodes error -match glob -result {*the log gives unit_na as 'nan4.0', not a number*}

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

test mismatch-10 {the script fails on a file given as its folder} -body {
    exec tclsh [file join $root scripts unit_mismatch.tcl] [file join $root tests cases unit_mismatch_run.txt]
} -returnCodes error -result "unit_mismatch: the run folder [file join $root tests cases unit_mismatch_run.txt]\
    is not a folder; give a new or an empty folder"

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
    foreach name {Makefile scripts kuntrim xschem} {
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

# the run folder and its lock

set scratch [file join $root build tests unit_mismatch]
file delete -force $scratch
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] common.tcl]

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

proc unit_mismatch {folder {path ""}} {
    if {$path eq ""} {
        set path $::env(PATH)
    }
    list [catch {exec env PATH=$path $::make -s -C $::root unit-mismatch MISMATCH_DIR=$folder 2>@1} output] $output
}

# an ngspice on PATH that waits two seconds before it runs
set slow [file join $scratch bin]
file mkdir $slow
write [file join $slow ngspice] "#!/bin/sh\nsleep 2\nexec [auto_execok ngspice] \"\$@\"\n"
file attributes [file join $slow ngspice] -permissions 0755

test mismatch-15 {a folder holding a user's file beside a marker is refused and left whole} -body {
    set folder [folder_with user_data {data.txt} "run folder of kuntrim, emptied by the next run\n"]
    lassign [unit_mismatch $folder] code output
    list $code [string match "*unit_mismatch: the run folder $folder holds a .kuntrim-run that names no kind\
        of run; give a new or an empty folder*" $output] [contents $folder]
} -result {1 1 {. .. .kuntrim-run data.txt}}

test mismatch-16 {the tables' folder of characterize is refused and left whole} -body {
    set folder [folder_with tables {} "kind characterize\n"]
    foreach path [glob -directory [file join $root tests cases lut] *] {
        file copy $path $folder
    }
    lassign [unit_mismatch $folder] code output
    list $code [string match "*unit_mismatch: the run folder $folder was made by kuntrim characterize,\
        not by unit-mismatch; give a new or an empty folder*" $output] [contents $folder]
} -result {1 1 {. .. .kuntrim-run manifest rppd.tbl sg13_lv_nmos-tt_27.tbl sg13_lv_pmos-tt_27.tbl unit_mismatch.tbl}}

test mismatch-17 {tables under the marker of an earlier kuntrim, as build/lut holds them, are left whole} -body {
    set folder [folder_with older_tables {} "run folder of kuntrim, emptied by the next run\n"]
    foreach path [glob -directory [file join $root tests cases lut] *] {
        file copy $path $folder
    }
    lassign [unit_mismatch $folder] code output
    list $code [contents $folder]
} -result {1 {. .. .kuntrim-run manifest rppd.tbl sg13_lv_nmos-tt_27.tbl sg13_lv_pmos-tt_27.tbl unit_mismatch.tbl}}

test mismatch-18 {an earlier run's folder with a user's file added is refused and left whole} -body {
    set folder [folder_with added {unit_mismatch.log data.txt} "kind unit-mismatch\n"]
    lassign [unit_mismatch $folder] code output
    list $code [string match "*unit_mismatch: the run folder $folder holds data.txt, which kuntrim\
        unit-mismatch does not write; give a new or an empty folder*" $output] [contents $folder]
} -result {1 1 {. .. .kuntrim-run data.txt unit_mismatch.log}}

test mismatch-19 {a second run on the folder is refused while the first runs, which ends with its figures} -body {
    set folder [file join $scratch shared]
    file delete -force $folder $folder.lock
    set first [open |[list env PATH=$slow:$env(PATH) $make -s -C $root unit-mismatch MISMATCH_DIR=$folder 2>@1] r]
    for {set wait 0} {$wait < 200 && ![file exists [file join $folder unit_mismatch.log]]} {incr wait} {
        after 50
    }
    set owner ""
    catch {regexp {^pid (\d+) } [viewFile [file tail $folder.lock] $scratch] -> owner}
    lassign [unit_mismatch $folder] code message
    set output [read $first]
    set failed [catch {close $first} failure]
    if {[catch {mismatch_figures $output} figures]} {
        set read $figures
    } else {
        set read [dict size $figures]
    }
    list $code [string equal [lindex [split $message \n] 0] "unit_mismatch: kuntrim unit-mismatch with pid\
        $owner on [info hostname] holds $folder.lock; wait for it to end, or remove $folder.lock if\
        no kuntrim unit-mismatch runs on $folder"] $failed $read [file exists $folder.lock]
} -result {1 1 0 4 0}

test mismatch-20 {a lock of a run that has ended is taken over, and the run ends with its figures} -body {
    set folder [file join $scratch stale]
    file delete -force $folder
    set dead [exec sh -c {echo $$}]
    write $folder.lock "pid $dead start 1 host [info hostname] kind unit-mismatch\n"
    lassign [unit_mismatch $folder] code output
    list $code [string match "unit-mismatch: took over $folder.lock from pid $dead, which no longer runs\n*" \
        $output] [dict size [mismatch_figures $output]] [file exists $folder.lock]
} -result {0 1 4 0}

test mismatch-21 {a garbled lock is refused, and the folder and the lock are left} -body {
    set folder [folder_with garbled {unit_mismatch.log} "kind unit-mismatch\n"]
    write $folder.lock "pid abc\n"
    lassign [unit_mismatch $folder] code output
    list $code [string equal [lindex [split $output \n] 0] "unit_mismatch: the lock $folder.lock names no run of kuntrim\
        unit-mismatch; remove $folder.lock if no kuntrim unit-mismatch runs on $folder"] \
        [contents $folder] [viewFile [file tail $folder.lock] $scratch]
} -result {1 1 {. .. .kuntrim-run unit_mismatch.log} {pid abc}}

# the folder's variable, refused in one line before anything runs

foreach {number value} {22 {} 23 {a b}} {
    test mismatch-$number "make unit-mismatch with MISMATCH_DIR='$value' names the variable and its rule" -body {
        set before [glob -nocomplain -tails -directory $root *]
        set code [catch {exec $make --no-print-directory -C $root unit-mismatch MISMATCH_DIR=$value 2>@1} output]
        regsub {\nchild process exited abnormally$} $output {} output
        list $code [llength [split $output \n]] [string match "Makefile:*: \\*\\*\\* MISMATCH_DIR must name one\
            folder without spaces, not '$value'.  Stop." $output] \
            [expr {[glob -nocomplain -tails -directory $root *] eq $before}]
    } -result {1 1 1 1}
}

file delete -force $scratch
foreach folder {mismatch_a mismatch_b option_seed} {
    file delete -force [file join $root build tests $folder]
}

cleanupTests
