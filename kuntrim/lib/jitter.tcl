namespace eval kuntrim::jitter {
    # noise source and measured periods
    variable noise_step 5e-9
    variable periods 40
    variable settle_periods 1
    variable spare_periods 1.5
    variable seed 1

    # trip grid and noise band
    variable trip_step 1e-3
    variable band_points 26

    # away from the edge restorer's load
    variable probe_node r2
}

# VN and VP at the code
proc kuntrim::jitter::bias_deck {header netlists code} {
    set deck "* DAC bias at code $code\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [kuntrim::circuit::bias $code "{vdd}"]
    append deck [kuntrim::circuit::shunt]
    append deck ".control\nop\nlet bias_vn = v(vn)\nlet bias_vp = v(vp)\nprint bias_vn bias_vp\n.endc\n.end\n"
    return $deck
}

# The stage's input and output are held together at a swept level, so its
# output current is zero at the trip point.
proc kuntrim::jitter::stage_deck {header netlists vdd vn vp low high data} {
    variable trip_step
    variable band_points
    set deck "* one ring stage at its trip point\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck "vdd vdd 0 {vdd}\nvstage sdd 0 {vdd}\n"
    append deck [format "vbp vp 0 %.9g\nvbn vn 0 %.9g\n" $vp $vn]
    append deck "vmid mid 0 dc {vdd / 2} ac 1\nvsense out mid 0\nhsense sense 0 vsense 1\n"
    append deck "xstage sdd 0 vp vn mid out cs_stage\n"
    append deck "vcharge cin 0 0\nvcout cout 0 {vdd / 2}\n"
    append deck "xcharge vdd 0 vp vn cin cout cs_stage\n"
    append deck ".control\n"

    # charging and discharging currents
    append deck "op\nlet charge_up = i(vcout)\nprint charge_up\n"
    append deck "alter vcharge dc=[format %.6g $vdd]\nop\nlet charge_down = -i(vcout)\nprint charge_down\n"

    # trip point and its current
    append deck [format "dc vmid %.6g %.6g %g\n" [expr {0.2 * $vdd}] [expr {0.8 * $vdd}] $trip_step]
    append deck "meas dc trip_v when i(vsense)=0\nset trip_level = \"\$&trip_v\"\n"
    append deck "alter vmid dc=\$trip_level\nop\nlet trip_current = -i(vstage)\nprint trip_current\n"

    # The noise analysis leaves its integrated plot current, so setplot
    # previous selects the spectrum.
    append deck [format "noise v(sense) vmid lin %d %.6g %.6g\n" $band_points $low $high]
    append deck "setplot previous\nwrdata $data onoise_spectrum\n.endc\n.end\n"
    return $deck
}

