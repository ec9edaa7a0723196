# the reference bench, bias_ref with the DAC on its gate bus

namespace eval kuntrim::reference {
    # EN is low until en_time. The run is judged settled when both signals
    # stay within rest_band of their last value over the last rest seconds.
    variable en_time 2e-6
    variable stop_time 30e-6
    variable step 4e-9
    variable band 0.01
    variable rest 8e-6
    variable rest_band 0.001

    # codes 0 and the highest, and both sides of every carry into a coarse bit
    variable codes {0 7 8 15 16 31 32 63 64 127}
    variable carries {8 16 32 64}

    # IREF of the operating points at the codes must agree within this share
    variable iref_spread_pct 0.05
    variable sections {typ bcs wcs}

    # name, instance path and type of every current the bench reads
    variable currents {
        iref    xref.xmf    nmos
        idac    xdac.xmdn   nmos
        divider xref.xmen   pmos
        bias    xref.xmbias pmos
        tail    xref.xmtail pmos
        load    xref.xmload pmos
    }

    # the OTA's devices that work in saturation, diodes included; PSP gives
    # VDS - VDSAT as vsat
    variable headroom {
        MBIAS sg13_lv_pmos MTAIL sg13_lv_pmos MINF sg13_lv_pmos MINR sg13_lv_pmos
        MLD sg13_lv_nmos MLO sg13_lv_nmos MGAIN sg13_lv_nmos MLOAD sg13_lv_pmos
    }

    # the splitter's coarse finger and a unit finger on each side of its
    # steering, by instance path in the dac
    variable dac_headroom {
        XMCS xmcs
        XF0 xf0.xmu
        XF3 xf3.xmu
    }

    # loop breaks, each the device whose gate is opened and the net that the
    # gate leaves, whose return gives the loop gain
    variable breaks {
        input    {XMINF VR}
        follower {XMF OUT}
    }

    variable errors {
        {(?n)^[ \t]*(Error|ERROR|Fatal|FATAL)\y(?![ \t]*=).*$}
        {(?n)^.*\yerror:.*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*interrupted due to error.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*no such command.*$}
        {(?n)^.*[Nn]o such vector.*$}
        {(?n)^.*is not a valid .* line, ignored.*$}
        {(?n)^Undefined parameter.*$}
        {(?n)^.*Unable to open.*$}
        {(?n)^Too (few|many) parameters for subcircuit.*$}
        {(?n)^.*doAnalyses: .*$}
        {(?n)^.*failed!.*$}
    }
}

proc kuntrim::reference::probe {name} {
    variable currents
    foreach {key path type} $currents {
        if {$key eq $name} {
            return "@n.$path.nsg13_lv_$type\[ids\]"
        }
    }
    error "no current named $name"
}

proc kuntrim::reference::headroom_names {prefix} {
    variable headroom
    set names {}
    foreach {device type} $headroom {
        lappend names ${prefix}_[string tolower $device]
    }
    return $names
}

# control lines that print every OTA device's VDS - VDSAT of instance xref
proc kuntrim::reference::headroom_lines {instance prefix} {
    variable headroom
    set lines ""
    foreach {device type} $headroom name [headroom_names $prefix] {
        append lines "let $name = @n.$instance.x[string tolower $device].n$type\[vsat\]\n"
    }
    return "${lines}print [join [headroom_names $prefix]]\n"
}

# the least VDS - VDSAT in mV of printed values, each a device and its name
proc kuntrim::reference::least_margin {values devices} {
    set margins {}
    foreach {device name} $devices {
        if {![dict exists $values $name]} {
            error "the operating point lacks $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value} {
            error "the operating point gives $name as '$value', not a number"
        }
        dict set margins $device [expr {$value * 1e3}]
    }
    return [kuntrim::worst $margins lowest]
}

# the OTA's least margin of one operating point, and its device
proc kuntrim::reference::least_headroom {values prefix} {
    variable headroom
    set devices {}
    foreach {device type} $headroom name [headroom_names $prefix] {
        lappend devices X$device $name
    }
    return [least_margin $values $devices]
}

proc kuntrim::reference::dac_headroom_names {prefix} {
    variable dac_headroom
    set names {}
    foreach {device path} $dac_headroom {
        lappend names ${prefix}_[string tolower $device]
    }
    return $names
}

proc kuntrim::reference::dac_headroom_lines {instance prefix} {
    variable dac_headroom
    set lines ""
    foreach {device path} $dac_headroom name [dac_headroom_names $prefix] {
        append lines "let $name = @n.$instance.$path.nsg13_lv_pmos\[vsat\]\n"
    }
    return "${lines}print [join [dac_headroom_names $prefix]]\n"
}

