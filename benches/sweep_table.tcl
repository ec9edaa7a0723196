# frequency against code at three corners, from the run folders of the sweep
# bench: IDAC of each code from the DC sweep on the line from code 0 to 127,
# and the transients where the bench ran them

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

set folder build/signoff/trim_osc.sim.sweep/spec/sweep
set output doc/plots/sweep_codes.csv
set corners {tt_27 ss_m40 ff_125}
if {[llength $argv] > 0} {
    set folder [lindex $argv 0]
}

set lines [list "# written by benches/sweep_table.tcl from the run folders in $folder" \
    "corner,code,idac_ua,f_line_mhz,f_transient_mhz"]
foreach corner $corners {
    set path [file join $folder $corner]
    set dc [kuntrim::sweep::read_dc [kuntrim::reference::read_file [file join $path dc.dat]]]
    set log [kuntrim::reference::read_file [file join $path command.log]]
    set run [kuntrim::reference::read_log $log [kuntrim::sweep::figure_names $kuntrim::sweep::corner_codes]]
    set idac [dict get $dc idac]
    set slope [expr {([dict get $run f_127_mhz] - [dict get $run f_0_mhz]) / ([lindex $idac 127] - [lindex $idac 0])}]
    for {set code 0} {$code < 128} {incr code} {
        set line [expr {[dict get $run f_0_mhz] + $slope * ([lindex $idac $code] - [lindex $idac 0])}]
        set transient ""
        if {[dict exists $run f_${code}_mhz]} {
            set transient [format %.6f [dict get $run f_${code}_mhz]]
        }
        lappend lines [format "%s,%d,%.6f,%.6f,%s" $corner $code [expr {[lindex $idac $code] * 1e6}] $line $transient]
    }
}
kuntrim::reference::write_file $output [join $lines \n]\n
puts "wrote $output"
