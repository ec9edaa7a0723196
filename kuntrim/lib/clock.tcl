# the startup bench, the whole trim_osc from EN rising to a settled clock

namespace eval kuntrim::clock {
    # EN is low until en_time. The last two whole CLK periods before stop_time
    # are measured, and at least settle_edges rising edges of CLK must come
    # before them.
    variable en_time 2e-6
    variable stop_time 20e-6
    variable step 4e-9
    variable load 20f
    variable settle_edges 2

    # a run fails unless its two periods agree and the ring runs at twice CLK
    variable agreement_pct 0.2
    variable ring_pct 0.1

    # the clock has started once every later period stays within this
    # share of the settled one
    variable startup_pct 1.0

    variable signals {clk clkb rck idd}
}

# supply, EN, the trim code, the block and its loads. EN rises at en_time
# unless another source is given, and the supply is the header's vdd unless
# another is given.
proc kuntrim::clock::circuit {code {en ""} {supply "{vdd}"}} {
    variable en_time
    variable load
    if {$en eq ""} {
        set en "pwl(0 0 $en_time 0 [expr {$en_time + 1e-9}] $supply)"
    }
    set lines "vdd vdd 0 $supply\n"
    append lines "ven en 0 $en\n"
    append lines [kuntrim::reference::trim_sources $code $supply]
    append lines "xdut vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk clkb trim_osc\n"
    append lines "cclk clk 0 $load\ncclkb clkb 0 $load\n"
    return $lines
}

# The sparse solver stopped on a time step too small in the ring's first
# stage, so the run uses KLU. With the header's tolerances alone the flip-flop
# toggled once too often at the ring's first falling edge at tt_27. The
# tighter reltol is kept to this deck, because in the header it held the
# reference bench's transient for minutes. With it the operating point with EN
# low failed at ss_27 on nodes that only leakage holds (the divider's at a few
# uV), so every node gets 1e13 ohm to ground. The block's 754 nodes, device
# nodes included, draw at most 0.09 nA through them at 1.2 V.
proc kuntrim::clock::deck {header netlists code data} {
    variable step
    variable stop_time
    set deck "* trim_osc clock at code $code from EN rising\n"
    append deck [kuntrim::reference::includes $header $netlists]
    append deck [circuit $code]
    append deck ".option klu reltol=1e-4 rshunt=1e13\n.control\n"
    append deck "save v(clk) v(clkb) v(xdut.rck) i(vdd)\n"
    append deck "tran $step $stop_time 0 $step\n"
    append deck "wrdata $data v(clk) v(clkb) v(xdut.rck) i(vdd)\n.endc\n.end\n"
    return $deck
}