# mean A^2/Hz from points in A/sqrt(Hz)
proc kuntrim::jitter::band_density {text low high} {
    lassign [kuntrim::ngspice::read_data $text {noise}] frequencies columns
    set densities [dict get $columns noise]
    if {abs([lindex $frequencies 0] / $low - 1.0) > 1e-6 || abs([lindex $frequencies end] / $high - 1.0) > 1e-6} {
        error [format "the spectrum runs from %.6g to %.6g Hz, not over the band from %.6g to %.6g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end] $low $high]
    }
    set area 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            n0 [lrange $densities 0 end-1] n1 [lrange $densities 1 end] {
        if {!($f1 > $f0)} {
            error [format "the spectrum's frequency %.6g Hz does not rise from %.6g Hz" $f1 $f0]
        }
        if {$n0 < 0 || $n1 < 0} {
            error "the spectrum holds a negative density"
        }
        set area [expr {$area + 0.5 * ($n0 * $n0 + $n1 * $n1) * ($f1 - $f0)}]
    }
    return [expr {$area / ($high - $low)}]
}

# A value of variance s^2 held for T gives a one-sided density of 2 s^2 T
# at low frequency.
proc kuntrim::jitter::source_rms {density} {
    variable noise_step
    if {!($density > 0)} {
        error "the noise density '$density' A^2/Hz is not positive"
    }
    return [expr {sqrt($density / (2.0 * $noise_step))}]
}

# trnoise can't be seeded, since its pool is filled from the process id at
# start-up. trrandom follows setseed, so the run repeats.
proc kuntrim::jitter::tran_deck {header netlists code stop nodes rms data} {
    variable noise_step
    variable seed
    variable probe_node
    set step $kuntrim::transient::step
    set deck "* trim_osc with noise on its ring nodes at code $code\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [kuntrim::transient::circuit $code "{vdd}"]
    foreach node $nodes {
        append deck [format "inoise_%s 0 xdut.%s trrandom(2 %g 0 %.6g 0)\n" $node $node $noise_step $rms]
    }
    append deck ".ic v(xdut.r1)=0\n"
    append deck [kuntrim::circuit::transient_options]
    append deck ".control\nsetseed $seed\n"
    set vectors "v(clk) v(xdut.rck) v(xdut.$probe_node)"
    append deck "save $vectors\n"
    append deck "tran $step [format %.6g $stop] 0 $step\n"
    append deck "wrdata $data $vectors\n.endc\n.end\n"
    return $deck
}

# period sigma over mean period
proc kuntrim::jitter::tran_figures {text vdd count} {
    variable settle_periods
    if {![string is integer -strict $count] || $count < 2} {
        error "the jitter needs at least two measured periods, not '$count'"
    }
    lassign [kuntrim::ngspice::read_data $text {clk rck node}] times columns
    set level [expr {$vdd / 2.0}]
    set begin [lindex $times 0]
    set clk [kuntrim::wave::crossings $times [dict get $columns clk] $level]
    set rck [kuntrim::wave::crossings $times [dict get $columns rck] $level]
    if {[llength $clk] == 0} {
        error "CLK does not cross half the supply"
    }
    set anchors [kuntrim::wave::edges $clk [lindex $clk 0 1] $begin]
    set needed [expr {$settle_periods + $count + 1}]
    if {[llength $anchors] < $needed} {
        error "CLK makes [llength $anchors] edges of its first kind, fewer than the $needed that $settle_periods settling and $count measured periods need"
    }
    set measured [lrange $anchors $settle_periods [expr {$needed - 1}]]
    set start [lindex $measured 0]
    set stop [lindex $measured end]
    set mean [expr {($stop - $start) / $count}]
    set sum 0.0
    foreach first [lrange $measured 0 end-1] second [lrange $measured 1 end] {
        set sum [expr {$sum + ($second - $first - $mean) ** 2}]
    }
    set deviation [expr {sqrt($sum / ($count - 1))}]

    lassign [kuntrim::wave::ring [kuntrim::wave::edges $rck rise $begin] $start $stop $mean] ring_period ring_error
    kuntrim::wave::edge_order $clk $rck $begin
    set node_slope [kuntrim::wave::slope $times [dict get $columns node] $level $start $stop]
    return [dict create period_jitter_pct [expr {$deviation / $mean * 100.0}] f_mhz [expr {1e-6 / $mean}] \
        ring_error_pct $ring_error slope_v_per_us [expr {$node_slope * 1e-6}] periods $count]
}

# ring nodes R1 to RN
proc kuntrim::jitter::ring_nodes {stages} {
    set nodes {}
    for {set index 1} {$index <= $stages} {incr index} {
        lappend nodes r$index
    }
    return $nodes
}

proc kuntrim::jitter::stop_time {predicted count} {
    variable settle_periods
    variable spare_periods
    return [expr {($settle_periods + $count + $spare_periods) / $predicted}]
}

proc kuntrim::jitter::figure_names {} {
    return {period_jitter_pct f_mhz periods code noise_pa_per_rt_hz noise_rms_na band_low_mhz band_high_mhz
        trip_v trip_ua charge_up_ua charge_down_ua slope_v_per_us ring_error_pct}
}

proc kuntrim::jitter::run {folder header netlist corner spec_path lut sizes_path {count ""}} {
    variable periods
    if {$count eq ""} {
        set count $periods
    }
    set spec [kuntrim::spec::load $spec_path]
    lassign [kuntrim::transient::inputs $header $netlist $sizes_path] header_text vdd diode sizes
    set res [kuntrim::header::section $header_text]
    set code [dict get $sizes typical_code]
    set stages [dict get $sizes stages]
    set predicted [kuntrim::transient::predicted $spec $lut $sizes $corner $res $code]

    # bias point, then the stage's own noise
    set bias [kuntrim::ngspice::run $folder bias [bias_deck $header [list $netlist] $code] {bias_vn bias_vp}]
    set low [expr {2.0 * $predicted}]
    set high [expr {2.0 * $stages * $low}]
    set data [file join $folder noise.dat]
    file delete $data
    set stage [kuntrim::ngspice::run $folder stage \
        [stage_deck $header [list $netlist] $vdd [dict get $bias bias_vn] [dict get $bias bias_vp] $low $high noise.dat] \
        {charge_up charge_down trip_v trip_current}]
    set density [band_density [kuntrim::ngspice::read_file $data] $low $high]
    set rms [source_rms $density]

    # ring with noise on every node
    set data [file join $folder tran.dat]
    file delete $data
    kuntrim::ngspice::simulate $folder tran [tran_deck $header [list $netlist] $code \
        [stop_time $predicted $count] [ring_nodes $stages] $rms tran.dat]
    set figures [tran_figures [kuntrim::ngspice::read_file $data] $vdd $count]

    dict set figures code $code
    dict set figures noise_pa_per_rt_hz [expr {sqrt($density) * 1e12}]
    dict set figures noise_rms_na [expr {$rms * 1e9}]
    dict set figures band_low_mhz [expr {$low * 1e-6}]
    dict set figures band_high_mhz [expr {$high * 1e-6}]
    dict set figures trip_v [dict get $stage trip_v]
    dict set figures trip_ua [expr {[dict get $stage trip_current] * 1e6}]
    dict set figures charge_up_ua [expr {[dict get $stage charge_up] * 1e6}]
    dict set figures charge_down_ua [expr {[dict get $stage charge_down] * 1e6}]
    return [list [kuntrim::ngspice::ordered $figures [figure_names]] {}]
}
