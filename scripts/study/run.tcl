set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set kit ihp-sg13g2
set base [file join $root build study]
set processes {tt ss ff}
set resistors {typ bcs wcs}
set supplies {low 1.14 typical 1.20 high 1.26}
set iref_names {iref_m40 iref_27 iref_125 iref_1v14 iref_1v26}

# A reference that settles below this has found its zero-current state.
set least_iref_ua 0.1

set references {
    vgs_r       {deck vgs_r.sp       netlist {}}
    vgs_r_ptat  {deck vgs_r_ptat.sp  netlist {}}
    ratiometric {deck ratiometric.sp netlist bias_ref.spice}
}

# logs with warnings are noted
proc simulate {folder name deck names files} {
    set figures [kuntrim::ngspice::run_one $folder $::kit $name $deck $names $files]
    set text [kuntrim::ngspice::log_text [file join $folder worker1] $name]
    set warnings [llength [regexp -all -inline -nocase -line {^.*warning.*$} $text]]
    if {$warnings} {
        lappend ::warned "[file tail [file dirname $folder]]/[file tail $folder] ($warnings)"
    }
    return $figures
}

# tt and res_typ swapped per crossing
proc crossing_deck {text process resistor} {
    foreach {pattern section} [list \
            {(?n)^\.lib cornerMOSlv\.lib mos_tt$} ".lib cornerMOSlv.lib mos_$process" \
            {(?n)^\.lib cornerRES\.lib res_typ$} ".lib cornerRES.lib res_$resistor"] {
        if {[regsub -all $pattern $text $section text] != 1} {
            error "the deck must hold exactly one line matching $pattern"
        }
    }
    return $text
}

# ring.sp with a scaled bias
proc ring_deck {text label vdd scale} {
    set lines [split $text \n]
    set body {}
    set sources 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^ibias\s+vdd\s+vn\s+(\S+)\s*$} $line -> value]} {
            set line "ibias vdd vn {$value*$scale}"
            incr sources
        }
        lappend body $line
    }
    if {$sources != 1} {
        error "benches/ring.sp must hold exactly one ibias line from vdd to vn, not $sources"
    }
    set deck "* ring bench at tt_27, vdd $vdd V, bias scaled by $scale for $label\n"
    append deck ".lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=$vdd\n.include cs_stage.spice\n"
    append deck [join $body \n]
    return $deck
}

