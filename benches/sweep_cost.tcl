# cpu seconds of the sweep bench's decks at tt_27: the DC sweep, and a ring
# period of its transients at codes 0 and 127

set here [file dirname [file normalize [info script]]]
source [file join $here block_cost.tcl]

namespace eval sweep_cost {
    variable codes {0 127}
}

# analysis time of a log that ran one analysis
proc sweep_cost::dc_seconds {log} {
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)\s*$} $log]
    if {[llength $found] != 2} {
        error "the log gives the total analysis time [expr {[llength $found] / 2}] times, not once"
    }
    set seconds [lindex $found 1]
    if {![string is double -strict $seconds] || $seconds != $seconds || $seconds <= 0 || $seconds == Inf} {
        error "unreadable total analysis time '$seconds'"
    }
    return $seconds
}

# rising edges of the restored ring in a transient of the sweep
proc sweep_cost::ring_periods {data vdd} {
    lassign [kuntrim::reference::read_data $data $kuntrim::sweep::signals] times columns
    set found [kuntrim::clock::crossings $times [dict get $columns rck] [expr {$vdd / 2.0}]]
    set periods [llength [kuntrim::clock::edges $found rise [lindex $times 0]]]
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
    set header [kuntrim::fine::signoff_header]
    set vdd [kuntrim::header::supply $header]
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set sizes [kuntrim::size::load [file join $root sizes trim_osc.tcl]]
    set diode [kuntrim::sweep::diode [kuntrim::reference::read_file $netlist]]

    kuntrim::folder::hold $folder bench {
        kuntrim::ngspice::prepare $folder $kuntrim::fine::kit
        kuntrim::reference::write_file [file join $folder header.spice] $header
        set ::env(PDK) $kuntrim::fine::kit

        set deck [with_rusage [kuntrim::sweep::dc_deck header.spice [list $netlist] $diode dc.dat] ""]
        kuntrim::reference::simulate $folder dc $deck {}
        puts [format "dc_s = %.6g" [dc_seconds [kuntrim::reference::read_file [file join $folder dc.log]]]]

        foreach code $codes {
            set predicted [kuntrim::sweep::predicted $spec [file join $root build lut] $sizes tt_27 typ $code]
            set stop [expr {$kuntrim::sweep::periods / $predicted}]
            set deck [with_rusage [kuntrim::sweep::tran_deck header.spice [list $netlist] $code $stop $diode \
                tran_$code.dat] trantime]
            kuntrim::reference::simulate $folder tran_$code $deck {}
            set seconds [block_cost::transient_seconds [kuntrim::reference::read_file [file join $folder tran_$code.log]]]
            set periods [ring_periods [kuntrim::reference::read_file [file join $folder tran_$code.dat]] $vdd]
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
