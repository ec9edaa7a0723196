set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/dac_mismatch.tcl FOLDER SAMPLES"
    exit 1
}
lassign $argv folder samples
set corner tt_27
set netlists [lmap cell {bias_ref dac} {file join $root build netlist $cell.spice}]

if {[catch {
    set spec [file join $root spec trim_osc.tcl]
    lassign [kuntrim::dac_mismatch::run $folder $spec $corner $samples $netlists] seed figures
    puts [kuntrim::dac_mismatch::report $figures $seed $corner]
    set carry [dict get $figures 63->64]
    kuntrim::dac_mismatch::check_carry [dict get $carry mean] [dict get $carry sigma] \
        [dict get [kuntrim::spec::load $spec] design carry_sigmas]
} message]} {
    puts stderr "dac_mismatch: $message"
    exit 1
}
