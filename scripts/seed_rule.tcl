# A mismatch deck must run setseed and reset before its first analysis, or
# its first draws follow the clock.
proc seed_rule {deck} {
    if {![regexp -nocase -line {^\.lib\s+\S+\s+\S+_mismatch\s*$} $deck]} {
        return
    }
    if {[regexp -nocase -line {^\s*(?:set\s+rndseed|\.options?\s.*\mseed\s*=).*$} $deck line]} {
        error "the deck seeds with '[string trim $line]', use setseed and reset"
    }
    if {![regexp -nocase {\n\.control\s*\n(.*?)\n\.endc} $deck -> control]} {
        error "the deck draws mismatch samples but has no .control block"
    }
    set lines {}
    foreach line [split $control \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    if {![regexp {^setseed\s+\d+$} [lindex $lines 0]] || [lindex $lines 1] ne "reset"} {
        error "the .control block must open with 'setseed N' and 'reset', not\
            '[lindex $lines 0]' and '[lindex $lines 1]'"
    }
    return
}

if {[info exists argv0] && [file tail $argv0] eq "seed_rule.tcl"} {
    set status 0
    foreach path $argv {
        if {[catch {
            set channel [open $path]
            set deck [read $channel]
            close $channel
            seed_rule $deck
        } message]} {
            puts stderr "seed_rule: $path: $message"
            set status 1
        }
    }
    exit $status
}
