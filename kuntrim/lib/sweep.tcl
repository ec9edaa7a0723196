# the sweep and range_res benches: IDAC over every code in one DC sweep, and
# transients of the whole trim_osc from its operating point at a few codes

namespace eval kuntrim::sweep {
    # transients at a corner and at a mismatch sample
    variable corner_codes {0 63 64 127}
    variable sample_codes {0 127}
    variable res_codes {0 127}
    variable res_sections {bcs wcs}

    # A transient runs for this many CLK periods of the delay equations. One
    # that ends too early runs once more, as long as its own edges ask for.
    variable periods 3.4
    variable retry_periods 3.3

    # the operating point of a transient and the DC sweep at its code must
    # be one circuit, and one mismatch sample
    variable vn_tolerance 5e-5
    variable idac_tolerance_pct 0.01

    # A divider that toggles on RCK's falling edge still makes each CLK edge
    # follow one rising edge when it starts from an operating point, but about
    # half a ring period late, where one that toggles on the rise follows
    # within a few nanoseconds.
    variable lag_share 0.4

    variable signals {clk clkb rck idd vn idac}
}

# the NMOS diode that sets VN, the one device of the dac whose drain and
# gate are both on VN, since extracted devices are renumbered
proc kuntrim::sweep::diode {text} {
    set starts [regexp -all -inline -indices -nocase -line {^\.subckt[ \t]+dac[ \t].*$} $text]
    if {[llength $starts] != 1} {
        error "the netlist holds [llength $starts] subcircuits dac, not one"
    }
    set start [lindex $starts 0 0]
    if {![regexp -indices -nocase -line -start $start {^\.ends\y.*$} $text ends]} {
        error "the subcircuit dac has no .ends"
    }
    set found {}
    foreach line [split [string range $text $start [lindex $ends 0]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words 1] VN]
                && [string equal -nocase [lindex $words 2] VN]} {
            lappend found [lindex $words 0] [lindex $words 5]
        }
    }
    if {[llength $found] != 2} {
        error "the dac holds [expr {[llength $found] / 2}] devices with drain and gate on VN, not one"
    }
    lassign $found name model
    if {![string equal -nocase $model sg13_lv_nmos]} {
        error "the device $name on VN is a $model, not an sg13_lv_nmos"
    }
    return [string tolower $name]
}

proc kuntrim::sweep::idac_probe {instance diode} {
    return "@n.$instance.$diode.nsg13_lv_nmos\[ids\]"
}

# Each bit of TRIM follows one swept source, so that a single DC sweep steps
# the code. The half code keeps floor() off its jump at whole codes.
proc kuntrim::sweep::decoder {} {
    set lines "vcode code 0 0\n"
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set low [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append lines "btrim$bit trim$bit 0 v = {vdd} * (floor((v(code) + 0.5) / $low)" \
            " - 2 * floor((v(code) + 0.5) / $high))\n"
    }
    return $lines
}

# bias_ref and the dac alone, on every code, with IREF to show that the
# reference stays put while the code steps
proc kuntrim::sweep::dc_deck {header netlists diode data} {
    set deck "* trim_osc DAC over every code\n"
    append deck [kuntrim::reference::includes $header $netlists]
    append deck "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append deck [decoder]
    append deck "xref vdd 0 en pb bias_ref\n"
    append deck "xdac vdd 0 pb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vn vp dac\n"
    append deck ".option klu reltol=1e-4 rshunt=1e13\n.control\n"
    set iref [kuntrim::reference::probe iref]
    append deck "save v(vn) [idac_probe xdac $diode] $iref\n"
    append deck "dc vcode 0 127 1\n"
    append deck "wrdata $data [idac_probe xdac $diode] v(vn) $iref\n.endc\n.end\n"
    return $deck
}

# IDAC, V(VN) and IREF at each code, from the sweep's data
proc kuntrim::sweep::read_dc {text} {
    lassign [kuntrim::reference::read_data $text {idac vn iref}] codes columns
    if {[llength $codes] != 128} {
        error "the DC sweep holds [llength $codes] codes, not 128"
    }
    set index 0
    foreach code $codes {
        if {$code != $index} {
            error "the DC sweep's point $index is at code $code"
        }
        incr index
    }
    iref_agrees [dict get $columns iref]
    return $columns
}

# An operating point can end on the divider's nodes that only leakage
# holds, and IREF then moves between codes, which reads as a false step.
proc kuntrim::sweep::iref_agrees {currents} {
    set limit $kuntrim::reference::iref_spread_pct
    set values {}
    set code 0
    foreach current $currents {
        dict set values $code $current
        incr code
    }
    lassign [kuntrim::worst $values lowest] low_code low
    lassign [kuntrim::worst $values highest] high_code high
    if {!($low > 0)} {
        error [format "IREF at code %d is %.4g A, not positive" $low_code $low]
    }
    set spread [expr {($high / $low - 1.0) * 100.0}]
    if {$spread > $limit} {
        error [format "IREF differs by %.3f %% between code %d and code %d, more than %g %%" \
            $spread $low_code $high_code $limit]
    }
}

