namespace eval kuntrim::reference {
    # start-up run and settling
    variable en_time 2e-6
    variable stop_time 30e-6
    variable step 4e-9
    variable band 0.01
    variable rest 8e-6
    variable rest_band 0.001

    # ends and both sides of carries
    variable codes {0 7 8 15 16 31 32 63 64 127}
    variable carries {8 16 32 64}

    variable sections {typ bcs wcs}

    # opened gate and its net
    variable breaks {
        input    {XMINF VR}
        follower {XMF OUT}
    }
}

# every current at 127, IDAC elsewhere
proc kuntrim::reference::op_deck {header netlists} {
    variable codes
    set deck "* reference operating points\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [kuntrim::circuit::bias 127 "{vdd}"]
    append deck [kuntrim::circuit::shunt]
    append deck ".control\nop\n"
    append deck "let supply = v(vdd)\nset vdd_level = \"\$&supply\"\n"
    set names {}
    foreach name {iref divider bias tail load} {
        append deck "let $name = [kuntrim::circuit::probe $name]\n"
        lappend names $name
    }
    append deck "let idac_127 = [kuntrim::circuit::probe idac]\nlet vr = v(xref.vr)\n"
    append deck "print [join $names] idac_127 vr\n"
    append deck [kuntrim::circuit::headroom_lines xref headroom]
    append deck [kuntrim::circuit::dac_headroom_lines xdac dac_127]
    foreach code $codes {
        if {$code == 127} {
            continue
        }
        append deck [kuntrim::circuit::set_code $code] "op\n"
        append deck "let idac_$code = [kuntrim::circuit::probe idac]\nlet iref_$code = [kuntrim::circuit::probe iref]\nprint idac_$code iref_$code\n"
        if {$code == 0} {
            append deck [kuntrim::circuit::dac_headroom_lines xdac dac_0]
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc kuntrim::reference::op_names {} {
    variable codes
    set names {iref divider bias tail load vr}
    foreach code $codes {
        lappend names idac_$code
        if {$code != 127} {
            lappend names iref_$code
        }
    }
    return [concat $names [kuntrim::circuit::headroom_names headroom] [kuntrim::circuit::dac_headroom_names dac_127] [kuntrim::circuit::dac_headroom_names dac_0]]
}

# headroom names of one deck
proc kuntrim::reference::all_headroom_names {} {
    return [concat [kuntrim::circuit::headroom_names headroom] [kuntrim::circuit::dac_headroom_names dac_127] [kuntrim::circuit::dac_headroom_names dac_0]]
}

# least headroom and its device
proc kuntrim::reference::least_all_headroom {values} {
    set margins {}
    lassign [kuntrim::circuit::least_headroom $values headroom] device margin
    dict set margins $device $margin
    foreach code {127 0} {
        lassign [kuntrim::circuit::least_dac_headroom $values dac_$code] device margin
        dict set margins "$device at code $code" $margin
    }
    return [kuntrim::worst $margins lowest]
}

# IREF at the other sections
proc kuntrim::reference::iref_deck {header netlists} {
    set deck "* reference current at one resistor section\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [kuntrim::circuit::bias 127 "{vdd}"]
    append deck [kuntrim::circuit::shunt]
    append deck ".control\nop\n"
    append deck "let supply = v(vdd)\nset vdd_level = \"\$&supply\"\n"
    append deck "let iref = [kuntrim::circuit::probe iref]\nprint iref\n"
    append deck [kuntrim::circuit::headroom_lines xref headroom]
    append deck [kuntrim::circuit::dac_headroom_lines xdac dac_127]
    append deck [kuntrim::circuit::set_code 0] "op\n"
    append deck [kuntrim::circuit::dac_headroom_lines xdac dac_0]
    append deck ".endc\n.end\n"
    return $deck
}

# L-C break at one gate
proc kuntrim::reference::open_netlist {text break} {
    variable breaks
    if {![dict exists $breaks $break]} {
        error "no loop break named $break"
    }
    lassign [dict get $breaks $break] device net
    set count [regexp -all -nocase -line {^\.subckt[ \t]+bias_ref[ \t]} $text]
    if {$count != 1} {
        error "the netlist holds $count subcircuits bias_ref, not one"
    }
    set start [lindex [regexp -inline -indices -nocase -line {^\.subckt[ \t]+bias_ref[ \t].*$} $text] 0 0]
    if {![regexp -indices -nocase -line -start $start {^\.ends\y.*$} $text ends]} {
        error "the subcircuit bias_ref has no .ends"
    }
    set body [string range $text $start [expr {[lindex $ends 0] - 1}]]
    foreach name {VLOOP INJECT LBREAK CBREAK VINJECT} {
        if {[regexp -nocase "\\y$name\\y" $body]} {
            error "bias_ref already uses the name $name"
        }
    }
    set lines [split [string trimright $body \n] \n]
    set found {}
    foreach index [lsearch -all -regexp -nocase $lines "^$device\[ \t\]"] {
        lappend found $index
    }
    if {[llength $found] != 1} {
        error "bias_ref holds [llength $found] devices $device, not one"
    }
    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    if {![string equal -nocase [lindex $words 2] $net]} {
        error "the gate of $device is [lindex $words 2], not $net"
    }
    lset words 2 VLOOP
    lset lines $index [join $words]
    lappend lines "LBREAK $net VLOOP 1e9" "CBREAK VLOOP INJECT 1" "VINJECT INJECT VSS dc 0 ac 1" ""
    return [string range $text 0 [expr {$start - 1}]][join $lines \n][string range $text [lindex $ends 0] end]
}

# T = -v(return) / v(vloop), phase unwrapped
proc kuntrim::reference::ac_deck {header netlists break} {
    variable breaks
    set net [string tolower [lindex [dict get $breaks $break] 1]]
    set deck "* reference loop gain, opened at the gate on $net\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [kuntrim::circuit::bias 127 "{vdd}"]
    append deck ".control\nop\nac dec 20 1 10g\n"
    append deck "let loop = -v(xref.$net)/v(xref.vloop)\n"
    append deck "let loop_db = db(loop)\nlet loop_phase = 180/pi*cph(loop)\n"
    append deck "meas ac gain_low find loop_db at=1\n"
    append deck "meas ac unity when loop_db=0 cross=last\n"
    append deck "meas ac phase_unity find loop_phase at=unity\n"
    append deck "let loop_gain_db = gain_low\nlet unity_hz = unity\nlet phase_margin = 180 + phase_unity\n"
    append deck "print loop_gain_db unity_hz phase_margin\n.endc\n.end\n"
    return $deck
}

# KLU is used, because with EN low at ss_m40 the sparse solver stops on
# "timestep too small" at the supply's branch within the first microsecond.
proc kuntrim::reference::tran_deck {header netlists code data} {
    variable en_time
    variable stop_time
    variable step
    set deck "* reference start-up from EN\n"
    append deck [kuntrim::circuit::includes $header $netlists]
    append deck [kuntrim::circuit::bias $code "pwl(0 0 $en_time 0 [expr {$en_time + 1e-9}] {vdd})"]
    append deck ".option method=gear klu\n.control\n"
    append deck "save v(xref.vr) [kuntrim::circuit::probe idac]\n"
    append deck "tran $step $stop_time 0 $step\n"
    append deck "wrdata $data v(xref.vr) [kuntrim::circuit::probe idac]\n.endc\n.end\n"
    return $deck
}

# The time is empty when the signal does not rest at the end, since its last
# value is then no final value.
proc kuntrim::reference::settle {times values start} {
    variable band
    variable rest
    variable rest_band
    set stop [lindex $times end]
    if {[lindex $times 0] > $start || $stop < $start + $rest} {
        error "the run from [lindex $times 0] to $stop s does not hold EN at $start s and $rest s of rest"
    }
    set final [lindex $values end]
    if {$final <= 0} {
        error "the final value $final is not positive"
    }
    set low $final
    set high $final
    foreach time $times value $values {
        if {$time >= $stop - $rest} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    set ripple [expr {$high - $low}]
    if {$high - $final > $rest_band * $final || $final - $low > $rest_band * $final} {
        return [list "" $ripple]
    }

    # last sample outside the band
    set limit [expr {$band * $final}]
    set last -1
    for {set i [expr {[llength $times] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $start} {
            break
        }
        if {abs([lindex $values $i] - $final) > $limit} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return [list 0.0 $ripple]
    }
    set t0 [lindex $times $last]
    set v0 [lindex $values $last]
    set t1 [lindex $times $last+1]
    set v1 [lindex $values $last+1]
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    set entered [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    return [list [expr {$entered - $start}] $ripple]
}

# IREF by code
proc kuntrim::reference::iref_by_code {values} {
    variable codes
    set currents [dict create 127 [dict get $values iref]]
    foreach code $codes {
        if {$code != 127} {
            dict set currents $code [dict get $values iref_$code]
        }
    }
    return $currents
}

# IDAC in mean-step units
proc kuntrim::reference::op_figures {values base_units} {
    variable codes
    variable carries
    foreach name [op_names] {
        if {![dict exists $values $name]} {
            error "the operating point lacks $name"
        }
    }
    kuntrim::circuit::positive $values
    kuntrim::circuit::iref_agrees [iref_by_code $values]
    set last [lindex $codes end]
    set unit [expr {([dict get $values idac_$last] - [dict get $values idac_0]) / double($last)}]
    if {!($unit > 0)} {
        error [format "IDAC does not rise from code 0 to code %d (%.4g A to %.4g A)" $last \
            [dict get $values idac_0] [dict get $values idac_$last]]
    }
    set figures {}
    foreach code $codes {
        dict set figures idac_units_$code [expr {[dict get $values idac_$code] / $unit}]
    }
    set steps {}
    foreach code $carries {
        dict set steps $code [expr {([dict get $values idac_$code] - [dict get $values idac_[expr {$code - 1}]]) / $unit}]
    }
    lassign [kuntrim::worst $steps lowest] code step
    dict set figures carry_units $step
    dict set figures carry_code $code

    # code 0 is the base leg
    set units [expr {[dict get $values idac_0] / $unit}]
    dict set figures base_units $units
    dict set figures base_error_pct [expr {abs($units / double($base_units) - 1.0) * 100.0}]
    dict set figures divider_ua [expr {[dict get $values divider] * 1e6}]
    dict set figures ota_ua [expr {([dict get $values bias] + [dict get $values tail] + [dict get $values load]) * 1e6}]
    return $figures
}

# predicted IDAC in its own units
proc kuntrim::reference::predicted_units {model} {
    variable codes
    set currents {}
    foreach code $codes {
        dict set currents $code [lindex [kuntrim::delay::idac $model $code] 0]
    }
    set last [lindex $codes end]
    set step [expr {([dict get $currents $last] - [dict get $currents 0]) / double($last)}]
    return [dict map {code current} $currents {expr {$current / $step}}]
}

# largest IDAC error and its code
proc kuntrim::reference::idac_figures {figures predicted} {
    variable codes
    set errors {}
    foreach code $codes {
        if {![dict exists $figures idac_units_$code] || ![dict exists $predicted $code]} {
            error "no measured and predicted IDAC at code $code"
        }
        dict set errors $code [expr {abs([dict get $figures idac_units_$code] - [dict get $predicted $code])}]
    }
    lassign [kuntrim::worst $errors highest] code error
    return [list [dict create idac_error_units $error] $code]
}

# least headroom over the sections
proc kuntrim::reference::headroom_figures {margins} {
    variable sections
    set least {}
    foreach section $sections {
        if {![dict exists $margins $section]} {
            error "no headroom at res_$section"
        }
        dict set least $section [lindex [dict get $margins $section] 1]
    }
    lassign [kuntrim::worst $least lowest] section margin
    set device [lindex [dict get $margins $section] 0]
    return [list [dict create headroom_mv $margin] \
        [format "the least headroom is %s's, %.1f mV at res_%s" $device $margin $section]]
}

# IREF against prediction, worst section
proc kuntrim::reference::prediction_figures {own measured predicted} {
    variable sections
    set errors {}
    foreach section $sections {
        foreach {what values} [list measured $measured predicted $predicted] {
            if {![dict exists $values $section]} {
                error "no $what IREF at res_$section"
            }
            if {[dict get $values $section] <= 0} {
                error "the $what IREF at res_$section is [dict get $values $section] A, not positive"
            }
        }
        dict set errors $section [expr {abs([dict get $measured $section] / [dict get $predicted $section] - 1.0) * 100.0}]
    }
    lassign [kuntrim::worst $errors highest] section error
    set figures [dict create iref_ua [expr {[dict get $measured $own] * 1e6}]]
    foreach name {bcs wcs} {
        dict set figures iref_${name}_ua [expr {[dict get $measured $name] * 1e6}]
    }
    dict set figures predicted_ua [expr {[dict get $predicted $own] * 1e6}]
    foreach name {bcs wcs} {
        dict set figures predicted_${name}_ua [expr {[dict get $predicted $name] * 1e6}]
    }
    dict set figures iref_error_pct $error
    return [list $figures $section]
}

proc kuntrim::reference::loop_figures {values prefix} {
    foreach name {loop_gain_db unity_hz phase_margin} {
        if {![dict exists $values $name]} {
            error "the loop gain lacks $name"
        }
    }
    if {[dict get $values unity_hz] <= 0} {
        error "the unity-gain frequency [dict get $values unity_hz] Hz is not positive"
    }
    if {$prefix eq "input"} {
        return [dict create input_margin_deg [dict get $values phase_margin] \
            unity_gain_mhz [expr {[dict get $values unity_hz] / 1e6}] \
            loop_gain_db [dict get $values loop_gain_db]]
    }
    return [dict create ${prefix}_margin_deg [dict get $values phase_margin] \
        ${prefix}_unity_mhz [expr {[dict get $values unity_hz] / 1e6}]]
}

# The lesser margin of both openings counts, because a loop that bypasses
# the input gate shows only at the follower. The other resistor sections
# count too, since rhigh moves the nulling zero.
proc kuntrim::reference::margin_figures {figures {others {}}} {
    set margins {}
    foreach name {input follower} {
        if {![dict exists $figures ${name}_margin_deg]} {
            error "the bench has no margin at the $name opening"
        }
        dict set margins $name [dict get $figures ${name}_margin_deg]
    }
    set margins [dict merge $margins $others]
    lassign [kuntrim::worst $margins lowest] opening margin
    return [list [dict create phase_margin_deg $margin] $opening]
}

# nan for a restless signal
proc kuntrim::reference::settle_figures {text} {
    variable en_time
    variable rest
    lassign [kuntrim::ngspice::read_data $text {vr idac}] times columns
    set figures {}
    set notes {}
    foreach {signal name} {vr settle_us idac settle_idac_us} {
        lassign [settle $times [dict get $columns $signal] $en_time] time ripple
        if {$time eq ""} {
            dict set figures $name nan
            lappend notes [format "%s moves by %.4g %% of its last value over the last %g us, so it does not settle" \
                [string toupper $signal] [expr {$ripple / [lindex [dict get $columns $signal] end] * 100.0}] \
                [expr {$rest * 1e6}]]
        } else {
            dict set figures $name [expr {$time * 1e6}]
        }
        if {$signal eq "vr"} {
            dict set figures vr_ripple_mv [expr {$ripple * 1e3}]
        }
    }
    return [list $figures $notes]
}

proc kuntrim::reference::run {folder header netlist corner spec_path lut sizes_path} {
    variable sections
    variable breaks
    variable codes
    kuntrim::ngspice::available
    set spec [kuntrim::spec::load $spec_path]
    set sizes [kuntrim::size::load $sizes_path]
    set header_text [kuntrim::ngspice::read_file $header]
    set own [kuntrim::header::section $header_text]
    set netlist_text [kuntrim::ngspice::read_file $netlist]
    set notes {}

    # predictions first, to fail early
    set drawn [kuntrim::size::drawn $spec $sizes]
    set predicted {}
    foreach section $sections {
        dict set predicted $section [dict get [kuntrim::delay::model $drawn $lut $corner $section] iref]
    }
    set model [kuntrim::delay::model $drawn $lut $corner $own]
    set units [predicted_units $model]

    set values [kuntrim::ngspice::run $folder op [op_deck $header [list $netlist]] [op_names]]
    set figures [op_figures $values [dict get $sizes base_units]]
    lappend notes [format "the least carry into a coarse bit is the step to code %d" [dict get $figures carry_code]]
    dict unset figures carry_code
    lassign [idac_figures $figures $units] found code
    lappend notes "the largest IDAC error against the delay equations is at code $code"
    set figures [dict merge $figures $found]

    # other sections via header copies
    set measured {}
    set margins {}
    foreach section $sections {
        if {$section eq $own} {
            dict set measured $section [dict get $values iref]
            dict set margins $section [least_all_headroom $values]
            continue
        }
        set copy [file join $folder header_$section.spice]
        kuntrim::ngspice::write_file $copy [kuntrim::header::with_res $header_text $section]
        set found [kuntrim::ngspice::run $folder iref_$section [iref_deck $copy [list $netlist]] \
            [concat iref [all_headroom_names]]]
        dict set measured $section [dict get $found iref]
        dict set margins $section [least_all_headroom $found]
    }
    lassign [prediction_figures $own $measured $predicted] found section
    lappend notes "the largest prediction error is at res_$section"
    set figures [dict merge $found $figures]
    lassign [headroom_figures $margins] found note
    lappend notes $note
    set figures [dict merge $figures $found]

    set others {}
    foreach break {input follower} {
        set copy [file join $folder open_$break.spice]
        kuntrim::ngspice::write_file $copy [open_netlist $netlist_text $break]
        set loop [kuntrim::ngspice::run $folder ac_$break [ac_deck $header [list $copy] $break] {loop_gain_db unity_hz phase_margin}]
        set figures [dict merge $figures [loop_figures $loop $break]]
        foreach section $sections {
            if {$section eq $own} {
                continue
            }
            set loop [kuntrim::ngspice::run $folder ac_${break}_$section [ac_deck [file join $folder header_$section.spice] \
                [list $copy] $break] {loop_gain_db unity_hz phase_margin}]
            dict set others "$break $section" [dict get $loop phase_margin]
        }
    }
    lassign [margin_figures $figures $others] found opening
    lassign $opening break section
    if {$section eq ""} {
        set section $own
    }
    lappend notes "the least phase margin is at the $break opening with res_$section"
    set figures [dict merge $figures $found]

    set data [file join $folder tran.dat]
    file delete $data
    kuntrim::ngspice::simulate $folder tran [tran_deck $header [list $netlist] [dict get $sizes typical_code] tran.dat]
    lassign [settle_figures [kuntrim::ngspice::read_file $data]] found more
    set figures [dict merge $figures $found]
    return [list [order $figures] [concat $notes $more]]
}

proc kuntrim::reference::figure_names {} {
    variable codes
    set names {iref_ua iref_bcs_ua iref_wcs_ua predicted_ua predicted_bcs_ua predicted_wcs_ua iref_error_pct
        phase_margin_deg input_margin_deg unity_gain_mhz loop_gain_db follower_margin_deg follower_unity_mhz
        settle_us settle_idac_us vr_ripple_mv}
    foreach code $codes {
        lappend names idac_units_$code
    }
    return [concat $names {carry_units idac_error_units base_units base_error_pct divider_ua ota_ua headroom_mv}]
}

proc kuntrim::reference::order {figures} {
    return [kuntrim::ngspice::ordered $figures [figure_names]]
}

