namespace eval kuntrim::transient {
    # timing and load
    variable en_time 2e-6
    variable stop_time 20e-6
    variable step 4e-9
    variable load 20f
    variable settle_edges 2

    # agreement of the two periods
    variable agreement_pct 0.2

    variable startup_signals {clk clkb rck idd}
    variable signals {clk clkb rck idd vn idac}

    # run length in predicted periods
    variable periods 3.4
    variable retry_periods 3.3
}

# supply, trim code, block and loads
proc kuntrim::transient::circuit {code {en ""} {supply "{vdd}"}} {
    variable en_time
    variable load
    if {$en eq ""} {
        set en "pwl(0 0 $en_time 0 [expr {$en_time + 1e-9}] $supply)"
    }
    set lines "vdd vdd 0 $supply\n"
    append lines "ven en 0 $en\n"
    append lines [kuntrim::circuit::trim_sources $code $supply]
    append lines "xdut vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk clkb trim_osc\n"
    append lines "cclk clk 0 $load\ncclkb clkb 0 $load\n"
    return $lines
}

proc kuntrim::transient::startup_deck {header netlists code data {step ""}} {
    variable stop_time
    if {$step eq ""} {
        set step $kuntrim::transient::step
    }
    set deck "* trim_osc clock at code $code from EN rising\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [circuit $code]
    append deck [kuntrim::circuit::transient_options]
    append deck ".control\n"
    append deck "save v(clk) v(clkb) v(xdut.rck) i(vdd)\n"
    append deck "tran $step $stop_time 0 $step\n"
    append deck "wrdata $data v(clk) v(clkb) v(xdut.rck) i(vdd)\n.endc\n.end\n"
    return $deck
}

proc kuntrim::transient::startup_figures {text vdd} {
    variable en_time
    variable settle_edges
    variable agreement_pct
    variable startup_signals
    lassign [kuntrim::ngspice::read_data $text $startup_signals] times columns
    set level [expr {$vdd / 2.0}]

    # off state
    set clk_off -Inf
    set clkb_off Inf
    set count 0
    foreach time $times clk [dict get $columns clk] clkb [dict get $columns clkb] {
        if {$time >= $en_time} {
            break
        }
        set clk_off [expr {max($clk_off, $clk)}]
        set clkb_off [expr {min($clkb_off, $clkb)}]
        incr count
    }
    if {$count < 2} {
        error "the data holds $count samples before EN rises"
    }
    set supply [lmap value [dict get $columns idd] {expr {-$value}}]
    set idd_off [kuntrim::wave::mean $times $supply [expr {$en_time / 2.0}] $en_time]

    # last two whole periods
    set clk [kuntrim::wave::crossings $times [dict get $columns clk] $level]
    set rises [kuntrim::wave::edges $clk rise $en_time]
    if {[llength $rises] < $settle_edges + 3} {
        error "CLK rises [llength $rises] times after EN rises, fewer than [expr {$settle_edges + 3}]"
    }
    lassign [lrange $rises end-2 end] start middle stop
    set first_period [expr {$middle - $start}]
    set second_period [expr {$stop - $middle}]
    set change [expr {($second_period / $first_period - 1.0) * 100.0}]
    if {abs($change) > $agreement_pct} {
        error [format "the two measured periods differ by %.4g %%, more than %g %%" $change $agreement_pct]
    }
    set period [expr {($stop - $start) / 2.0}]
    set duty [kuntrim::wave::worst_duty [kuntrim::wave::duties [list $start $middle $stop] \
        [kuntrim::wave::edges $clk fall $start]]]

    # ring at the edge restorer
    set rck [kuntrim::wave::crossings $times [dict get $columns rck] $level]
    lassign [kuntrim::wave::ring [kuntrim::wave::edges $rck rise $start] $start $stop $period] \
        ring_period ring_error
    kuntrim::wave::edge_order $clk $rck $en_time

    set idd [kuntrim::wave::mean $times $supply $start $stop]
    if {$idd <= 0} {
        error [format "the supply current %.4g A is not positive" $idd]
    }
    lassign [kuntrim::wave::first_phases $clk $en_time] first high low
    set started [kuntrim::wave::startup $rises $period]

    return [dict create \
        f_mhz [expr {1e-6 / $period}] \
        ring_mhz [expr {1e-6 / $ring_period}] \
        ring_error_pct $ring_error \
        period_change_pct $change \
        duty_pct $duty \
        idd_ua [expr {$idd * 1e6}] \
        idd_off_ua [expr {$idd_off * 1e6}] \
        clk_off_v $clk_off \
        clkb_off_v $clkb_off \
        first_edge_us [expr {($first - $en_time) * 1e6}] \
        first_phase_pct [expr {min($high, $low) / $period * 100.0}] \
        startup_us [expr {($started - $en_time) * 1e6}]]
}

# extra control lines before .endc
proc kuntrim::transient::startup_run {folder header netlist code step {extra ""}} {
    set kit $kuntrim::header::kit
    set vdd [kuntrim::header::supply $header]
    set deck [startup_deck header.spice [list [file normalize $netlist]] $code tran.dat $step]
    if {$extra ne ""} {
        set count [regsub -line {^\.endc$} $deck "$extra\n.endc" deck]
        if {$count != 1} {
            error "the deck has no .endc"
        }
    }

    set text [kuntrim::ngspice::outside $folder $kit $header clock $deck tran.dat]
    return [list [startup_figures $text $vdd] [file join $folder clock.log]]
}