# The operating point leaves the ring where every node sits at its trip
# voltage, so R1 is held low while it is solved and the ring starts at once.
proc kuntrim::sweep::tran_deck {header netlists code stop diode data {supply "{vdd}"}} {
    set step $kuntrim::clock::step
    set deck "* trim_osc from its operating point at code $code\n"
    append deck [kuntrim::reference::includes $header $netlists]
    append deck [kuntrim::clock::circuit $code $supply $supply]
    append deck ".ic v(xdut.r1)=0\n"
    append deck ".option klu reltol=1e-4 rshunt=1e13\n.control\n"
    set vectors "v(clk) v(clkb) v(xdut.rck) i(vdd) v(xdut.vn) [idac_probe xdut.xdac $diode]"
    append deck "save $vectors\n"
    append deck "tran $step [format %.6g $stop] 0 $step\n"
    append deck "wrdata $data $vectors\n.endc\n.end\n"
    return $deck
}

# A run that ends before its last measured period raises this, with the
# time that it would need from its own edges, or none when it has too few.
proc kuntrim::sweep::short {message needed} {
    return -code error -errorcode [list KUNTRIM SHORT $needed] $message
}

# Figures of one transient: the last two whole CLK periods after at least
# one more, which must agree, with the ring at twice CLK and each CLK edge
# after one rising edge of RCK. The periods are taken between edges of the
# kind that CLK makes first, since the flip-flop may start either way.
proc kuntrim::sweep::tran_figures {text vdd} {
    variable signals
    variable retry_periods
    set agreement $kuntrim::clock::agreement_pct
    lassign [kuntrim::reference::read_data $text $signals] times columns
    set level [expr {$vdd / 2.0}]
    set begin [lindex $times 0]

    set clk [kuntrim::clock::crossings $times [dict get $columns clk] $level]
    set rck [kuntrim::clock::crossings $times [dict get $columns rck] $level]
    set ring_rises [kuntrim::clock::edges $rck rise $begin]
    set kind [expr {[llength $clk] ? [lindex $clk 0 1] : "rise"}]
    set other [expr {$kind eq "rise" ? "fall" : "rise"}]
    set anchors [kuntrim::clock::edges $clk $kind $begin]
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
    if {abs($change) > $agreement} {
        error [format "the two measured periods differ by %.4g %%, more than %g %%" $change $agreement]
    }
    set duty [kuntrim::clock::worst_duty [kuntrim::clock::duties [list $start $middle $stop] \
        [kuntrim::clock::edges $clk $other $start] $kind]]

    lassign [kuntrim::clock::ring $ring_rises $start $stop $period] ring_period ring_error
    kuntrim::clock::edge_order $clk $rck $begin
    set lag [lag $clk $ring_rises $start $stop $ring_period]

    set supply [lmap value [dict get $columns idd] {expr {-$value}}]
    set idd [kuntrim::clock::mean $times $supply $start $stop]
    if {$idd <= 0} {
        error [format "the supply current %.4g A is not positive" $idd]
    }
    return [dict create f_mhz [expr {1e-6 / $period}] ring_mhz [expr {1e-6 / $ring_period}] \
        period_change_pct $change ring_error_pct $ring_error duty_pct $duty idd_ua [expr {$idd * 1e6}] \
        lag_ns [expr {$lag * 1e9}] vn [lindex [dict get $columns vn] 0] idac [lindex [dict get $columns idac] 0]]
}

