lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

namespace eval sweep_cost {
    variable codes {0 127}
}

# ring rises in a sweep transient
proc sweep_cost::ring_periods {data vdd} {
    lassign [kuntrim::ngspice::read_data $data $kuntrim::transient::signals] times columns
    set found [kuntrim::wave::crossings $times [dict get $columns rck] [expr {$vdd / 2.0}]]
    set periods [llength [kuntrim::wave::edges $found rise [lindex $times 0]]]
    if {$periods < 1} {
        error "the restored ring never rises"
    }
    return $periods
}

proc sweep_cost::with_rusage {deck what} {
    if {[regsub -line {^\.endc$} $deck [string trim "rusage $what"]\n.endc deck] != 1} {
        error "the deck has no .endc"
    }
    return $deck
}

proc sweep_cost::main {} {
    variable codes
    set root $kuntrim::root
    set netlist [file normalize [file join $root build netlist trim_osc.spice]]
    set folder [file join $root build sweep_cost]
    set header [kuntrim::header::recorded]
    set vdd [kuntrim::header::supply $header]
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set sizes [kuntrim::size::load [file join $root sizes trim_osc.tcl]]
    set diode [kuntrim::circuit::diode [kuntrim::ngspice::read_file $netlist]]

    kuntrim::folder::hold $folder bench {
        kuntrim::ngspice::prepare $folder $kuntrim::header::kit
        kuntrim::ngspice::write_file [file join $folder header.spice] $header
        set deck [with_rusage [kuntrim::sweep::dc_deck header.spice [list $netlist] $diode dc.dat] ""]
        kuntrim::ngspice::with_kit $kuntrim::header::kit {
            kuntrim::ngspice::simulate $folder dc $deck
        }
        puts [format "dc_s = %.6g" [kuntrim::ngspice::seconds [kuntrim::ngspice::read_file [file join $folder dc.log]] "Total analysis time (seconds)"]]

        foreach code $codes {
            set predicted [kuntrim::transient::predicted $spec [file join $root build lut] $sizes tt_27 typ $code]
            set stop [expr {$kuntrim::transient::periods / $predicted}]
            set deck [with_rusage [kuntrim::transient::deck header.spice [list $netlist] $code $stop $diode \
                tran_$code.dat] trantime]
            kuntrim::ngspice::with_kit $kuntrim::header::kit {
                kuntrim::ngspice::simulate $folder tran_$code $deck
            }
            set seconds [kuntrim::ngspice::seconds [kuntrim::ngspice::read_file [file join $folder tran_$code.log]] \
                "Transient analysis time"]
            set periods [ring_periods [kuntrim::ngspice::read_file [file join $folder tran_$code.dat]] $vdd]
            puts [format "code_%d_transient_s = %.6g" $code $seconds]
            puts "code_${code}_ring_periods = $periods"
            puts [format "code_%d_s_per_ring_period = %.4g" $code [expr {$seconds / $periods}]]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "sweep_cost.tcl"} {
    if {[catch sweep_cost::main message]} {
        puts stderr "sweep_cost: $message"
        exit 1
    }
}
