namespace eval kuntrim::sweep {
    # transient codes, corner and sample
    variable corner_codes {0 63 64 127}
    variable sample_codes {0 127}

    # transient against the DC sweep
    variable vn_tolerance 5e-5
    variable idac_tolerance_pct 0.01
}

# Every TRIM bit follows one swept source, so that a single DC sweep steps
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

# reference and dac alone, every code
proc kuntrim::sweep::dc_deck {header netlists diode data} {
    set deck "* trim_osc DAC over every code\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append deck [decoder]
    append deck "xref vdd 0 en pb bias_ref\n"
    append deck "xdac vdd 0 pb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vn vp dac\n"
    append deck [kuntrim::circuit::transient_options]
    append deck ".control\n"
    set iref [kuntrim::circuit::probe iref]
    append deck "save v(vn) [kuntrim::circuit::idac_probe xdac $diode] $iref\n"
    append deck "dc vcode 0 127 1\n"
    append deck "wrdata $data [kuntrim::circuit::idac_probe xdac $diode] v(vn) $iref\n.endc\n.end\n"
    return $deck
}

# IDAC, VN and IREF by code
proc kuntrim::sweep::read_dc {text} {
    lassign [kuntrim::ngspice::read_data $text {idac vn iref}] codes columns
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
    set currents {}
    set code 0
    foreach current [dict get $columns iref] {
        dict set currents $code $current
        incr code
    }
    kuntrim::circuit::iref_agrees $currents
    return $columns
}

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

# Frequency steps are IDAC steps times the slope from code 0 to 127, so with
# a falling slope the largest IDAC step is the least frequency step. Returns
# the code and the least step in kHz.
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
    set worst_duty [kuntrim::wave::worst_duty [dict values $duties]]

    set figures [dict create f_lowest_mhz $low f_highest_mhz $high min_step_khz $step idd_max_ua $idd \
        duty_pct $worst_duty slope_khz_per_na [expr {$slope * 1e-6}] \
        idac_0_ua [expr {[lindex $idac 0] * 1e6}] idac_127_ua [expr {[lindex $idac 127] * 1e6}]]
    set notes [list [format "the least step is from code %d to %d" $step_code [expr {$step_code + 1}]] \
        "the lowest frequency is at code $low_code, the highest at code $high_code" \
        "the highest supply current is at code $idd_code"]
    if {[llength $reruns]} {
        lappend notes "the transients at code [join $reruns {, }] ended too early and ran once more"
    }

    # carry into the MSB
    if {[dict exists $runs 63] && [dict exists $runs 64]} {
        dict set figures carry_khz [expr {([dict get $frequencies 64] - [dict get $frequencies 63]) * 1e3}]
        dict set figures carry_dc_khz [expr {([lindex $idac 64] - [lindex $idac 63]) * $slope * 1e3}]
    }
    dict for {code run} $runs {
        dict set figures f_${code}_mhz [dict get $run f_mhz]
    }
    return [list $figures $notes]
}

# ends only for a sample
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

proc kuntrim::sweep::run {folder header netlist corner spec_path lut sizes_path} {
    set spec [kuntrim::spec::load $spec_path]
    lassign [kuntrim::transient::inputs $header $netlist $sizes_path] header_text vdd diode sizes
    set res [kuntrim::header::section $header_text]
    set codes [codes [seed]]
    set predictions {}
    foreach code $codes {
        dict set predictions $code [kuntrim::transient::predicted $spec $lut $sizes $corner $res $code]
    }

    set data [file join $folder dc.dat]
    file delete $data
    kuntrim::ngspice::simulate $folder dc [dc_deck $header [list $netlist] $diode dc.dat]
    set dc [read_dc [kuntrim::ngspice::read_file $data]]

    set runs {}
    foreach code $codes {
        dict set runs $code [kuntrim::transient::run $folder tran_$code $header [list $netlist] $code \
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
    return [kuntrim::ngspice::ordered $figures [figure_names $codes]]
}
