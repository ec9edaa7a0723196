namespace eval kuntrim::circuit {
    # currents the benches read
    variable currents {
        iref    xref.xmf    nmos
        idac    xdac.xmdn   nmos
        divider xref.xmen   pmos
        bias    xref.xmbias pmos
        tail    xref.xmtail pmos
        load    xref.xmload pmos
    }

    # saturated OTA devices, PSP vsat = VDS - VDSAT
    variable headroom {
        MBIAS sg13_lv_pmos MTAIL sg13_lv_pmos MINF sg13_lv_pmos MINR sg13_lv_pmos
        MLD sg13_lv_nmos MLO sg13_lv_nmos MGAIN sg13_lv_nmos MLOAD sg13_lv_pmos
    }

    # splitter and two unit fingers
    variable dac_headroom {
        XMCS xmcs
        XF0 xf0.xmu
        XF3 xf3.xmu
    }

    # IREF agreement across codes
    variable iref_spread_pct 0.05
}

proc kuntrim::circuit::includes {header netlists} {
    set lines ".include $header\n"
    foreach path $netlists {
        append lines ".include $path\n"
    }
    return $lines
}

# one source per TRIM bit
proc kuntrim::circuit::trim_sources {code {supply "{vdd}"}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "code '$code' is not in 0..127"
    }
    set lines ""
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append lines "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $supply : 0}]\n"
    }
    return $lines
}

# code change, high at vdd_level
proc kuntrim::circuit::set_code {code} {
    set lines ""
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        append lines "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? "\$vdd_level" : 0}]\n"
    }
    return $lines
}

# supplies, reference and dac
proc kuntrim::circuit::bias {code en} {
    set lines "vdd vdd 0 {vdd}\nven en 0 $en\n"
    append lines [trim_sources $code]
    append lines "xref vdd 0 en pb bias_ref\n"
    append lines "xdac vdd 0 pb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vn vp dac\n"
    return $lines
}

# The divider nodes are held only by leakage, so without rshunt IREF moves
# by a few tenths of a percent between codes. 1e13 ohm to ground draws
# 0.12 pA a node at 1.2 V, 0.09 nA over the 754 nodes of the whole block.
proc kuntrim::circuit::shunt {} {
    return ".option rshunt=1e13\n"
}

# The block's transients and the sweep's DC sweep use KLU, because the
# sparse solver stops on a time step too small in the ring's first stage.
# The tighter reltol keeps the flip-flop from toggling once too often at
# tt_27.
proc kuntrim::circuit::transient_options {} {
    return ".option klu reltol=1e-4 rshunt=1e13\n"
}

proc kuntrim::circuit::probe {name} {
    variable currents
    foreach {key path type} $currents {
        if {$key eq $name} {
            return "@n.$path.nsg13_lv_$type\[ids\]"
        }
    }
    error "no current named $name"
}

# PSP gives a PMOS's ids from source to drain, so every current is positive
# as drawn.
proc kuntrim::circuit::positive {values} {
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

# IREF must not move with the code, or the steps are not the DAC's alone.
proc kuntrim::circuit::iref_agrees {currents} {
    variable iref_spread_pct
    lassign [kuntrim::worst $currents lowest] low_code low
    lassign [kuntrim::worst $currents highest] high_code high
    if {!($low > 0)} {
        error [format "IREF at code %d is %.4g A, not positive" $low_code $low]
    }
    set spread [expr {($high / $low - 1.0) * 100.0}]
    if {$spread > $iref_spread_pct} {
        error [format "IREF differs by %.3f %% between code %d and code %d, more than %g %%" \
            $spread $low_code $high_code $iref_spread_pct]
    }
    return $spread
}

# headroom of the OTA
proc kuntrim::circuit::headroom_names {prefix} {
    variable headroom
    set names {}
    foreach {device type} $headroom {
        lappend names ${prefix}_[string tolower $device]
    }
    return $names
}

proc kuntrim::circuit::headroom_lines {instance prefix} {
    variable headroom
    set lines ""
    foreach {device type} $headroom name [headroom_names $prefix] {
        append lines "let $name = @n.$instance.x[string tolower $device].n$type\[vsat\]\n"
    }
    return "${lines}print [join [headroom_names $prefix]]\n"
}

# least VDS - VDSAT in mV
proc kuntrim::circuit::least_margin {values devices} {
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

proc kuntrim::circuit::least_headroom {values prefix} {
    variable headroom
    set devices {}
    foreach {device type} $headroom name [headroom_names $prefix] {
        lappend devices X$device $name
    }
    return [least_margin $values $devices]
}

# headroom of the splitter
proc kuntrim::circuit::dac_headroom_names {prefix} {
    variable dac_headroom
    set names {}
    foreach {device path} $dac_headroom {
        lappend names ${prefix}_[string tolower $device]
    }
    return $names
}

proc kuntrim::circuit::dac_headroom_lines {instance prefix} {
    variable dac_headroom
    set lines ""
    foreach {device path} $dac_headroom name [dac_headroom_names $prefix] {
        append lines "let $name = @n.$instance.$path.nsg13_lv_pmos\[vsat\]\n"
    }
    return "${lines}print [join [dac_headroom_names $prefix]]\n"
}

proc kuntrim::circuit::least_dac_headroom {values prefix} {
    variable dac_headroom
    set devices {}
    foreach {device path} $dac_headroom name [dac_headroom_names $prefix] {
        lappend devices $device $name
    }
    return [least_margin $values $devices]
}

# The VN diode is found by its nets, because extraction renumbers devices.
proc kuntrim::circuit::diode {text} {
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

proc kuntrim::circuit::idac_probe {instance diode} {
    return "@n.$instance.$diode.nsg13_lv_nmos\[ids\]"
}
