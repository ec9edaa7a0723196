set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

# an empty run folder for a make target, refused where the folder holds
# files that no kuntrim run wrote
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/run_folder.tcl FOLDER"
    exit 1
}
if {[catch {kuntrim::folder::fresh [lindex $argv 0]} message]} {
    puts stderr "run folder: $message"
    exit 1
}
