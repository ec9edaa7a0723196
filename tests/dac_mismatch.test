package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set make [auto_execok make]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim
source [file join $root scripts seed_rule.tcl]
namespace path ::kuntrim::dac_mismatch

set log [viewFile dac_mismatch_run.txt [file join $root tests cases]]

# the log with the nth match of a line replaced
proc edited {pattern replacement {nth 1}} {
    set lines [split $::log \n]
    set indices [lsearch -all -regexp $lines $pattern]
    if {[llength $indices] < $nth} {
        error "the log has no match $nth of $pattern"
    }
    set index [lindex $indices $nth-1]
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $replacement
    }
    join $lines \n
}

# the ids line that follows the nth line naming a finger
proc ids_line {name {nth 1}} {
    set lines [split $::log \n]
    set start [lindex [lsearch -all -exact $lines $name] $nth-1]
    return [expr {$start + [lsearch -regexp [lrange $lines $start end] {^\s*ids\s}]}]
}

# the log of five samples

test dac-mismatch-1 {five samples of IDAC and IREF at ten codes and 33 fingers each} {
    set values [read_log $log 5]
    list [llength $values] [dict size [lindex $values 0]] [dict get [lindex $values 0] idac_127] \
        [dict get [lindex $values 0] {finger xmc3}] [dict get [lindex $values 4] {unit xf3}]
} {5 53 8.2374498625e-06 3.45986e-07 4.28242e-08}

test dac-mismatch-1a {a sample whose IREF moves 0.06 % between codes fails, and 0.04 % passes} -body {
    set values [read_log $log 5]
    set read [lindex $values 2]
    set moved [lreplace $values 2 2 [dict set read iref_32 [expr {[dict get $read iref_32] * 1.0006}]]]
    set read [lindex $values 2]
    set kept [lreplace $values 2 2 [dict set read iref_32 [expr {[dict get $read iref_32] * 1.0004}]]]
    list [catch {kuntrim::dac_mismatch::check_iref $moved} message] $message \
        [catch {kuntrim::dac_mismatch::check_iref $kept}]
} -match glob -result {1 {sample 3: IREF differs by 0.06* % between code 127 and code 32, more than 0.05 %} 0}

test dac-mismatch-2 {the figures of the log are those that its run printed} {
    set figures [figures [read_log $log 5]]
    set carry [dict get $figures 63->64]
    format "%.4f %.4f %.4f %.4f %d %.2f %.3f %.3f" [dict get $carry mean] [dict get $carry sigma] \
        [dict get $carry hand] [dict get $carry least] [dict get $carry least_sample] \
        [dict get $figures margin] [dict get $figures coarse_pct] [dict get $figures unit_pct]
} {1.1271 0.1560 0.1110 0.9583 3 7.23 0.348 1.059}

test dac-mismatch-3 {a sample without IDAC at code 63 is refused} -body {
    read_log [edited {^idac_63 = } "" 3] 5
} -returnCodes error -result {sample 3 lacks idac_63}

test dac-mismatch-4 {a finger without its current is refused} -body {
    set lines [split $log \n]
    read_log [join [lreplace $lines [ids_line {finger xmc3}] [ids_line {finger xmc3}]] \n] 5
} -returnCodes error -result {sample 1 has no current of finger xmc3}

test dac-mismatch-5 {a log short of a sample is refused} -body {
    read_log $log 6
} -returnCodes error -result {the log holds 5 samples, not 6}

test dac-mismatch-6 {a garbled IDAC is refused} -body {
    read_log [edited {^idac_0 = } "idac_0 = 2.76041l4377e-06"] 5
} -returnCodes error -result {sample 1 gives idac_0 as '2.76041l4377e-06', not a number}

test dac-mismatch-7 {a garbled finger current is refused} -body {
    set lines [split $log \n]
    lset lines [ids_line {finger xmc3} 2] "        ids           3.45985e-O7"
    read_log [join $lines \n] 5
} -returnCodes error -result {sample 2 gives finger xmc3 as '3.45985e-O7', not a number}

test dac-mismatch-8 {an error line of ngspice is refused} -body {
    read_log [edited {^idac_7 = } "Error: no such device or model name n.xdac.xmc6"] 5
} -returnCodes error -match glob -result {ngspice: Error: no such device*}

test dac-mismatch-9 {a finger that show does not find is refused} -body {
    read_log [edited {^\s*ids\s} "No matching instances or models"] 5
} -returnCodes error -match glob -result {ngspice: No matching instances*}

