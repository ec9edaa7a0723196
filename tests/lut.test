package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases]
set fixtures [file join $cases lut]
set small [file join $cases small_spec.tcl]
set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]
set scratch [file join $root build tests lut]
file delete -force $scratch
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the committed tables, one file changed by a script on its lines
proc fixtures {name {file ""} {script ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::fixtures $folder
    if {$file ne ""} {
        set lines [split [string trimright [viewFile $file $folder] \n] \n]
        eval $script
        write [file join $folder $file] [join $lines \n]\n
    }
    return $folder
}

# a copy of the small specification with one change, as a file
proc small_with {name script} {
    set spec [kuntrim::spec::load $::small]
    eval $script
    return [write [file join $::scratch $name.tcl] $spec\n]
}

proc checked {spec_path folder {names ""}} {
    kuntrim::lut::forget
    kuntrim::lut::check [kuntrim::spec::load $spec_path] $folder $names
}

# ngspice on PATH through a script that runs a line of shell first
proc wrapped {name line} {
    set folder [file join $::scratch bin_$name]
    file mkdir $folder
    set path [write [file join $folder ngspice] "#!/bin/sh\n$line\nexec [auto_execok ngspice] \"\$@\"\n"]
    file attributes $path -permissions 0755
    return $folder
}

proc characterize {folder spec_path {bin ""}} {
    set path $::env(PATH)
    if {$bin ne ""} {
        set path $bin:$path
    }
    list [catch {exec env PATH=$path {*}$::kuntrim characterize -lut $folder -jobs 2 $spec_path 2>@1} output] \
        $output
}

# file names and contents of a folder, and the manifest's time
proc snapshot {folder} {
    set files {}
    foreach path [lsort [glob -type f -directory $folder *]] {
        lappend files [file tail $path] [viewFile [file tail $path] $folder]
    }
    list $files [file mtime [file join $folder manifest]]
}

# settings against the specification

test lut-1 {the committed tables pass the check against their specification} -body {
    checked $small $fixtures
} -result {}

test lut-2 {tables from another step are refused, naming the table and the step} -body {
    checked [small_with step {dict set spec sweep vgs_step 0.05}] $fixtures
} -returnCodes error -result "[file join $fixtures sg13_lv_nmos-tt_27.tbl] was written with vgs_step 0.1,\
    the specification has vgs_step 0.05; run kuntrim characterize again"

test lut-3 {one table of another step among the others is refused by kuntrim query} -body {
    set step [file join $scratch step]
    lassign [characterize $step [small_with step_spec {dict set spec sweep vgs_step 0.05}]] code output
    if {$code} {
        error "the run at 0.05 V failed: $output"
    }
    set folder [fixtures mixed]
    file copy -force [file join $step sg13_lv_pmos-tt_27.tbl] $folder
    exec {*}$kuntrim query -lut $folder $small sg13_lv_nmos tt_27 0.13 0.5 0.2 id
} -returnCodes error -match glob -result {kuntrim: *sg13_lv_pmos-tt_27.tbl was written with vgs_step 0.05,\
    the specification has vgs_step 0.1; run kuntrim characterize again}

test lut-4 {an rppd table at other volts is refused by the rppd lookup} -body {
    kuntrim::lut::forget
    set spec [kuntrim::spec::load [small_with rho {dict set spec design rho 0.3}]]
    kuntrim::lut::rppd $spec $fixtures tt_27 typ rsh
} -returnCodes error -match glob -result {*rppd.tbl was written with volts 0.3, the specification has volts 0.36;*}

test lut-5 {another mirror ratio is refused at the mismatch table alone} -body {
    set spec_path [small_with pb {dict set spec design pb_units 30}]
    set scoped [checked $spec_path $fixtures {sg13_lv_nmos-tt_27.tbl rppd.tbl}]
    list $scoped [catch {checked $spec_path $fixtures} message] $message
} -result [list {} 1 "[file join $fixtures unit_mismatch.tbl] was written with pb_units 25,\
    the specification has pb_units 30; run kuntrim characterize again"]

test lut-6 {a specification with a corner that the tables lack is refused} -body {
    checked [small_with corner {dict set spec corners ss_27 {process ss temp 27 vdd 1.2}}] $fixtures
} -returnCodes error -result "[file join $fixtures manifest] does not list sg13_lv_nmos-ss_27.tbl;\
    run kuntrim characterize again"

test lut-13 {a table that the specification does not yield is refused where a caller names it} -body {
    checked $small $fixtures sg13_lv_nmos-ss_27.tbl
} -returnCodes error -result {the specification yields no table sg13_lv_nmos-ss_27.tbl}

# runs, manifest and missing tables

test lut-7 {tables from two runs are refused, naming both runs} -body {
    set fresh [file join $scratch fresh]
    lassign [characterize $fresh $small] code output
    if {$code} {
        error "the run failed: $output"
    }
    set folder [fixtures two_runs]
    file copy -force [file join $fresh sg13_lv_nmos-tt_27.tbl] $folder
    checked $small $folder
} -returnCodes error -match glob -result {*sg13_lv_nmos-tt_27.tbl comes from run *, the manifest from run *;\
    run kuntrim characterize again}

test lut-8 {a folder with one table missing is refused} -body {
    set folder [fixtures missing]
    file delete [file join $folder rppd.tbl]
    checked $small $folder
} -returnCodes error -result "[file join $scratch missing rppd.tbl] is missing; run kuntrim characterize again"

test lut-9 {a folder without its manifest is refused} -body {
    set folder [fixtures no_manifest]
    file delete [file join $folder manifest]
    checked $small $folder
} -returnCodes error -result "no table manifest [file join $scratch no_manifest manifest];\
    run kuntrim characterize first"

test lut-10 {a manifest cut short is refused} -body {
    checked $small [fixtures cut_manifest manifest {set lines [lrange $lines 0 end-1]}]
} -returnCodes error -result {manifest is truncated: it does not close with its end line}

test lut-11 {a manifest without one of its tables is refused} -body {
    checked $small [fixtures short_manifest manifest {
        set lines [lsearch -all -inline -not -glob $lines {table rppd.tbl *}]
        lset lines end {end 3}
    }]
} -returnCodes error -match glob -result {*manifest does not list rppd.tbl;*}

test lut-12 {a manifest whose settings differ from the table's is refused} -body {
    checked $small [fixtures other_manifest manifest {
        set index [lsearch -glob $lines {table sg13_lv_pmos-tt_27.tbl *}]
        lset lines $index [string map {{lengths 15} {lengths 10}} [lindex $lines $index]]
    }] sg13_lv_nmos-tt_27.tbl
} -returnCodes error -match glob -result {*sg13_lv_pmos-tt_27.tbl was written with lengths 15,\
    the manifest has lengths 10;*}

# garbled and missing header lines

foreach {number name file script message} {
    1 missing sg13_lv_nmos-tt_27.tbl {set lines [lsearch -all -inline -not -glob $lines {settings *}]}
        {*sg13_lv_nmos-tt_27.tbl lacks its settings line}
    2 brace sg13_lv_nmos-tt_27.tbl {lset lines 2 [string map {\{0.13 \{\{0.13} [lindex $lines 2]]}
        {*sg13_lv_nmos-tt_27.tbl: garbled settings line}
    3 odd rppd.tbl {lset lines 2 [string map {{ temps 27} { temps}} [lindex $lines 2]]}
        {*rppd.tbl: garbled settings line}
    4 value sg13_lv_pmos-tt_27.tbl {lset lines 2 [string map {{vds_step 0.1} {vds_step 0.1x}} [lindex $lines 2]]}
        {*sg13_lv_pmos-tt_27.tbl was written with vds_step 0.1x, the specification has vds_step 0.1;*}
    5 key unit_mismatch.tbl {lset lines 2 [string map {{ seed 7} {}} [lindex $lines 2]]}
        {*unit_mismatch.tbl was written with no seed, the specification has seed 7;*}
    6 extra rppd.tbl {lset lines 2 "[lindex $lines 2] colour blue"}
        {*rppd.tbl was written with colour blue, the specification has no colour;*}
    7 run sg13_lv_pmos-tt_27.tbl {set lines [lsearch -all -inline -not -glob $lines {run *}]}
        {*sg13_lv_pmos-tt_27.tbl lacks its run line}
    8 words unit_mismatch.tbl {lset lines 1 "[lindex $lines 1] again"}
        {*unit_mismatch.tbl: garbled run line}
} {
    test header-$number "a table with its header garbled ($name) is refused" -body {
        checked $small [fixtures header_$name $file $script]
    } -returnCodes error -match glob -result $message
}

# the lock beside the folder

test lock-1 {a second run on a folder is refused while the first runs, naming its pid} -body {
    set folder [file join $scratch held]
    set slow [wrapped slow {sleep 1}]
    set first [open |[list env PATH=$slow:$env(PATH) {*}$kuntrim characterize -lut $folder -jobs 1 $small 2>@1] r]
    set owner [pid $first]
    for {set wait 0} {$wait < 100 && ![file exists $folder.lock]} {incr wait} {
        after 50
    }
    set code [catch {exec {*}$kuntrim characterize -lut $folder -jobs 1 $small} message]
    set output [read $first]
    if {[catch {close $first} failure]} {
        error "the first run failed: $failure"
    }
    list $code [string equal $message "kuntrim: kuntrim characterize with pid $owner on [info hostname] holds\
        $folder.lock; wait for it to end, or remove $folder.lock if no kuntrim characterize runs on $folder"] \
        [string match "*characterize: tables in $folder*" $output] \
        [file exists [file join $folder manifest]] [file exists $folder.lock]
} -result {1 1 1 1 0}

test lock-2 {a lock whose pid no longer runs is taken over, and the run says so} -body {
    set folder [file join $scratch stale]
    set dead [exec sh -c {echo $$}]
    set owner [dict create pid $dead start 1 host [info hostname] kind characterize]
    if {[kuntrim::folder::running $owner] ne "0"} {
        error "pid $dead still runs"
    }
    write $folder.lock $owner\n
    lassign [characterize $folder $small] code output
    list $code [string match "*characterize: took over $folder.lock from pid $dead, which no longer runs*" \
        $output] [file exists [file join $folder manifest]] [file exists $folder.lock]
} -result {0 1 1 0}

test lock-3 {a lock that names no pid is refused} -body {
    set folder [file join $scratch blank]
    write $folder.lock ""
    kuntrim::folder::lock $folder characterize
} -returnCodes error -result "the lock [file join $scratch blank.lock] names no run of kuntrim characterize;\
    remove [file join $scratch blank.lock] if no kuntrim characterize runs on [file join $scratch blank]"

test lock-4 {a lock naming a live process that started at another time is taken over} -body {
    set folder [file join $scratch reused]
    set start [kuntrim::folder::started 1]
    if {$start eq ""} {
        error "/proc gives no start of pid 1"
    }
    write $folder.lock "pid 1 start [expr {$start + 1}] host [info hostname] kind characterize\n"
    set path [kuntrim::folder::lock $folder characterize]
    set owner [kuntrim::folder::owner $path]
    kuntrim::folder::unlock $path
    list [dict get $owner pid] [expr {[dict get $owner pid] == [pid]}] [file exists $path]
} -match glob -result {* 1 0}

test lock-5 {a lock that holds only a pid, as earlier runs wrote it, is refused with how to clear it} -body {
    set folder [file join $scratch bare_pid]
    write $folder.lock "1\n"
    kuntrim::folder::lock $folder characterize
} -returnCodes error -result "the lock [file join $scratch bare_pid.lock] names no run of kuntrim characterize;\
    remove [file join $scratch bare_pid.lock] if no kuntrim characterize runs on [file join $scratch bare_pid]"

test lock-6 {a lock of another host is refused with how to clear it} -body {
    set folder [file join $scratch other_host]
    write $folder.lock "pid 1 start 5 host nohost kind characterize\n"
    kuntrim::folder::lock $folder characterize
} -returnCodes error -result "the lock [file join $scratch other_host.lock] names pid 1 on nohost, which this\
    host can't tell is running; remove [file join $scratch other_host.lock] if no kuntrim characterize\
    runs on [file join $scratch other_host]"

test lock-7 {the lock of a run names the run's own pid, start and host} -body {
    set folder [file join $scratch own]
    set path [kuntrim::folder::lock $folder characterize]
    set owner [kuntrim::folder::owner $path]
    set state [kuntrim::folder::running $owner]
    kuntrim::folder::unlock $path
    list [expr {$owner eq [kuntrim::folder::identity characterize]}] $state [file exists $path]
} -result {1 1 0}

# failed runs
# the wrapped ngspice refuses the mismatch deck, which runs after the device
# and rppd tables of the new step are written

test failed-1 {a failed run leaves the old tables and manifest as they were} -body {
    set folder [fixtures failed]
    set before [snapshot $folder]
    set refusing [wrapped refusing {[ "$2" = unit_mismatch.sp ] && { echo "Error: deck refused"; exit 1; }}]
    lassign [characterize $folder [small_with refused_step {dict set spec sweep vgs_step 0.05}] $refusing] \
        code output
    set fresh [glob -nocomplain -directory $scratch failed.new-*]
    list $code [string match "*ngspice failed: unit_mismatch exited with an error*" $output] \
        [expr {[snapshot $folder] eq $before}] [file exists $folder.lock] [llength $fresh]
} -result {1 1 1 0 0}

test failed-2 {after a failed run the old tables still answer} -body {
    exec {*}$kuntrim query -lut [file join $scratch failed] $small sg13_lv_nmos tt_27 0.13 0.5 0.2 id
} -result 3.26062e-06

test failed-3 {the next run replaces the tables and clears the failed run's folder} -body {
    set folder [file join $scratch failed]
    lassign [characterize $folder $small] code output
    list $code [glob -nocomplain -tails -directory $scratch failed*] \
        [expr {[lindex [snapshot $folder] 0] ne [lindex [snapshot $fixtures] 0]}]
} -result {0 failed 1}

# a folder of tables that characterize did not write

test folder-1 {a table folder holding other files is refused and left as it was} -body {
    set folder [file join $scratch foreign]
    file delete -force $folder
    file mkdir $folder
    write [file join $folder notes.txt] "kept\n"
    lassign [characterize $folder $small] code output
    list $code [string match "*holds files that no kuntrim run wrote, among them notes.txt*" $output] \
        [viewFile notes.txt $folder] [glob -nocomplain -tails -directory $scratch foreign*]
} -result {1 1 kept foreign}

test folder-2 {a refused run leaves no folder beside the tables} -body {
    set folder [file join $scratch refused_run]
    file delete -force $folder
    lassign [characterize $folder [small_with refused_kit {dict set spec kit nokit}]] code output
    list $code [glob -nocomplain -tails -directory $scratch refused_run*]
} -result {1 {}}

# the kit of the tables

# the committed tables as if made for another kit
proc other_kit {name} {
    set folder [fixtures $name]
    foreach path [glob -directory $folder *.tbl manifest] {
        set text [viewFile [file tail $path] $folder]
        regsub -all {\mkit ihp-sg13g2\M} $text {kit nokit} text
        write $path $text
    }
    return $folder
}

test kit-1 {tables of another kit are refused, naming both kits} -body {
    checked $small [other_kit kit_other]
} -returnCodes error -result "the tables in [file join $scratch kit_other] were made for the kit nokit, and\
    the specification names the kit ihp-sg13g2; run kuntrim characterize again"

# a PDK_ROOT where the kit nokit is installed beside a link to the real one
proc fake_root {} {
    set folder [file join $::scratch pdk_root]
    file delete -force $folder
    file mkdir [file join $folder nokit libs.tech ngspice]
    file link -symbolic [file join $folder ihp-sg13g2] [file join $::env(PDK_ROOT) ihp-sg13g2]
    return $folder
}

test kit-2 {a specification of another installed kit refuses the ihp-sg13g2 tables in kuntrim query} -body {
    set spec_path [small_with nokit_spec {dict set spec kit ihp-sg13g2}]
    write $spec_path [string map {{kit ihp-sg13g2} {kit nokit}} [viewFile [file tail $spec_path] $scratch]]
    exec env PDK_ROOT=[fake_root] {*}$kuntrim query -lut $fixtures $spec_path sg13_lv_nmos tt_27 0.13 0.5 0.2 id
} -returnCodes error -result "kuntrim: the tables in $fixtures were made for the kit ihp-sg13g2, and the\
    specification names the kit nokit; run kuntrim characterize again"

test kit-3 {a manifest without its kit line is refused} -body {
    checked $small [fixtures kit_none manifest {set lines [lsearch -all -inline -not $lines {kit *}]}]
} -returnCodes error -result "[file join $scratch kit_none manifest] lacks its kit line"

test kit-4 {one table of another kit under the manifest's kit is refused, naming both} -body {
    set folder [fixtures kit_table rppd.tbl {set lines [lmap line $lines {string map {{kit ihp-sg13g2} {kit nokit}} $line}]}]
    checked $small $folder
} -returnCodes error -match glob -result "*rppd.tbl was written with kit nokit, the specification has kit ihp-sg13g2;*"

# names and numbers of the command line, refused before any table is read

set none [file join $scratch none]
set spec_path [file join $root spec trim_osc.tcl]
set corners "tt_27 tt_m40 tt_125 ss_27 ss_m40 ss_125 ff_27 ff_m40 ff_125"
foreach {number arguments message} [list \
    1 {query SPEC sg13_lv_foo tt_27 0.13 0.5 0.2 id} \
        "unknown device 'sg13_lv_foo', the specification has sg13_lv_nmos sg13_lv_pmos" \
    2 {query SPEC sg13_lv_nmos tt_99 0.13 0.5 0.2 id} \
        "unknown corner 'tt_99', the specification has $corners" \
    3 {query SPEC rppd tt_99 typ rsh} "unknown corner 'tt_99', the specification has $corners" \
    4 {query SPEC rppd tt_27 hot rsh} "unknown resistor section 'hot', the specification has typ bcs wcs" \
    5 {frequency SPEC tt_99 typ 32} "unknown corner 'tt_99', the specification has $corners" \
    6 {frequency SPEC tt_27 res_typ 32} \
        "unknown resistor section 'res_typ', the specification has typ bcs wcs" \
    7 {ring SPEC ff_99} "unknown corner 'ff_99', the specification has $corners" \
    8 {query SPEC sg13_lv_nmos tt_27 0.13 0.5x 0.2 id} "VGS '0.5x' is not a number" \
    9 {query SPEC sg13_lv_nmos tt_27 0,13 0.5 0.2 id} "L '0,13' is not a number" \
    10 {query SPEC sg13_lv_nmos tt_27 0.13 0.5 NaN id} "VDS 'NaN' is not a number" \
    11 {query -w 1u SPEC sg13_lv_nmos tt_27 0.13 0.5 0.2 id} "-w '1u' is not a number" \
    12 {frequency SPEC tt_27 typ 3x} "CODE '3x' is not a decimal integer" \
    13 {ring -current 3.84u SPEC tt_27} "-current '3.84u' is not a number" \
] {
    test argument-$number "kuntrim [lindex $arguments 0] refuses: $message" -body {
        set words [lassign $arguments command]
        exec {*}$kuntrim $command -lut $none {*}[string map [list SPEC $spec_path] $words]
    } -returnCodes error -result "kuntrim: $message"
}

test argument-14 {with the names right, a missing folder of tables is named} -body {
    exec {*}$kuntrim frequency -lut $none $spec_path tt_27 typ 32
} -returnCodes error -result "kuntrim: no table manifest [file join $none manifest]; run kuntrim characterize first"

file delete -force $scratch
# the unit finger's mismatch table

test mismatch-1 {the unit's sigma reads back from the table} -body {
    format %.4f [dict get [kuntrim::lut::load_mismatch $fixtures] unit_sigma_pct]
} -result [format %.4f [lindex [regexp -inline -line {^unit_sigma_pct (\S+)$} [viewFile unit_mismatch.tbl $fixtures]] 1]]

proc mismatch_copy {name changes} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [string map $changes [viewFile unit_mismatch.tbl $::fixtures]]
    set channel [open [file join $folder unit_mismatch.tbl] w]
    puts $channel $text
    close $channel
    return $folder
}

test mismatch-2 {a garbled sigma is refused} -body {
    kuntrim::lut::load_mismatch [mismatch_copy garbled_sigma {"unit_sigma_pct " "unit_sigma_pct x"}]
} -returnCodes error -match glob -result {unit_mismatch.tbl: garbled unit_sigma_pct *}

test mismatch-3 {a table without its sigma or without the table is refused} -body {
    set text [viewFile unit_mismatch.tbl $fixtures]
    regexp -line {^unit_sigma_pct .*$} $text line
    list [catch {kuntrim::lut::load_mismatch [mismatch_copy no_sigma [list $line\n ""]]} one] $one \
        [catch {kuntrim::lut::load_mismatch [file join $scratch none]} two]
} -result {1 {unit_mismatch.tbl lacks its unit_sigma_pct line} 1}

file delete -force $scratch
cleanupTests
