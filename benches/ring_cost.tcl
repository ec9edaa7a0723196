proc ring_cost {log} {
    set seconds ""
    set periods ""
    foreach line [split $log \n] {
        if {[regexp {^Transient analysis time = (\S+)\s*$} $line -> value]} {
            set seconds $value
        } elseif {[regexp {^ring_periods = (\S+)\s*$} $line -> value]} {
            set periods $value
        }
    }
    if {$seconds eq "" || $periods eq ""} {
        error "the log lacks the transient time or ring_periods"
    }
    if {![string is double -strict $seconds] || ![string is double -strict $periods]} {
        error "unreadable figure in the log: '$seconds' seconds, '$periods' periods"
    }
    if {$seconds <= 0 || $periods < 1} {
        error "no cost from $seconds s over $periods periods"
    }
    return [expr {$seconds / $periods}]
}

if {[info exists argv0] && [file tail $argv0] eq "ring_cost.tcl"} {
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set channel [open $path]
        set log [read $channel]
        close $channel
        puts [format "cost_s_per_period = %.4g" [ring_cost $log]]
    } message]} {
        puts stderr "ring_cost: $message"
        exit 1
    }
}