proc kuntrim::reference::least_dac_headroom {values prefix} {
    variable dac_headroom
    set devices {}
    foreach {device path} $dac_headroom name [dac_headroom_names $prefix] {
        lappend devices $device $name
    }
    return [least_margin $values $devices]
}

# supply, EN, the trim code and the two cells
proc kuntrim::reference::circuit {code en} {
    set lines "vdd vdd 0 {vdd}\nven en 0 $en\n"
    append lines [trim_sources $code]
    append lines "xref vdd 0 en pb bias_ref\n"
    append lines "xdac vdd 0 pb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vn vp dac\n"
    return $lines
}

# one source a bit of TRIM, at 0 V or the supply
proc kuntrim::reference::trim_sources {code {supply "{vdd}"}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "code '$code' is not in 0..127"
    }
    set lines ""
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append lines "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]\n"
    }
    return $lines
}

proc kuntrim::reference::includes {header netlists} {
    set lines ".include $header\n"
    foreach path $netlists {
        append lines ".include $path\n"
    }
    return $lines
}

proc kuntrim::reference::set_code {code} {
    set lines ""
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append lines "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? "\$vdd_level" : 0}]\n"
    }
    return $lines
}

# operating points at code 127, where every current is read, and at the
# other codes, where only IDAC is
proc kuntrim::reference::op_deck {header netlists} {
    variable codes
    set deck "* reference operating points\n"
    append deck [includes $header $netlists]
    append deck [circuit 127 "{vdd}"]
    append deck [shunt]
    append deck ".control\nop\n"
    append deck "let supply = v(vdd)\nset vdd_level = \"\$&supply\"\n"
    set names {}
    foreach name {iref divider bias tail load} {
        append deck "let $name = [probe $name]\n"
        lappend names $name
    }
    append deck "let idac_127 = [probe idac]\nlet vr = v(xref.vr)\n"
    append deck "print [join $names] idac_127 vr\n"
    append deck [headroom_lines xref headroom]
    append deck [dac_headroom_lines xdac dac_127]
    foreach code $codes {
        if {$code == 127} {
            continue
        }
        append deck [set_code $code] "op\n"
        append deck "let idac_$code = [probe idac]\nlet iref_$code = [probe iref]\nprint idac_$code iref_$code\n"
        if {$code == 0} {
            append deck [dac_headroom_lines xdac dac_0]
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
    return [concat $names [headroom_names headroom] [dac_headroom_names dac_127] [dac_headroom_names dac_0]]
}

# the OTA's and the splitter's headroom names of one operating point deck
proc kuntrim::reference::all_headroom_names {} {
    return [concat [headroom_names headroom] [dac_headroom_names dac_127] [dac_headroom_names dac_0]]
}

# the least VDS - VDSAT in mV of the OTA at code 127 and the splitter at
# codes 0 and 127, and its device
proc kuntrim::reference::least_all_headroom {values} {
    set margins {}
    lassign [least_headroom $values headroom] device margin
    dict set margins $device $margin
    foreach code {127 0} {
        lassign [least_dac_headroom $values dac_$code] device margin
        dict set margins "$device at code $code" $margin
    }
    return [kuntrim::worst $margins lowest]
}

# Every operating point solves the reference afresh, and gmin stepping can
# end on the divider's nodes, which only leakage holds: IREF then moves by a
# few tenths of a percent between codes, which reads as a false step of a
# unit. 1e13 ohm from every node to ground keeps those nodes solved and
# draws at most 0.09 nA at 1.2 V.
proc kuntrim::reference::shunt {} {
    return ".option rshunt=1e13\n"
}

# IREF alone, for the header copies of the other resistor sections
proc kuntrim::reference::iref_deck {header netlists} {
    set deck "* reference current at one resistor section\n"
    append deck [includes $header $netlists]
    append deck [circuit 127 "{vdd}"]
    append deck [shunt]
    append deck ".control\nop\n"
    append deck "let supply = v(vdd)\nset vdd_level = \"\$&supply\"\n"
    append deck "let iref = [probe iref]\nprint iref\n"
    append deck [headroom_lines xref headroom]
    append deck [dac_headroom_lines xdac dac_127]
    append deck [set_code 0] "op\n"
    append deck [dac_headroom_lines xdac dac_0]
    append deck ".endc\n.end\n"
    return $deck
}

# a copy of the netlist whose bias_ref has one gate opened. A large inductor
# keeps the operating point and a large capacitor brings in the ac drive.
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

# loop gain T = -v(return) / v(vloop), phase unwrapped
proc kuntrim::reference::ac_deck {header netlists break} {
    variable breaks
    set net [string tolower [lindex [dict get $breaks $break] 1]]
    set deck "* reference loop gain, opened at the gate on $net\n"
    append deck [includes $header $netlists]
    append deck [circuit 127 "{vdd}"]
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

# EN rises at en_time with the typical code on TRIM, and VR and IDAC are
# written to the data file. With EN low at ss_m40 the sparse solver stops on "timestep
# too small" at the supply's branch within the first microsecond, and KLU does not.
proc kuntrim::reference::tran_deck {header netlists code data} {
    variable en_time
    variable stop_time
    variable step
    set deck "* reference start-up from EN\n"
    append deck [includes $header $netlists]
    append deck [circuit $code "pwl(0 0 $en_time 0 [expr {$en_time + 1e-9}] {vdd})"]
    append deck ".option method=gear klu\n.control\n"
    append deck "save v(xref.vr) [probe idac]\n"
    append deck "tran $step $stop_time 0 $step\n"
    append deck "wrdata $data v(xref.vr) [probe idac]\n.endc\n.end\n"
    return $deck
}

# the log of a run, refused for any error line, with each name printed once
# as a finite number
proc kuntrim::reference::read_log {text names} {
    variable errors
    foreach pattern $errors {
        if {[regexp $pattern $text line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set values {}
    foreach name $names {
        set found [regexp -all -inline -nocase -line "^\[ \t\]*$name\[ \t\]*=\[ \t\]*(\\S*)(.*)\$" $text]
        if {[llength $found] == 0} {
            error "the log lacks $name"
        }
        if {[llength $found] > 3} {
            error "the log prints $name [expr {[llength $found] / 3}] times"
        }
        lassign $found - value rest
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf || [string trim $rest] ne ""} {
            error "the log gives $name as '[string trim "$value$rest"]', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# time and value of each signal in the transient's data file
proc kuntrim::reference::read_data {text signals} {
    set times {}
    set columns {}
    foreach signal $signals {
        dict set columns $signal {}
    }
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * [llength $signals]} {
            error "line $number of the transient data has [llength $words] fields, not [expr {2 * [llength $signals]}]"
        }
        foreach word $words {
            if {![string is double -strict $word] || $word != $word} {
                error "line $number of the transient data holds '$word', not a number"
            }
        }
        set time [lindex $words 0]
        foreach signal $signals {time value} $words {
            if {$time != [lindex $words 0]} {
                error "line $number of the transient data has two times"
            }
            dict lappend columns $signal $value
        }
        # ngspice writes a breakpoint's time twice
        if {[llength $times] && $time < [lindex $times end]} {
            error "line $number of the transient data goes back in time"
        }
        lappend times $time
    }
    if {[llength $times] < 2} {
        error "the transient data holds [llength $times] points"
    }
    return [list $times $columns]
}

# settling after start into a band around the last value, and the peak to
# peak movement over the last rest seconds. The time is empty when the
# signal is not at rest there, since its last value is then no final value.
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

    # the last sample outside the band, and the crossing of its edge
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

# every current is positive as drawn, since PSP gives a PMOS's ids from source to drain
proc kuntrim::reference::positive {values} {
    variable currents
    foreach {name path type} $currents {
        foreach key [dict keys $values $name*] {
            set value [dict get $values $key]
            if {$value <= 0} {
                error "the current $key of $path is [format %.4g $value] A, not positive"
            }
        }
    }
}

# IREF read at code 127 and at every other code must agree, or the steps
# between the codes are not the DAC's
proc kuntrim::reference::iref_agrees {values} {
    variable codes
    variable iref_spread_pct
    set currents [dict create 127 [dict get $values iref]]
    foreach code $codes {
        if {$code != 127} {
            dict set currents $code [dict get $values iref_$code]
        }
    }
    lassign [kuntrim::worst $currents lowest] low_code low
    lassign [kuntrim::worst $currents highest] high_code high
    set spread [expr {($high / $low - 1.0) * 100.0}]
    if {$spread > $iref_spread_pct} {
        error [format "IREF differs by %.3f %% between code %d and code %d, more than %g %%" \
            $spread $low_code $high_code $iref_spread_pct]
    }
    return $spread
}

# IDAC in units of the mean step from code 0 to the highest, the least carry
# into a coarse bit, the base leg against B, the divider's and the OTA's currents
proc kuntrim::reference::op_figures {values base_units} {
    variable codes
    variable carries
    foreach name [op_names] {
        if {![dict exists $values $name]} {
            error "the operating point lacks $name"
        }
    }
    positive $values
    iref_agrees $values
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

    # at code 0 only the base leg reaches VN
    set units [expr {[dict get $values idac_0] / $unit}]
    dict set figures base_units $units
    dict set figures base_error_pct [expr {abs($units / double($base_units) - 1.0) * 100.0}]
    dict set figures divider_ua [expr {[dict get $values divider] * 1e6}]
    dict set figures ota_ua [expr {([dict get $values bias] + [dict get $values tail] + [dict get $values load]) * 1e6}]
    return $figures
}

# IDAC of the delay equations at the bench's codes, in units of its own mean
# step from code 0 to the highest, as the bench reads the simulation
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

# IDAC in units against the delay equations' B + n on the drawn sizes, the
# largest difference and its code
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

# the least headroom over the sections, each a device and its margin in mV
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

# measured and predicted IREF at each section, and the worst error of the three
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

# the row takes the lesser margin of the two openings, because a loop that
# does not pass the input device's gate shows only at the follower's
# and the loop at the other resistor sections, whose rhigh moves the nulling
# zero, comes in as opening and section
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

# settling of VR and IDAC after EN rises, nan where the signal does not rest
proc kuntrim::reference::settle_figures {text} {
    variable en_time
    variable rest
    lassign [read_data $text {vr idac}] times columns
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

# one run of a deck in the folder, failed by a non-zero exit or an error line
proc kuntrim::reference::simulate {folder name deck names} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder $name.log]
    file delete $log
    set failed [catch {exec sh -c {cd "$1" && exec stdbuf -oL ngspice -b "$2" >"$3" 2>&1} sh $folder $name.sp $name.log} message]
    if {![file isfile $log]} {
        error "ngspice wrote no log for $name.sp: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $name.sp ([lindex [split [string trim $message] \n] end]); see $log"
    }
    if {[catch {read_log $text $names} values]} {
        error "$name.sp: $values; see $log"
    }
    return $values
}

proc kuntrim::reference::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kuntrim::reference::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the whole bench at one corner, its figures in order and its notes
proc kuntrim::reference::run {folder header netlist corner spec_path lut sizes_path} {
    variable sections
    variable breaks
    variable codes
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set spec [kuntrim::spec::load $spec_path]
    set sizes [kuntrim::size::load $sizes_path]
    set header_text [read_file $header]
    set own [kuntrim::header::section $header_text]
    set netlist_text [read_file $netlist]
    set notes {}

    # the predictions first, on the drawn sizes, so that a missing table stops the bench early
    set drawn [kuntrim::size::drawn $spec $sizes]
    set predicted {}
    foreach section $sections {
        dict set predicted $section [dict get [kuntrim::delay::model $drawn $lut $corner $section] iref]
    }
    set model [kuntrim::delay::model $drawn $lut $corner $own]
    set units [predicted_units $model]

    set values [simulate $folder op [op_deck $header [list $netlist]] [op_names]]
    set figures [op_figures $values [dict get $sizes base_units]]
    lappend notes [format "the least carry into a coarse bit is the step to code %d" [dict get $figures carry_code]]
    dict unset figures carry_code
    lassign [idac_figures $figures $units] found code
    lappend notes "the largest IDAC error against the delay equations is at code $code"
    set figures [dict merge $figures $found]

    # the other sections through copies of the header
    set measured {}
    set margins {}
    foreach section $sections {
        if {$section eq $own} {
            dict set measured $section [dict get $values iref]
            dict set margins $section [least_all_headroom $values]
            continue
        }
        set copy [file join $folder header_$section.spice]
        write_file $copy [kuntrim::header::with_res $header_text $section]
        set found [simulate $folder iref_$section [iref_deck $copy [list $netlist]] \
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
        write_file $copy [open_netlist $netlist_text $break]
        set loop [simulate $folder ac_$break [ac_deck $header [list $copy] $break] {loop_gain_db unity_hz phase_margin}]
        set figures [dict merge $figures [loop_figures $loop $break]]
        foreach section $sections {
            if {$section eq $own} {
                continue
            }
            set loop [simulate $folder ac_${break}_$section [ac_deck [file join $folder header_$section.spice] \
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
    simulate $folder tran [tran_deck $header [list $netlist] [dict get $sizes typical_code] tran.dat] {}
    lassign [settle_figures [read_file $data]] found more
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
    return [ordered $figures [figure_names]]
}

# every figure once, in the order of the table
proc kuntrim::reference::ordered {figures names} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the bench has no figure $name"
        }
        lappend result $name [dict get $figures $name]
    }
    if {[dict size $figures] != [llength $names]} {
        error "the bench made figures that it does not print: [dict keys $figures]"
    }
    return $result
}
