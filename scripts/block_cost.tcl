lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

namespace eval block_cost {
    variable devices {sg13_lv_nmos sg13_lv_pmos}

    # kit cells without transistors
    variable passives {rhigh rppd rsil cap_cmim cap_rfcmim}
}

# instance lines by subcircuit
proc block_cost::cells {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] starts inside $current"
            }
            set current [string tolower [lindex $words 1]]
            if {[dict exists $cells $current]} {
                error "subcircuit $current is defined twice"
            }
            dict set cells $current {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error ".ends outside a subcircuit"
            }
            set current ""
        } elseif {$current ne "" && [string index $first 0] in {x m}} {
            dict lappend cells $current $words
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $cells
}

proc block_cost::whole {value name instance} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$instance gives $name as '$value', not a whole number"
    }
    return $value
}

# A device of ng fingers counts as ng transistors, because Magic extracts
# one per finger.
proc block_cost::count {cells cell {trail {}}} {
    variable devices
    variable passives
    if {$cell in $trail} {
        error "subcircuit $cell holds itself"
    }
    set transistors 0
    set instances 0
    foreach words [dict get $cells $cell] {
        set instance [lindex $words 0]
        set parameters {}
        foreach word $words {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        set model [string tolower [lindex [lsearch -all -inline -not $words *=*] end]]
        set multiplier 1
        if {[dict exists $parameters m]} {
            set multiplier [whole [dict get $parameters m] m $instance]
        }
        if {$model in $devices} {
            set fingers 1
            if {[dict exists $parameters ng]} {
                set fingers [whole [dict get $parameters ng] ng $instance]
            }
            incr transistors [expr {$multiplier * $fingers}]
            incr instances $multiplier
        } elseif {[dict exists $cells $model]} {
            lassign [count $cells $model [concat $trail $cell]] below_transistors below_instances
            incr transistors [expr {$multiplier * $below_transistors}]
            incr instances [expr {$multiplier * $below_instances}]
        } elseif {$model ni $passives} {
            error "$instance in $cell is of $model, which is neither a subcircuit of the netlist nor a kit device"
        }
    }
    return [list $transistors $instances]
}

proc block_cost::transistors {text top} {
    set cells [cells $text]
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        error "the netlist has no subcircuit $top"
    }
    return [count $cells $top]
}

# ring rises after EN
proc block_cost::ring_periods {data vdd} {
    lassign [kuntrim::ngspice::read_data $data $kuntrim::transient::startup_signals] times columns
    set found [kuntrim::wave::crossings $times [dict get $columns rck] [expr {$vdd / 2.0}]]
    set periods [llength [kuntrim::wave::edges $found rise $kuntrim::transient::en_time]]
    if {$periods < 1} {
        error "the restored ring never rises after EN"
    }
    return $periods
}

proc block_cost::main {} {
    set root $kuntrim::root
    set netlist [file join $root build netlist trim_osc.spice]
    set folder [file join $root build block_cost]
    set code [dict get [kuntrim::size::load [file join $root sizes trim_osc.tcl]] typical_code]
    set header [kuntrim::header::recorded]
    lassign [transistors [kuntrim::ngspice::read_file $netlist] trim_osc] transistors instances

    set vdd [kuntrim::header::supply $header]
    lassign [kuntrim::transient::startup_run $folder $header $netlist $code $kuntrim::transient::step "rusage trantime"] \
        figures log
    set seconds [kuntrim::ngspice::seconds [kuntrim::ngspice::read_file $log] "Transient analysis time"]
    set periods [ring_periods [kuntrim::ngspice::read_file [file join $folder tran.dat]] $vdd]

    puts "transistors = $transistors"
    puts "instances = $instances"
    puts [format "transient_s = %.6g" $seconds]
    puts "ring_periods = $periods"
    puts [format "s_per_ring_period = %.4g" [expr {$seconds / $periods}]]
}

if {[info exists argv0] && [file tail $argv0] eq "block_cost.tcl"} {
    if {[catch block_cost::main message]} {
        puts stderr "block_cost: $message"
        exit 1
    }
}
