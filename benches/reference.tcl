lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

set root $kuntrim::root
try {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set; the bench runs under signoff"
        }
    }
    lassign [kuntrim::reference::run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $::env(SIGNOFF_CORNER) [file join $root spec trim_osc.tcl] [file join $root build lut] \
        [file join $root sizes trim_osc.tcl]] figures notes
} on error {message} {
    puts stderr "reference bench at [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {no corner}}]: $message"
    exit 1
}

foreach note $notes {
    puts "note: $note"
}
dict for {name value} $figures {
    if {$value eq "nan"} {
        puts "$name = nan"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}
