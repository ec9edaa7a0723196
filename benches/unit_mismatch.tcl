# the Monte Carlo of benches/unit_mismatch.sp in a run folder, and its
# figures read from the ngspice log: tclsh benches/unit_mismatch.tcl FOLDER
set unit_mismatch_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $unit_mismatch_root kuntrim lib]
package require kuntrim

set unit_mismatch_names {count unit_na unit_sigma_pct gm_over_id}
set unit_mismatch_kit ihp-sg13g2

# a spread this small means that every sample repeated the first
set unit_mismatch_least_sigma_pct 0.1

proc mismatch_figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]
                && $name in $::unit_mismatch_names} {
            if {![string is double -strict $value]} {
                error "unreadable $name in the log: '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name $::unit_mismatch_names {
        if {![dict exists $figures $name]} {
            error "the log lacks $name"
        }
    }
    if {[dict get $figures count] < 2} {
        error "no spread from [dict get $figures count] samples"
    }
    if {[dict get $figures unit_sigma_pct] < $::unit_mismatch_least_sigma_pct} {
        error "sigma(I)/I of [dict get $figures unit_sigma_pct] % is below\
            $::unit_mismatch_least_sigma_pct %, so the samples repeat one draw"
    }
    return $figures
}

# two runs of the same seed must print the same digits
proc mismatch_same {first second} {
    set differ {}
    foreach name $::unit_mismatch_names {
        if {[dict get $first $name] ne [dict get $second $name]} {
            lappend differ "$name [dict get $first $name] against [dict get $second $name]"
        }
    }
    if {[llength $differ]} {
        error "the runs differ: [join $differ {, }]"
    }
    return
}

# the kit's .spiceinit on one thread, the dac_unit netlist and the deck in a
# fresh folder, whose lock the run holds until the log is read
proc mismatch_run {folder} {
    set kit $::unit_mismatch_kit
    set inputs [list [file join $::unit_mismatch_root build netlist dac_unit.spice] \
        [file join $::unit_mismatch_root benches unit_mismatch.sp]]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    foreach path $inputs {
        if {![file isfile $path]} {
            error "no $path"
        }
    }

    kuntrim::folder::hold $folder unit-mismatch {
        kuntrim::ngspice::prepare $folder $kit $inputs
        set log [file join $folder unit_mismatch.log]
        set command {cd "$1" && exec ngspice -b unit_mismatch.sp >unit_mismatch.log 2>&1}
        if {[catch {exec env PDK=$kit sh -c $command sh $folder} message]} {
            error "ngspice failed ([lindex [split [string trim $message] \n] end]); see $log"
        }
        set channel [open $log]
        set figures [mismatch_figures [read $channel]]
        close $channel
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "unit_mismatch.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/unit_mismatch.tcl FOLDER"
        exit 1
    }
    if {[catch {
        set figures [mismatch_run [lindex $argv 0]]
        foreach name $unit_mismatch_names {
            puts "$name = [dict get $figures $name]"
        }
    } message]} {
        puts stderr "unit_mismatch: $message"
        exit 1
    }
}