proc study {} {
    global root base processes resistors supplies iref_names least_iref_ua references

    set ::warned {}
    set ::env(PDK) $::kit
    set ring_text [kuntrim::ngspice::read_file [file join $root benches ring.sp]]
    set cs_stage [file join $root build netlist cs_stage.spice]
    if {![file isfile $cs_stage]} {
        error "$cs_stage is missing, run make build/netlist/cs_stage.spice"
    }

    # references at the 27 crossings
    set results {}
    dict for {reference setup} $references {
        set text [kuntrim::ngspice::read_file [file join $root scripts study [dict get $setup deck]]]
        set files {}
        foreach netlist [dict get $setup netlist] {
            set path [file join $root build netlist $netlist]
            if {![file isfile $path]} {
                error "$path is missing, run make build/netlist/$netlist"
            }
            lappend files $path
        }
        foreach process $processes {
            foreach resistor $resistors {
                set crossing ${process}_$resistor
                set figures [simulate [file join $base $reference $crossing] $reference \
                    [crossing_deck $text $process $resistor] $iref_names $files]
                dict for {name value} $figures {
                    if {$value < $least_iref_ua} {
                        error "$reference at $crossing: $name is $value uA, below $least_iref_ua uA"
                    }
                }
                dict set results $reference $crossing $figures
            }
        }
    }

    # spread and temperature change
    set summary {}
    dict for {reference crossings} $results {
        set lowest {}
        set highest {}
        set worst {0 {}}
        dict for {crossing figures} $crossings {
            set middle [dict get $figures iref_27]
            foreach temperature {m40 27 125} {
                set value [dict get $figures iref_$temperature]
                set where "[lindex [split $crossing _] 0]_${temperature}_res_[lindex [split $crossing _] 1]"
                if {$lowest eq "" || $value < [lindex $lowest 0]} {
                    set lowest [list $value $where]
                }
                if {$highest eq "" || $value > [lindex $highest 0]} {
                    set highest [list $value $where]
                }
                set change [expr {($value / $middle - 1) * 100}]
                if {abs($change) > abs([lindex $worst 0])} {
                    set worst [list $change $where]
                }
            }
        }
        set typical [dict get $crossings tt_typ]
        dict set summary $reference [dict create \
            iref [dict get $typical iref_27] \
            spread [expr {[lindex $highest 0] / [lindex $lowest 0]}] \
            highest $highest lowest $lowest worst $worst \
            low [expr {[dict get $typical iref_1v14] / [dict get $typical iref_27]}] \
            high [expr {[dict get $typical iref_1v26] / [dict get $typical iref_27]}]]
    }

    # ring at a fixed bias
    set ring {}
    foreach {supply vdd} $supplies {
        dict set ring fixed $supply [dict get [simulate [file join $base ring fixed_$supply] ring \
            [ring_deck $ring_text fixed $vdd 1.0] ring_mhz [list $cs_stage]] ring_mhz]
    }

    # ring with each reference's supply dependence
    dict for {reference figures} $summary {
        dict set ring $reference typical [dict get $ring fixed typical]
        foreach supply {low high} {
            set scale [format %.6f [dict get $figures $supply]]
            dict set ring $reference $supply [dict get [simulate \
                [file join $base ring ${reference}_$supply] ring \
                [ring_deck $ring_text $reference [dict get $supplies $supply] $scale] \
                ring_mhz [list $cs_stage]] ring_mhz]
        }
    }

    set span [expr {[dict get $supplies high] - [dict get $supplies low]}]
    dict for {label frequencies} $ring {
        dict set ring $label pushing [expr {([dict get $frequencies high] - [dict get $frequencies low])
            / [dict get $frequencies typical] / $span * 100}]
    }
    return [list $summary $ring]
}

proc report {summary ring} {
    set rule "=========== ========= ======= ============ ======== ======== ======== ======== ========"
    puts $rule
    puts "Reference   IREF tt27 Spread  Worst change IREF     IREF     Ring MHz Ring MHz Pushing"
    puts "            uA        max/min from 27 C %  1.14 V   1.26 V   1.14 V   1.26 V   %/V"
    puts $rule
    dict for {reference figures} $summary {
        puts [format "%-11s %-9.4f %-7.3f %-12.2f %-8.4f %-8.4f %-8.4f %-8.4f %.1f" \
            $reference [dict get $figures iref] [dict get $figures spread] \
            [lindex [dict get $figures worst] 0] [dict get $figures low] [dict get $figures high] \
            [dict get $ring $reference low] [dict get $ring $reference high] \
            [dict get $ring $reference pushing]]
    }
    puts [format "%-11s %-9s %-7s %-12s %-8.4f %-8.4f %-8.4f %-8.4f %.1f" fixed - - - 1 1 \
        [dict get $ring fixed low] [dict get $ring fixed high] [dict get $ring fixed pushing]]
    puts $rule
    puts "ring at 1.20 V and a fixed bias: [format %.4f [dict get $ring fixed typical]] MHz"
    dict for {reference figures} $summary {
        puts [format "%s: highest %.4f uA at %s, lowest %.4f uA at %s, worst change at %s" \
            $reference {*}[dict get $figures highest] {*}[dict get $figures lowest] \
            [lindex [dict get $figures worst] 1]]
    }
    if {[llength $::warned]} {
        puts "logs with warnings: [join $::warned {, }]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {report {*}[study]} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
