#!/usr/bin/env tclsh
# kuntrim: sizes, characterizes and trims the trim_osc clock

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here lib]
package require kuntrim

if {[catch {kuntrim::main {*}$argv} message options]} {
    if {[dict get $options -errorcode] eq "KUNTRIM USAGE"} {
        puts $message
        exit 0
    }
    puts stderr "kuntrim: $message"
    exit 1
}
