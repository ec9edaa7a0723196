namespace eval kuntrim::wave {
    # ring at twice CLK, in %
    variable ring_pct 0.1

    # start-up settling, in %
    variable startup_pct 1.0

    # A divider that toggles on RCK's fall keeps the edge order from an
    # operating point but lags by about half a ring period. One that toggles
    # on the rise lags by a few nanoseconds.
    variable lag_share 0.4
}

# linear crossings with their direction
proc kuntrim::wave::crossings {times values level} {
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

proc kuntrim::wave::edges {found direction {after -Inf}} {
    set result {}
    foreach crossing $found {
        lassign $crossing time kind
        if {$kind eq $direction && $time > $after} {
            lappend result $time
        }
    }
    return $result
}

# Only the edge order catches a divider that runs inverted after one toggle
# on a falling edge, or one that miscounts evenly.
proc kuntrim::wave::edge_order {clk rck start} {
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

# ring period and error
proc kuntrim::wave::ring {rises start stop period} {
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

# trapezoid mean, ends interpolated
proc kuntrim::wave::mean {times values start stop} {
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

# duty in % of each period
proc kuntrim::wave::duties {bounds inner {kind rise}} {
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

# duty farthest from 50 %
proc kuntrim::wave::worst_duty {duties} {
    set offsets {}
    set index 0
    foreach duty $duties {
        dict set offsets $index [expr {abs($duty - 50.0)}]
        incr index
    }
    lassign [kuntrim::worst $offsets highest] index
    return [lindex $duties $index]
}

# A CLK already high when EN rises counts its first high phase from EN.
proc kuntrim::wave::first_phases {found en_time} {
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

# The settled start must come before the measured periods, or the run is
# too short to call them settled.
proc kuntrim::wave::startup {rises period} {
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

# longest RCK rise to CLK edge
proc kuntrim::wave::lag {clk ring_rises start stop ring_period} {
    variable lag_share
    set longest 0.0
    foreach crossing $clk {
        lassign $crossing time kind
        if {$time < $start || $time > $stop} {
            continue
        }
        set last ""
        foreach rise $ring_rises {
            if {$rise <= $time} {
                set last $rise
            }
        }
        if {$last eq ""} {
            error [format "CLK's %s at %.6g s follows no rising edge of RCK" $kind $time]
        }
        set lag [expr {$time - $last}]
        if {$lag > $lag_share * $ring_period} {
            error [format "CLK's %s at %.6g s comes %.3g ring periods after RCK rises, more than %g" \
                $kind $time [expr {$lag / $ring_period}] $lag_share]
        }
        set longest [expr {max($longest, $lag)}]
    }
    return $longest
}

# mean slope at the crossings
proc kuntrim::wave::slope {times values level start stop} {
    set slopes {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time && $time >= $start && $time <= $stop
                && ($previous_value - $level) * ($value - $level) < 0} {
            lappend slopes [expr {abs($value - $previous_value) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $slopes] < 2} {
        error "the ring node crosses half the supply [llength $slopes] times in the measured periods"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}