test dac-mismatch-10 {a unit finger's current read for XMC3 breaks the sum into VN} -body {
    set values [read_log $log 5]
    lset values 1 [dict replace [lindex $values 1] {finger xmc3} [dict get [lindex $values 1] {unit xf3}]]
    figures $values
} -returnCodes error -match glob -result {sample 2: the fingers add up to * against IDAC at code 127 *}

test dac-mismatch-11 {a coarse finger's current read for XF3 breaks the splitter's sum} -body {
    set values [read_log $log 5]
    lset values 2 [dict replace [lindex $values 2] {unit xf3} [dict get [lindex $values 2] {finger xmc3}]]
    figures $values
} -returnCodes error -match glob -result {sample 3: the fingers add up to * against the current of XMCS *}

# the carry's margin

test dac-mismatch-12 {a carry of 3.99 sigmas fails} -body {
    check_carry 0.399 0.1
} -returnCodes error -result {the carry 63->64 keeps 3.99 sigmas, less than 4}

test dac-mismatch-13 {a carry of 4.01 sigmas passes} {
    format %.2f [check_carry 0.401 0.1]
} 4.01

test dac-mismatch-13a {the specification's limit, 4.99 sigmas against 5 and 5.01} -body {
    list [catch {check_carry 0.499 0.1 5} message] $message [format %.2f [check_carry 0.501 0.1 5]]
} -result {1 {the carry 63->64 keeps 4.99 sigmas, less than 5} 5.01}

# the least step

test dac-mismatch-14 {the lower step second} {
    least {1.05 0.97 1.10}
} {2 0.97}

test dac-mismatch-15 {the lower step first} {
    least {0.97 1.05 1.10}
} {1 0.97}

# finger sigma against its group

test dac-mismatch-16 {two fingers 1 % apart give 2 %, whatever the current of the sample} {
    set values [list {{finger a} 1.01 {finger b} 0.99} {{finger a} 1.485 {finger b} 1.515}]
    format %.4f [finger_sigma_pct $values finger {a b}]
} 2.0000

# the hand estimate at s_c = 0.3 % and s_f = 1.2 %, where the unit fingers add
# 7/8 x 1.2e-4 = 1.26e-4 to each variance
#   7->8:   64 x 9e-6 x (1 + 49/64)     = 1.017e-3, sqrt(1.143e-3) = 0.03381
#   15->16: 64 x 9e-6 x (3 + 49/64)     = 2.169e-3, sqrt(2.295e-3) = 0.04791
#   63->64: 64 x 9e-6 x (15 + 49/64)    = 9.081e-3, sqrt(9.207e-3) = 0.09595

test dac-mismatch-17 {the hand estimate of the three steps} {
    lmap pair {{7 8} {15 16} {63 64}} {
        format %.5f [kuntrim::delay::carry_sigma {*}$pair 0.3 1.2]
    }
} {0.03381 0.04791 0.09595}

test dac-mismatch-18 {the estimate takes no step to a code with low bits} -body {
    kuntrim::delay::carry_sigma 62 63 0.3 1.2
} -returnCodes error -match glob -result {*low bits below the coarse fingers are 0, not 63}

# the deck and the bench

test dac-mismatch-19 {the deck keeps the seed rule} {
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    seed_rule [kuntrim::dac_mismatch::deck tt_27 [kuntrim::spec::corner $spec tt_27] \
        [dict get $spec sweep seed] 200 {bias_ref.spice dac.spice}]
} {}

test dac-mismatch-20 {two runs of five samples print the same figures} -body {
    set runs {}
    foreach folder {dac_mismatch_a dac_mismatch_b} {
        lappend runs [exec $make -s -C $root dac-mismatch DAC_SAMPLES=5 DAC_MISMATCH_DIR=build/tests/$folder 2>@1]
    }
    list [expr {[lindex $runs 0] eq [lindex $runs 1]}] [lindex [split [lindex $runs 0] \n] 0]
} -result {1 {5 samples from seed 7 at tt_27}}

test dac-mismatch-21 {the bench fails on one sample} -body {
    exec tclsh [file join $root scripts dac_mismatch.tcl] [file join $root build tests dac_mismatch_one] 1
} -returnCodes error -result {dac_mismatch: samples must be an integer of at least 2, not '1'}

test dac-mismatch-22 {a run past its time limit fails} -body {
    set kuntrim::dac_mismatch::seconds_start 1
    set kuntrim::dac_mismatch::seconds_per_sample 0
    kuntrim::dac_mismatch::run [file join $root build tests dac_mismatch_slow] \
        [file join $root spec trim_osc.tcl] tt_27 5 \
        [lmap cell {bias_ref dac} {file join $root build netlist $cell.spice}]
} -cleanup {
    set kuntrim::dac_mismatch::seconds_start 60
    set kuntrim::dac_mismatch::seconds_per_sample 10
} -returnCodes error -match glob -result {ngspice ran longer than 1 s*}

