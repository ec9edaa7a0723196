set unit_mismatch_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $unit_mismatch_root kuntrim lib]
package require kuntrim

set unit_mismatch_names {count unit_na unit_sigma_pct gm_over_id}
set unit_mismatch_kit ihp-sg13g2

# A spread this small means that every sample repeated the first draw.
set unit_mismatch_least_sigma_pct 0.1

proc mismatch_figures {log} {
    set figures [kuntrim::ngspice::read_log $log $::unit_mismatch_names]
    if {[dict get $figures count] < 2} {
        error "no spread from [dict get $figures count] samples"
    }
    if {[dict get $figures unit_sigma_pct] < $::unit_mismatch_least_sigma_pct} {
        error "sigma(I)/I of [dict get $figures unit_sigma_pct] % is below\
            $::unit_mismatch_least_sigma_pct %, so the samples repeat one draw"
    }
    return $figures
}

# same seed, same digits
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

# fresh locked folder, one thread
proc mismatch_run {folder} {
    set kit $::unit_mismatch_kit
    set inputs [list [file join $::unit_mismatch_root build netlist dac_unit.spice] \
        [file join $::unit_mismatch_root scripts unit_mismatch.sp]]
    kuntrim::ngspice::available
    foreach path $inputs {
        if {![file isfile $path]} {
            error "no $path"
        }
    }

    kuntrim::folder::hold $folder unit-mismatch {
        kuntrim::ngspice::prepare $folder $kit $inputs
        set deck [kuntrim::ngspice::read_file [file join $folder unit_mismatch.sp]]
        kuntrim::ngspice::with_kit $kit {
            set figures [mismatch_figures [kuntrim::ngspice::simulate $folder unit_mismatch $deck]]
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "unit_mismatch.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/unit_mismatch.tcl FOLDER"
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
