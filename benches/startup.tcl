lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

kuntrim::bench startup kuntrim::startup::run