# times at which values cross level, each with rise or fall, interpolated
# linearly between the samples on either side
proc kuntrim::clock::crossings {times values level} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set below [expr {$previous_value < $level && $value >= $level}]
            set above [expr {$previous_value > $level && $value <= $level}]
            if {$below || $above} {
                set at [expr {$previous_time + ($level - $previous_value) / ($value - $previous_value) \
                    * ($time - $previous_time)}]
                lappend found [list $at [expr {$below ? "rise" : "fall"}]]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc kuntrim::clock::edges {found direction {after -Inf}} {
    set result {}
    foreach crossing $found {
        lassign $crossing time kind
        if {$kind eq $direction && $time > $after} {
            lappend result $time
        }
    }
    return $result
}

# Each CLK edge after start must follow exactly one rising edge of RCK, since
# the last CLK edge or start. A divider that toggled once on a falling edge
# runs inverted at the right frequency, and one that miscounts evenly still
# gives equal periods, so only the order of the edges shows either.
proc kuntrim::clock::edge_order {clk rck start} {
    set rises [edges $rck rise $start]
    set since $start
    foreach crossing $clk {
        lassign $crossing time kind
        if {$time <= $start} {
            continue
        }
        set count 0
        foreach rise $rises {
            if {$rise > $since && $rise <= $time} {
                incr count
            }
        }
        if {$count != 1} {
            error [format "CLK's %s at %.6g s follows %d rising edges of RCK since %.6g s, not one" \
                $kind $time $count $since]
        }
        set since $time
    }
}

# The ring's period from its rising edges between start and stop, and its
# error against half of CLK's period in %, which must stay within ring_pct
proc kuntrim::clock::ring {rises start stop period} {
    variable ring_pct
    set ring {}
    foreach time $rises {
        if {$time >= $start && $time <= $stop} {
            lappend ring $time
        }
    }
    if {[llength $ring] < 2} {
        error "the restored ring rises [llength $ring] times in the two measured periods"
    }
    set ring_period [expr {([lindex $ring end] - [lindex $ring 0]) / ([llength $ring] - 1)}]
    set ring_error [expr {($period / (2.0 * $ring_period) - 1.0) * 100.0}]
    if {abs($ring_error) > $ring_pct} {
        error [format "the ring runs at %.5g times CLK, not twice within %g %%" \
            [expr {$period / $ring_period}] $ring_pct]
    }
    return [list $ring_period $ring_error]
}

# the mean of a signal from start to stop, by the trapezoid rule with the
# ends interpolated
proc kuntrim::clock::mean {times values start stop} {
    if {!($stop > $start)} {
        error "no span to average from $start to $stop s"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time && $time > $start && $previous_time < $stop} {
            set t0 [expr {max($previous_time, $start)}]
            set t1 [expr {min($time, $stop)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set v0 [expr {$previous_value + $slope * ($t0 - $previous_time)}]
            set v1 [expr {$previous_value + $slope * ($t1 - $previous_time)}]
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the data from [lindex $times 0] to [lindex $times end] s does not hold $start to $stop s"
    }
    return [expr {$area / ($stop - $start)}]
}

# duty cycle of each whole period between successive edges of one kind, in
# %, from the one edge of the other kind inside it; the periods run from
# rise to rise, or from fall to fall where CLK fell first
proc kuntrim::clock::duties {bounds inner {kind rise}} {
    set duties {}
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        set inside {}
        foreach time $inner {
            if {$time > $start && $time < $stop} {
                lappend inside $time
            }
        }
        if {[llength $inside] != 1} {
            error [format "CLK %s %d times in the period from %.6g to %.6g s" \
                [expr {$kind eq "rise" ? "falls" : "rises"}] [llength $inside] $start $stop]
        }
        set high [expr {$kind eq "rise" ? [lindex $inside 0] - $start : $stop - [lindex $inside 0]}]
        lappend duties [expr {$high / ($stop - $start) * 100.0}]
    }
    return $duties
}

# the duty cycle farthest from 50 %
proc kuntrim::clock::worst_duty {duties} {
    set offsets {}
    set index 0
    foreach duty $duties {
        dict set offsets $index [expr {abs($duty - 50.0)}]
        incr index
    }
    lassign [kuntrim::worst $offsets highest] index
    return [lindex $duties $index]
}

# the first high and low phases after EN rises; a CLK already high when EN
# rises counts from EN
proc kuntrim::clock::first_phases {found en_time} {
    set after {}
    foreach crossing $found {
        if {[lindex $crossing 0] > $en_time} {
            lappend after $crossing
        }
    }
    if {[llength $after] < 3} {
        error "CLK has [llength $after] edges after EN rises, too few for its first period"
    }
    lassign [lindex $after 0] first kind
    if {$kind eq "rise"} {
        set high [expr {[lindex $after 1 0] - $first}]
        set low [expr {[lindex $after 2 0] - [lindex $after 1 0]}]
    } else {
        set high [expr {$first - $en_time}]
        set low [expr {[lindex $after 1 0] - $first}]
    }
    return [list $first $high $low]
}

# The start of the first CLK period from which every later one, up to the
# measured two, stays within startup_pct of the settled period. It must come
# before the measured periods, or the run is too short to call them settled.
proc kuntrim::clock::startup {rises period} {
    variable startup_pct
    if {[llength $rises] < 4} {
        error "CLK rises [llength $rises] times after EN rises, too few for its start-up"
    }
    set start ""
    foreach begin [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        if {abs(($end - $begin) / $period - 1.0) * 100.0 > $startup_pct} {
            set start ""
        } elseif {$start eq ""} {
            set start $begin
        }
    }
    if {$start eq "" || $start >= [lindex $rises end-2]} {
        error [format "CLK's periods come within %g %% of the settled one only in the measured two" $startup_pct]
    }
    return $start
}

# figures of one run from its transient data
proc kuntrim::clock::figures {text vdd} {
    variable en_time
    variable settle_edges
    variable agreement_pct
    variable signals
    lassign [kuntrim::reference::read_data $text $signals] times columns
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
    set idd_off [mean $times $supply [expr {$en_time / 2.0}] $en_time]

    # the last two whole periods
    set clk [crossings $times [dict get $columns clk] $level]
    set rises [edges $clk rise $en_time]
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
    set duty [worst_duty [duties [list $start $middle $stop] [edges $clk fall $start]]]

    # the ring at the edge restorer's output over the same two periods
    lassign [ring [edges [crossings $times [dict get $columns rck] $level] rise $start] $start $stop $period] \
        ring_period ring_error

    edge_order $clk [crossings $times [dict get $columns rck] $level] $en_time

    set idd [mean $times $supply $start $stop]
    if {$idd <= 0} {
        error [format "the supply current %.4g A is not positive" $idd]
    }
    lassign [first_phases $clk $en_time] first high low
    set started [startup $rises $period]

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

# the delay equations on the drawn sizes at the corner and the header's
# resistor section
proc kuntrim::clock::predicted {spec lut sizes corner res} {
    return [kuntrim::sweep::predicted $spec $lut $sizes $corner $res [dict get $sizes typical_code]]
}

# the whole bench at one corner, its figures in order and no notes
proc kuntrim::clock::run {folder header netlist corner spec_path lut sizes_path} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set spec [kuntrim::spec::load $spec_path]
    set sizes [kuntrim::size::load $sizes_path]
    set header_text [kuntrim::reference::read_file $header]
    set res [kuntrim::header::section $header_text]
    set vdd [kuntrim::header::supply $header_text]
    set code [dict get $sizes typical_code]
    set prediction [predicted $spec $lut $sizes $corner $res]

    set data [file join $folder tran.dat]
    file delete $data
    kuntrim::reference::simulate $folder tran [deck $header [list $netlist] $code tran.dat] {}
    set figures [figures [kuntrim::reference::read_file $data] $vdd]
    set measured [dict get $figures f_mhz]
    dict set figures code $code
    dict set figures predicted_mhz [expr {$prediction / 1e6}]
    dict set figures predict_error_pct [expr {($prediction / ($measured * 1e6) - 1.0) * 100.0}]
    return [list [order $figures] {}]
}

proc kuntrim::clock::figure_names {} {
    return {code f_mhz predicted_mhz predict_error_pct ring_mhz ring_error_pct period_change_pct
        duty_pct idd_ua idd_off_ua clk_off_v clkb_off_v first_edge_us first_phase_pct startup_us}
}

proc kuntrim::clock::order {figures} {
    return [kuntrim::reference::ordered $figures [figure_names]]
}
