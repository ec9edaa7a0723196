set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set kit ihp-sg13g2
set base [file join $root build reference_supply]
set runs {ss_m40 wcs 1.08 ss_m40 wcs 1.32 ff_125 bcs 1.08 ff_125 bcs 1.32 ff_m40 wcs 1.08 ff_m40 wcs 1.32}
if {[llength $argv]} {
    set runs $argv
}
if {[llength $runs] % 3} {
    puts stderr "usage: tclsh scripts/reference_supply.tcl ?CORNER RES VDD ...?"
    exit 1
}

set spec_path [file join $root spec trim_osc.tcl]
set spec [kuntrim::spec::load $spec_path]
set lut [file join $root build lut]
set sizes_path [file join $root sizes trim_osc.tcl]

# both cells, as in signoff's netlist
set netlist ""
foreach cell {bias_ref dac} {
    append netlist [kuntrim::ngspice::read_file [file join $root build netlist $cell.spice]] \n
}

# signoff header at another supply
proc header {spec corner res vdd} {
    set conditions [kuntrim::spec::corner $spec $corner]
    set process [dict get $conditions process]
    set text "* $corner with res_$res at $vdd V\n"
    append text ".lib cornerMOSlv.lib mos_$process\n.lib cornerMOShv.lib mos_$process\n"
    append text ".lib cornerRES.lib res_$res\n.lib cornerCAP.lib cap_typ\n"
    append text ".lib cornerHBT.lib hbt_typ\n.lib cornerDIO.lib dio_$process\n"
    append text ".option seed=1 method=gear chgtol=1e-16 trtol=2\n"
    append text ".temp [dict get $conditions temp]\n.param vdd=$vdd\n"
    return $text
}

set failed 0
foreach {corner res vdd} $runs {
    set folder [file join $base $corner-$res-$vdd]
    if {[catch {
        kuntrim::folder::hold $folder bench {
            kuntrim::ngspice::prepare $folder $kit
            kuntrim::ngspice::write_file [file join $folder header.spice] [header $spec $corner $res $vdd]
            kuntrim::ngspice::write_file [file join $folder cells.spice] $netlist
            kuntrim::ngspice::with_kit $kit {
                kuntrim::reference::run $folder [file join $folder header.spice] [file join $folder cells.spice] \
                    $corner $spec_path $lut $sizes_path
            }
        }
    } result]} {
        puts "$corner res_$res $vdd V: the bench failed: $result"
        set failed 1
        continue
    }
    lassign $result figures notes

    # The bench predicts at the corner's supply, so rho VDD / R is scaled to this one.
    set scale [expr {$vdd / [dict get [kuntrim::spec::corner $spec $corner] vdd]}]
    set own [dict get {typ iref_ua bcs iref_bcs_ua wcs iref_wcs_ua} $res]
    set predicted [dict get {typ predicted_ua bcs predicted_bcs_ua wcs predicted_wcs_ua} $res]
    set error [expr {([dict get $figures $own] / ([dict get $figures $predicted] * $scale) - 1.0) * 100.0}]
    set least [lsearch -inline -glob $notes {the least headroom*}]
    puts [format "%s res_%s %s V: headroom_mv %.1f, phase_margin_deg %.1f, loop_gain_db %.1f, settle_us %s,\
        iref_ua %.4f, iref_error_pct %+.3f; %s" $corner $res $vdd [dict get $figures headroom_mv] \
        [dict get $figures phase_margin_deg] [dict get $figures loop_gain_db] [dict get $figures settle_us] \
        [dict get $figures $own] $error $least]
}
exit $failed
