set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

proc main {root} {
    set netlist [file join $root build netlist trim_osc.spice]
    set base [file join $root build clock_fine]
    set code [dict get [kuntrim::size::load [file join $root sizes trim_osc.tcl]] typical_code]
    set header [kuntrim::header::recorded]
    set hash [kuntrim::ngspice::netlist_hash $netlist]
    set version [kuntrim::ngspice::version]

    # bench step first, it fails sooner
    lassign [kuntrim::transient::startup_run [file join $base bench] $header $netlist $code $kuntrim::transient::step] bench
    lassign [kuntrim::transient::startup_run [file join $base fine] $header $netlist $code $kuntrim::clock_fine::step] fine

    set bench_f [dict get $bench f_mhz]
    set fine_f [dict get $fine f_mhz]
    set values [dict create \
        corner $kuntrim::header::recorded_corner \
        code $code \
        step_s $kuntrim::clock_fine::step \
        bench_step_s $kuntrim::transient::step \
        option [kuntrim::header::option_line $header] \
        netlist_sha256 $hash \
        ngspice $version \
        f_mhz [format %.9g $fine_f] \
        ring_mhz [format %.9g [dict get $fine ring_mhz]] \
        ring_error_pct [format %.4g [dict get $fine ring_error_pct]] \
        idd_ua [format %.6g [dict get $fine idd_ua]] \
        bench_f_mhz [format %.9g $bench_f] \
        bench_difference_pct [format %.4g [expr {($bench_f / $fine_f - 1.0) * 100.0}]]]
    set path [file join $root tests cases clock fine_tt_27.txt]
    kuntrim::clock_fine::write_reference $path $values
    puts [kuntrim::ngspice::read_file $path]
}

if {[catch {main $root} message]} {
    puts stderr "clock-fine: $message"
    exit 1
}
