# reads the figures of benches/unit_mismatch.sp from its ngspice log
set unit_mismatch_names {count unit_na unit_sigma_pct gm_over_id}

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

if {[info exists argv0] && [file tail $argv0] eq "unit_mismatch.tcl"} {
    if {[catch {
        set channel [open [lindex $argv 0]]
        set figures [mismatch_figures [read $channel]]
        close $channel
        foreach name $unit_mismatch_names {
            puts "$name = [dict get $figures $name]"
        }
    } message]} {
        puts stderr "unit_mismatch: $message"
        exit 1
    }
}