# the longest time from a rising edge of RCK to the next CLK edge within the
# measured periods, which must stay under lag_share of the ring's period
proc kuntrim::sweep::lag {clk ring_rises start stop ring_period} {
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

# a transient at one code, with one more run when the first ends too early.
# vdd is the supply of the run, the header's unless supply gives another.
proc kuntrim::sweep::transient {folder name header netlists code predicted vdd diode {supply "{vdd}"}} {
    variable periods
    set stop [expr {$periods / $predicted}]
    for {set attempt 1} {1} {incr attempt} {
        set data [file join $folder $name.dat]
        file delete $data
        kuntrim::reference::simulate $folder $name [tran_deck $header $netlists $code $stop $diode $name.dat $supply] {}
        try {
            set figures [tran_figures [kuntrim::reference::read_file $data] $vdd]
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

# the transient's operating point against the DC sweep at its code
proc kuntrim::sweep::same_circuit {run dc code} {
    variable vn_tolerance
    variable idac_tolerance_pct
    set vn [lindex [dict get $dc vn] $code]
    set idac [lindex [dict get $dc idac] $code]
    if {abs([dict get $run vn] - $vn) > $vn_tolerance} {
        error [format "V(VN) at code %d is %.6f V in the transient and %.6f V in the DC sweep" \
            $code [dict get $run vn] $vn]
    }
    if {!($idac > 0) || abs([dict get $run idac] / $idac - 1.0) * 100.0 > $idac_tolerance_pct} {
        error [format "IDAC at code %d is %.6g A in the transient and %.6g A in the DC sweep" \
            $code [dict get $run idac] $idac]
    }
}

# The frequency step at each step of IDAC is that step times the slope of
# frequency against IDAC from code 0 to 127. Returns the least, in kHz, and
# the code that it steps from. With a falling slope the largest step of
# IDAC is the least step of frequency.
proc kuntrim::sweep::least_step {idac slope} {
    if {[llength $idac] < 2} {
        error "the sweep holds [llength $idac] codes, too few for a step"
    }
    set steps {}
    for {set code 0} {$code < [llength $idac] - 1} {incr code} {
        dict set steps $code [expr {([lindex $idac $code+1] - [lindex $idac $code]) * $slope * 1e3}]
    }
    return [kuntrim::worst $steps lowest]
}

# the bench's figures from the DC sweep and the transients by code
proc kuntrim::sweep::point_figures {dc runs} {
    foreach code {0 127} {
        if {![dict exists $runs $code]} {
            error "no transient at code $code"
        }
    }
    set idac [dict get $dc idac]
    set frequencies {}
    set currents {}
    set duties {}
    set reruns {}
    dict for {code run} $runs {
        same_circuit $run $dc $code
        if {[dict exists $run runs] && [dict get $run runs] > 1} {
            lappend reruns $code
        }
        dict set frequencies $code [dict get $run f_mhz]
        dict set currents $code [dict get $run idd_ua]
        dict set duties $code [dict get $run duty_pct]
    }
    set span [expr {[lindex $idac 127] - [lindex $idac 0]}]
    if {!($span > 0)} {
        error [format "IDAC does not rise from code 0 to code 127 (%.6g A to %.6g A)" [lindex $idac 0] [lindex $idac 127]]
    }
    set slope [expr {([dict get $frequencies 127] - [dict get $frequencies 0]) / $span}]
    lassign [least_step $idac $slope] step_code step
    lassign [kuntrim::worst $frequencies lowest] low_code low
    lassign [kuntrim::worst $frequencies highest] high_code high
    lassign [kuntrim::worst $currents highest] idd_code idd
    set worst_duty [kuntrim::clock::worst_duty [dict values $duties]]

    set figures [dict create f_lowest_mhz $low f_highest_mhz $high min_step_khz $step idd_max_ua $idd \
        duty_pct $worst_duty slope_khz_per_na [expr {$slope * 1e-6}] \
        idac_0_ua [expr {[lindex $idac 0] * 1e6}] idac_127_ua [expr {[lindex $idac 127] * 1e6}]]
    set notes [list [format "the least step is from code %d to %d" $step_code [expr {$step_code + 1}]] \
        "the lowest frequency is at code $low_code, the highest at code $high_code" \
        "the highest supply current is at code $idd_code"]
    if {[llength $reruns]} {
        lappend notes "the transients at code [join $reruns {, }] ended too early and ran once more"
    }

    # the transients across the carry into the MSB, where the corners have them
    if {[dict exists $runs 63] && [dict exists $runs 64]} {
        dict set figures carry_khz [expr {([dict get $frequencies 64] - [dict get $frequencies 63]) * 1e3}]
        dict set figures carry_dc_khz [expr {([lindex $idac 64] - [lindex $idac 63]) * $slope * 1e3}]
    }
    dict for {code run} $runs {
        dict set figures f_${code}_mhz [dict get $run f_mhz]
    }
    return [list $figures $notes]
}

# the codes of the transients: a mismatch sample needs only the two ends
proc kuntrim::sweep::codes {seed} {
    variable corner_codes
    variable sample_codes
    if {$seed eq ""} {
        return $corner_codes
    }
    if {![string is integer -strict $seed]} {
        error "SIGNOFF_SEED '$seed' is not a whole number"
    }
    return $sample_codes
}

proc kuntrim::sweep::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return ""
}

# CLK frequency of the delay equations on the drawn sizes, in Hz
proc kuntrim::sweep::predicted {spec lut sizes corner res code} {
    set model [kuntrim::delay::model [kuntrim::size::drawn $spec $sizes] $lut $corner $res]
    return [dict get [kuntrim::delay::at_code $model $code] f]
}

proc kuntrim::sweep::inputs {header netlist sizes_path} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set header_text [kuntrim::reference::read_file $header]
    return [list $header_text [kuntrim::header::supply $header_text] [diode [kuntrim::reference::read_file $netlist]] \
        [kuntrim::size::load $sizes_path]]
}

# the sweep bench at one corner or sample
proc kuntrim::sweep::run {folder header netlist corner spec_path lut sizes_path} {
    set spec [kuntrim::spec::load $spec_path]
    lassign [inputs $header $netlist $sizes_path] header_text vdd diode sizes
    set res [kuntrim::header::section $header_text]
    set codes [codes [seed]]
    set predictions {}
    foreach code $codes {
        dict set predictions $code [predicted $spec $lut $sizes $corner $res $code]
    }

    set data [file join $folder dc.dat]
    file delete $data
    kuntrim::reference::simulate $folder dc [dc_deck $header [list $netlist] $diode dc.dat] {}
    set dc [read_dc [kuntrim::reference::read_file $data]]

    set runs {}
    foreach code $codes {
        dict set runs $code [transient $folder tran_$code $header [list $netlist] $code \
            [dict get $predictions $code] $vdd $diode]
    }
    lassign [point_figures $dc $runs] figures notes
    return [list [order $figures $codes] $notes]
}

proc kuntrim::sweep::figure_names {codes} {
    set names {f_lowest_mhz f_highest_mhz min_step_khz idd_max_ua duty_pct slope_khz_per_na idac_0_ua idac_127_ua}
    if {63 in $codes && 64 in $codes} {
        lappend names carry_khz carry_dc_khz
    }
    foreach code $codes {
        lappend names f_${code}_mhz
    }
    return $names
}

proc kuntrim::sweep::order {figures codes} {
    return [kuntrim::reference::ordered $figures [figure_names $codes]]
}

# codes 0 and 127 through copies of the header at res_bcs and res_wcs: the
# higher code-0 frequency, the lower code-127 one and the highest supply current
proc kuntrim::sweep::res_figures {runs} {
    variable res_sections
    set lows {}
    set highs {}
    set currents {}
    set figures {}
    set reruns {}
    foreach section $res_sections {
        foreach code {0 127} {
            if {![dict exists $runs $section $code]} {
                error "no transient at code $code with res_$section"
            }
            set run [dict get $runs $section $code]
            if {[dict exists $run runs] && [dict get $run runs] > 1} {
                lappend reruns "code $code with res_$section"
            }
            dict set figures f_${code}_${section}_mhz [dict get $run f_mhz]
            dict set currents "code $code with res_$section" [dict get $run idd_ua]
        }
        dict set lows $section [dict get $runs $section 0 f_mhz]
        dict set highs $section [dict get $runs $section 127 f_mhz]
    }
    lassign [kuntrim::worst $lows highest] low_section low
    lassign [kuntrim::worst $highs lowest] high_section high
    lassign [kuntrim::worst $currents highest] idd_at idd
    set figures [dict merge [dict create f_lowest_res_mhz $low f_highest_res_mhz $high idd_res_max_ua $idd] $figures]
    set notes [list "code 0 runs fastest with res_$low_section, code 127 slowest with res_$high_section" \
        "the highest supply current is at $idd_at"]
    if {[llength $reruns]} {
        lappend notes "the transients at [join $reruns {, }] ended too early and ran once more"
    }
    return [list $figures $notes]
}

proc kuntrim::sweep::res_names {} {
    variable res_sections
    set names {f_lowest_res_mhz f_highest_res_mhz idd_res_max_ua}
    foreach section $res_sections {
        foreach code {0 127} {
            lappend names f_${code}_${section}_mhz
        }
    }
    return $names
}

# the range_res bench at one corner
proc kuntrim::sweep::run_res {folder header netlist corner spec_path lut sizes_path} {
    variable res_sections
    variable res_codes
    set spec [kuntrim::spec::load $spec_path]
    lassign [inputs $header $netlist $sizes_path] header_text vdd diode sizes
    kuntrim::header::section $header_text
    set runs {}
    foreach section $res_sections {
        set copy [file join $folder header_$section.spice]
        kuntrim::reference::write_file $copy [kuntrim::header::with_res $header_text $section]
        foreach code $res_codes {
            set predicted [predicted $spec $lut $sizes $corner $section $code]
            dict set runs $section $code [transient $folder tran_${code}_$section $copy [list $netlist] \
                $code $predicted $vdd $diode]
        }
    }
    lassign [res_figures $runs] figures notes
    return [list [kuntrim::reference::ordered $figures [res_names]] $notes]
}