# the run folder: every input is checked before anything is removed, and a
# folder of other files is never emptied

proc folder_with {name files} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        set channel [open [file join $folder $file] w]
        puts $channel kept
        close $channel
    }
    return $folder
}

proc contents {folder} {
    lsort [glob -nocomplain -tails -directory $folder * .*]
}

foreach {number samples} {1 abc 2 0 3 -5 4 1.5 5 0x10} {
    test dac-folder-$number "make dac-mismatch with DAC_SAMPLES=$samples leaves the folder's files" -body {
        set folder [folder_with dac_folder_$number {notes.txt}]
        set code [catch {exec $make -s -C $root dac-mismatch DAC_SAMPLES=$samples DAC_MISMATCH_DIR=$folder 2>@1} output]
        list $code [string match "*samples must be an integer of at least 2, not '$samples'*" $output] [contents $folder]
    } -result {1 1 {. .. notes.txt}}
}

test dac-folder-6 {a garbled sample count leaves an earlier run's results} -body {
    set folder [folder_with dac_folder_earlier {.kuntrim-run dac_mismatch.log}]
    catch {exec tclsh [file join $root scripts dac_mismatch.tcl] $folder abc}
    contents $folder
} -result {. .. .kuntrim-run dac_mismatch.log}

test dac-folder-7 {a folder of other files is refused with a good sample count, and left as it was} -body {
    set folder [folder_with dac_folder_other {notes.txt}]
    set code [catch {exec tclsh [file join $root scripts dac_mismatch.tcl] $folder 5} output]
    list $code [string match "*holds files that no kuntrim run wrote*" $output] [contents $folder]
} -result {1 1 {. .. notes.txt}}

proc marked {name kind files} {
    set folder [folder_with $name $files]
    set channel [open [file join $folder .kuntrim-run] w]
    puts $channel "kind $kind"
    close $channel
    return $folder
}

test dac-folder-8 {a folder that a dac-mismatch run marked as its own is emptied for the next} -body {
    set folder [marked dac_folder_marked dac-mismatch {.spiceinit dac.spice dac_mismatch.sp dac_mismatch.log}]
    kuntrim::folder::fresh $folder dac-mismatch
    list [contents $folder] [string trim [viewFile .kuntrim-run $folder]]
} -result {{. .. .kuntrim-run} {kind dac-mismatch}}

test dac-folder-9 {an empty folder is taken and marked} -body {
    set folder [folder_with dac_folder_empty {}]
    kuntrim::folder::fresh $folder dac-mismatch
    contents $folder
} -result {. .. .kuntrim-run}

test dac-folder-10 {a file given as the folder is refused and kept} -body {
    set folder [folder_with dac_folder_file {notes.txt}]
    kuntrim::folder::fresh [file join $folder notes.txt] dac-mismatch
} -returnCodes error -match glob -result {the run folder * is not a folder; give a new or an empty folder}

# the variables of make dac-mismatch, each refused in one line before anything runs