# R1 is held low while the operating point is solved, or the ring would sit
# with every node at its trip voltage.
proc kuntrim::transient::deck {header netlists code stop diode data {supply "{vdd}"}} {
    variable step
    set deck "* trim_osc from its operating point at code $code\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [circuit $code $supply $supply]
    append deck ".ic v(xdut.r1)=0\n"
    append deck [kuntrim::circuit::transient_options]
    append deck ".control\n"
    set vectors "v(clk) v(clkb) v(xdut.rck) i(vdd) v(xdut.vn) [kuntrim::circuit::idac_probe xdut.xdac $diode]"
    append deck "save $vectors\n"
    append deck "tran $step [format %.6g $stop] 0 $step\n"
    append deck "wrdata $data $vectors\n.endc\n.end\n"
    return $deck
}

# too short, with time needed
proc kuntrim::transient::short {message needed} {
    return -code error -errorcode [list KUNTRIM SHORT $needed] $message
}

# Periods are measured between edges of the kind that CLK makes first,
# since the flip-flop can start either way.
proc kuntrim::transient::figures {text vdd} {
    variable signals
    variable retry_periods
    variable agreement_pct
    lassign [kuntrim::ngspice::read_data $text $signals] times columns
    set level [expr {$vdd / 2.0}]
    set begin [lindex $times 0]

    set clk [kuntrim::wave::crossings $times [dict get $columns clk] $level]
    set rck [kuntrim::wave::crossings $times [dict get $columns rck] $level]
    set ring_rises [kuntrim::wave::edges $rck rise $begin]
    set kind [expr {[llength $clk] ? [lindex $clk 0 1] : "rise"}]
    set other [expr {$kind eq "rise" ? "fall" : "rise"}]
    set anchors [kuntrim::wave::edges $clk $kind $begin]
    if {[llength $anchors] < 4} {
        if {[llength $anchors] >= 2} {
            set estimate [expr {[lindex $anchors 1] - [lindex $anchors 0]}]
            set first [lindex $anchors 0]
        } elseif {[llength $ring_rises] >= 2} {
            set estimate [expr {2.0 * ([lindex $ring_rises 1] - [lindex $ring_rises 0])}]
            set first [lindex $ring_rises 0]
        } else {
            short "CLK has [llength $clk] edges and RCK rises [llength $ring_rises] times, too few to measure" ""
        }
        short "CLK makes [llength $anchors] edges of its first kind, fewer than one settling and two measured periods need" \
            [expr {$first + $retry_periods * $estimate}]
    }
    lassign [lrange $anchors end-2 end] start middle stop
    set first_period [expr {$middle - $start}]
    set second_period [expr {$stop - $middle}]
    set period [expr {($stop - $start) / 2.0}]
    if {$start - $begin < $period} {
        short [format "the measured periods start %.4g us after the run, less than one period of %.4g us" \
            [expr {($start - $begin) * 1e6}] [expr {$period * 1e6}]] [expr {[lindex $times end] + $period}]
    }
    set change [expr {($second_period / $first_period - 1.0) * 100.0}]
    if {abs($change) > $agreement_pct} {
        error [format "the two measured periods differ by %.4g %%, more than %g %%" $change $agreement_pct]
    }
    set duty [kuntrim::wave::worst_duty [kuntrim::wave::duties [list $start $middle $stop] \
        [kuntrim::wave::edges $clk $other $start] $kind]]

    lassign [kuntrim::wave::ring $ring_rises $start $stop $period] ring_period ring_error
    kuntrim::wave::edge_order $clk $rck $begin
    set lag [kuntrim::wave::lag $clk $ring_rises $start $stop $ring_period]

    set supply [lmap value [dict get $columns idd] {expr {-$value}}]
    set idd [kuntrim::wave::mean $times $supply $start $stop]
    if {$idd <= 0} {
        error [format "the supply current %.4g A is not positive" $idd]
    }
    return [dict create f_mhz [expr {1e-6 / $period}] ring_mhz [expr {1e-6 / $ring_period}] \
        period_change_pct $change ring_error_pct $ring_error duty_pct $duty idd_ua [expr {$idd * 1e6}] \
        lag_ns [expr {$lag * 1e9}] vn [lindex [dict get $columns vn] 0] idac [lindex [dict get $columns idac] 0]]
}

# A run that ends too early runs once more. vdd must be the run's supply.
proc kuntrim::transient::run {folder name header netlists code predicted vdd diode {supply "{vdd}"}} {
    variable periods
    set stop [expr {$periods / $predicted}]
    for {set attempt 1} {1} {incr attempt} {
        set data [file join $folder $name.dat]
        file delete $data
        kuntrim::ngspice::simulate $folder $name [deck $header $netlists $code $stop $diode $name.dat $supply]
        try {
            set figures [figures [kuntrim::ngspice::read_file $data] $vdd]
            dict set figures runs $attempt
            return $figures
        } trap {KUNTRIM SHORT} {message options} {
            set needed [lindex [dict get $options -errorcode] 2]
            if {$attempt > 1 || $needed eq "" || $needed <= $stop} {
                error "$name.sp at code $code, [format %.4g $stop] s: $message"
            }
            set stop $needed
        } on error {message} {
            error "$name.sp at code $code: $message"
        }
    }
}

# predicted CLK in Hz
proc kuntrim::transient::predicted {spec lut sizes corner res code} {
    set model [kuntrim::delay::model [kuntrim::size::drawn $spec $sizes] $lut $corner $res]
    return [dict get [kuntrim::delay::at_code $model $code] f]
}

# header text, supply, diode and sizes
proc kuntrim::transient::inputs {header netlist sizes_path} {
    kuntrim::ngspice::available
    set header_text [kuntrim::ngspice::read_file $header]
    return [list $header_text [kuntrim::header::supply $header_text] \
        [kuntrim::circuit::diode [kuntrim::ngspice::read_file $netlist]] [kuntrim::size::load $sizes_path]]
}
