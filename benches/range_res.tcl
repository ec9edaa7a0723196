lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

kuntrim::bench range_res kuntrim::range_res::run