proc make_line {args} {
    set code [catch {exec $::make --no-print-directory -C $::root dac-mismatch {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [llength [split $output \n]] $output
}

foreach {number variable value rule} {
    11 DAC_SAMPLES {} {must be an integer of at least 2}
    12 DAC_SAMPLES {5 6} {must be an integer of at least 2}
    13 DAC_MISMATCH_DIR {} {must name one folder without spaces}
    14 DAC_MISMATCH_DIR {a b} {must name one folder without spaces}
} {
    test dac-folder-$number "make dac-mismatch with $variable='$value' names the variable and its rule" -body {
        set before [glob -nocomplain -tails -directory $root *]
        lassign [make_line $variable=$value] code lines output
        list $code $lines [string match "Makefile:*: \\*\\*\\* $variable $rule, not '$value'.  Stop." $output] \
            [expr {[glob -nocomplain -tails -directory $root *] eq $before}]
    } -result {1 1 1 1}
}

# the kind of run that made the folder, and the lock beside it

test dac-folder-15 {a folder of make unit-mismatch is refused and left whole} -body {
    set folder [marked dac_folder_unit unit-mismatch {.spiceinit dac_unit.spice unit_mismatch.sp unit_mismatch.log}]
    set code [catch {exec tclsh [file join $root scripts dac_mismatch.tcl] $folder 2} output]
    list $code $output [contents $folder]
} -result [list 1 "dac_mismatch: the run folder [file join $root build tests dac_folder_unit] was made by kuntrim\
    unit-mismatch, not by dac-mismatch; give a new or an empty folder" \
    {. .. .kuntrim-run .spiceinit dac_unit.spice unit_mismatch.log unit_mismatch.sp}]

test dac-folder-16 {a dac-mismatch folder with a user's file added is refused and left whole} -body {
    set folder [marked dac_folder_added dac-mismatch {dac_mismatch.log results.txt}]
    set code [catch {exec tclsh [file join $root scripts dac_mismatch.tcl] $folder 2} output]
    list $code $output [contents $folder]
} -result [list 1 "dac_mismatch: the run folder [file join $root build tests dac_folder_added] holds results.txt,\
    which kuntrim dac-mismatch does not write; give a new or an empty folder" \
    {. .. .kuntrim-run dac_mismatch.log results.txt}]

test dac-folder-17 {a run holding the folder refuses a second before it runs, naming its pid and host} -body {
    set folder [marked dac_folder_held dac-mismatch {dac_mismatch.log}]
    set script [list lappend auto_path [file join $root kuntrim lib]]
    append script "\npackage require kuntrim\nkuntrim::folder::lock [list $folder] dac-mismatch\nputs held\n"
    append script "flush stdout\ngets stdin\n"
    set path [file join $root build tests dac_folder_holder.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    set holder [open |[list [info nameofexecutable] $path] r+]
    gets $holder
    set owner [pid $holder]
    set code [catch {exec tclsh [file join $root scripts dac_mismatch.tcl] $folder 2} output]
    puts $holder done
    close $holder
    list $code [string equal $output "dac_mismatch: kuntrim dac-mismatch with pid $owner on [info hostname] holds\
        $folder.lock; wait for it to end, or remove $folder.lock if no kuntrim dac-mismatch runs on $folder"] \
        [contents $folder]
} -cleanup {
    file delete -force [file join $root build tests dac_folder_held.lock] [file join $root build tests dac_folder_holder.tcl]
} -result {1 1 {. .. .kuntrim-run dac_mismatch.log}}

test dac-folder-18 {a garbled lock is refused, and the folder is left} -body {
    set folder [marked dac_folder_garbled dac-mismatch {dac_mismatch.log}]
    set channel [open $folder.lock w]
    puts $channel "pid 7 host somewhere"
    close $channel
    set code [catch {exec tclsh [file join $root scripts dac_mismatch.tcl] $folder 2} output]
    list $code $output [contents $folder]
} -cleanup {
    file delete -force [file join $root build tests dac_folder_garbled.lock]
} -result [list 1 "dac_mismatch: the lock [file join $root build tests dac_folder_garbled.lock] names no run of\
    kuntrim dac-mismatch; remove [file join $root build tests dac_folder_garbled.lock] if no kuntrim\
    dac-mismatch runs on [file join $root build tests dac_folder_garbled]" {. .. .kuntrim-run dac_mismatch.log}]

test dac-folder-19 {a run holds the lock while it runs, takes over a stale one and leaves none} -body {
    set folder [file join $root build tests dac_folder_stale]
    file delete -force $folder
    set dead [exec sh -c {echo $$}]
    set channel [open $folder.lock w]
    puts $channel "pid $dead start 1 host [info hostname] kind dac-mismatch"
    close $channel
    set run [open |[list tclsh [file join $root scripts dac_mismatch.tcl] $folder 2 2>@1] r]
    for {set wait 0} {$wait < 200 && ![file exists [file join $folder dac_mismatch.log]]} {incr wait} {
        after 50
    }
    set owner ""
    catch {regexp {^pid (\d+) } [viewFile [file tail $folder.lock] [file dirname $folder]] -> owner}
    set process [pid $run]
    set output [read $run]
    close $run
    list [expr {$owner == $process}] \
        [string match "dac-mismatch: took over $folder.lock from pid $dead, which no longer runs\n2 samples*" \
        $output] [file exists $folder.lock]
} -result {1 1 0}

foreach folder {dac_folder_1 dac_folder_2 dac_folder_3 dac_folder_4 dac_folder_5 dac_folder_earlier dac_folder_other
        dac_folder_marked dac_folder_empty dac_folder_file dac_folder_unit dac_folder_added dac_folder_held
        dac_folder_garbled dac_folder_stale} {
    file delete -force [file join $root build tests $folder]
}

foreach folder {dac_mismatch_one dac_mismatch_slow dac_mismatch_a dac_mismatch_b} {
    file delete -force [file join $root build tests $folder]
}

cleanupTests
