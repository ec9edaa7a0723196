namespace eval kuntrim::spec {
    variable processes {tt ss ff sf fs}
    variable resistor_corners {typ bcs wcs}
    variable devices {sg13_lv_nmos sg13_lv_pmos}
}

proc kuntrim::spec::load {path {limits ""}} {
    if {![file isfile $path]} {
        error "spec: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set body [uncommented $text]
    if {[catch {llength $body}] || [llength $body] % 2} {
        error "spec: $path is not a dict of keys and values"
    }
    return [check $body $limits]
}

# whole-line comments only
proc kuntrim::spec::uncommented {text} {
    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            append body $line \n
        }
    }
    return $body
}

proc kuntrim::spec::fail {key message} {
    return -code error -errorcode [list KUNTRIM SPEC $key] "spec: key $key: $message"
}

proc kuntrim::spec::need {dict key path} {
    if {![dict exists $dict $key]} {
        fail [join [concat $path $key] .] "missing"
    }
    return [dict get $dict $key]
}

proc kuntrim::spec::number {dict key path {low ""} {high ""}} {
    set value [need $dict $key $path]
    set name [join [concat $path $key] .]
    set number [decimal $value]
    if {$number eq ""} {
        fail $name "expected a number, got '$value'"
    }
    if {($low ne "" && $number < $low) || ($high ne "" && $number > $high)} {
        fail $name "$value is outside $low..$high"
    }
    return $number
}

proc kuntrim::spec::integer {dict key path low high} {
    set value [need $dict $key $path]
    set name [join [concat $path $key] .]
    set number [whole $value]
    if {$number eq ""} {
        fail $name "expected an integer, got '$value'"
    }
    if {$number < $low || $number > $high} {
        fail $name "$value is outside $low..$high"
    }
    return $number
}

# Only ASCII decimal digits are taken. Tcl reads 0x10 as 16 and 010 as 8,
# and regexp's \d also takes other scripts' digits, which expr then compares
# as strings.
proc kuntrim::spec::decimal {value} {
    set text [string trim $value]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return ""
    }
    regsub {^([+-]?)0+([0-9])} $text {\1\2} text
    if {[catch {expr {double($text)}} number] || abs($number) == Inf} {
        return ""
    }
    return $text
}

proc kuntrim::spec::whole {value} {
    set text [string trim $value]
    if {![regexp {^[+-]?[0-9]{1,15}$} $text]} {
        return ""
    }
    regsub {^([+-]?)0+([0-9])} $text {\1\2} text
    return $text
}

# leading zeros off, against octal
proc kuntrim::spec::decimal_form {value} {
    if {[llength $value] == 1 && [lindex $value 0] eq $value} {
        if {[regexp {^[+-]?0+[0-9]} $value] && [decimal $value] ne ""} {
            return [decimal $value]
        }
        return $value
    }
    return [lmap item $value {decimal_form $item}]
}

# A dict takes a repeated key silently, so the keys are read from a copy of
# the text as written.
proc kuntrim::spec::keys_written {value} {
    set text ""
    append text $value
    if {[catch {llength $text}]} {
        return [list {} ""]
    }
    set seen {}
    foreach {key -} $text {
        if {$key in $seen} {
            return [list $seen $key]
        }
        lappend seen $key
    }
    return [list $seen ""]
}

proc kuntrim::spec::unique {value path} {
    lassign [keys_written $value] - twice
    if {$twice ne ""} {
        fail [join [concat $path [list $twice]] .] "given twice"
    }
}

proc kuntrim::spec::subdict {dict key path} {
    set value [need $dict $key $path]
    if {[catch {dict size $value}]} {
        fail [join [concat $path $key] .] "expected a dict"
    }
    unique $value [concat $path [list $key]]
    return $value
}

proc kuntrim::spec::numbers {dict key path low} {
    set value [need $dict $key $path]
    set name [join [concat $path $key] .]
    if {[catch {llength $value}] || [llength $value] == 0} {
        fail $name "expected a list of numbers"
    }
    set seen {}
    foreach item $value {
        set number [decimal $item]
        if {$number eq "" || $number <= $low} {
            fail $name "expected numbers above $low, got '$item'"
        }
        foreach other $seen {
            if {$other == $number} {
                fail $name "'$item' given twice"
            }
        }
        lappend seen $number
    }
    return $value
}

# known keys only
proc kuntrim::spec::only {dict path known {what ""}} {
    if {$what eq ""} {
        set what "not a key of [join $path .]"
    }
    foreach key [dict keys $dict] {
        if {$key ni $known} {
            fail [join [concat $path [list $key]] .] $what
        }
    }
}

# w and l within range
proc kuntrim::spec::size {dict key path w_low w_high l_low l_high} {
    set size [subdict $dict $key $path]
    set path [concat $path [list $key]]
    number $size w $path $w_low $w_high
    number $size l $path $l_low $l_high
    only $size $path {w l} "not a size of a device, which takes w and l alone"
    return $size
}

proc kuntrim::spec::check {spec {limits ""}} {
    variable processes
    variable resistor_corners

    set known {name kit target_hz supply trim_bits corners crossings sweep design}
    unique $spec {}
    only $spec {} $known "not a key of the specification"

    set name [need $spec name {}]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail name "expected a cell name, got '$name'"
    }
    set kit [need $spec kit {}]
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds the kit '$kit' of the specification"
    }
    if {![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT '$::env(PDK_ROOT)' is not a folder; it must name the folder that holds the kit '$kit'"
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $kit]
            || ![file isdirectory [file join $::env(PDK_ROOT) $kit libs.tech ngspice]]} {
        fail kit "'$kit' is not installed under PDK_ROOT"
    }
    number $spec target_hz {} 1.0
    number $spec supply {} 0.1 5.0
    set bits [integer $spec trim_bits {} 1 12]

    # corners against the limits file
    set corners [subdict $spec corners {}]
    if {[dict size $corners] == 0} {
        fail corners "holds no corner"
    }
    if {$limits eq ""} {
        set limits [file join $kuntrim::root signoff $name.limits.toml]
    }
    set locked [limits_corners $limits]
    dict for {corner conditions} $corners {
        set path [list corners $corner]
        if {[catch {dict size $conditions}]} {
            fail corners.$corner "expected a dict of process, temp and vdd"
        }
        unique $conditions $path
        set process [need $conditions process $path]
        if {$process ni $processes} {
            fail corners.$corner.process "'$process' is not one of $processes"
        }
        number $conditions temp $path -60 175
        number $conditions vdd $path 0.1 5.0
        only $conditions $path {process temp vdd} "not a condition of a corner"
        if {![dict exists $locked $corner]} {
            fail corners.$corner "[file tail $limits] has no corner $corner"
        }
        foreach key {process temp vdd} {
            set want [dict get $locked $corner $key]
            set have [dict get $conditions $key]
            if {$key ne "process"} {
                set have [decimal $have]
            }
            if {$key eq "process" ? $want ne $have : $want != $have} {
                fail corners.$corner.$key "$have, but [file tail $limits] has $want"
            }
        }
    }

    # nominal supply of the typical corner
    if {[catch {typical [dict create corners [decimal_form $corners]]} typical]} {
        fail corners "holds no typical corner, tt at 27 C"
    }
    set vdd [decimal [dict get $corners $typical vdd]]
    if {[decimal [dict get $spec supply]] != $vdd} {
        fail supply "[dict get $spec supply] V, but the typical corner $typical runs at vdd $vdd V"
    }

    set crossings [subdict $spec crossings {}]
    only $crossings crossings res
    set res [need $crossings res crossings]
    if {[catch {llength $res}] || [llength $res] == 0} {
        fail crossings.res "expected a list of resistor corners"
    }
    set seen {}
    foreach item $res {
        if {$item ni $resistor_corners} {
            fail crossings.res "'$item' is not one of $resistor_corners"
        }
        if {$item in $seen} {
            fail crossings.res "'$item' given twice"
        }
        lappend seen $item
    }
    if {"typ" ni $res} {
        fail crossings.res "must hold typ, the section of the nine corners"
    }

    check_sweep [subdict $spec sweep {}]
    check_design [subdict $spec design {}] $bits
    return [decimal_form $spec]
}

proc kuntrim::spec::check_sweep {sweep} {
    variable devices
    number $sweep vgs_step sweep 0.001 0.2
    number $sweep vds_step sweep 0.001 0.2
    number $sweep vmax sweep 0.5 5.0
    integer $sweep samples sweep 2 1000
    integer $sweep seed sweep 1 2147483647
    foreach device $devices {
        set entry [subdict $sweep $device sweep]
        numbers $entry widths [list sweep $device] 0
        numbers $entry lengths [list sweep $device] 0
        only $entry [list sweep $device] {widths lengths}
    }
    only $sweep sweep [concat {vgs_step vds_step vmax samples seed} $devices]
}

proc kuntrim::spec::check_design {design bits} {
    number $design rho design 0.01 0.99
    size $design rppd design 0.1 100 0.1 10000
    size $design unit design 0.1 100 0.1 100
    integer $design pb_units design 1 1000
    integer $design base_units design 1 1000
    integer $design fixed_code design 0 [expr {(1 << $bits) - 1}]
    integer $design stages design 3 15
    if {[dict get $design stages] % 2 == 0} {
        fail design.stages "a ring needs an odd number of stages"
    }
    foreach key {vn_diode vp_copy vp_diode} {
        size $design $key design 0.1 1000 0.1 100
    }
    size $design switch design 0.1 1000 0.1 100
    integer $design coarse_units design 2 64
    number $design carry_sigmas design 1 100

    set splitter [subdict $design splitter design]
    set candidates [need $splitter bias {design splitter}]
    if {[catch {llength $candidates}] || [llength $candidates] == 0} {
        fail design.splitter.bias "expected a list of candidate sizes"
    }
    foreach candidate $candidates {
        if {[catch {dict size $candidate}]} {
            fail design.splitter.bias "expected sizes as dicts of w and l, got '$candidate'"
        }
        unique $candidate {design splitter bias}
        number $candidate w {design splitter bias} 0.1 1000
        number $candidate l {design splitter bias} 0.1 100
        only $candidate {design splitter bias} {w l} "not a size of a device, which takes w and l alone"
    }
    set keys {sink dump inverter_p inverter_n}
    foreach key $keys {
        size $splitter $key {design splitter} 0.1 1000 0.1 100
    }
    only $splitter {design splitter} [concat bias $keys]

    set reference [subdict $design reference design]
    set keys {segment limiter bias tail input mirror gain load miller nulling follower enable clamp inverter_p inverter_n}
    foreach key $keys {
        size $reference $key {design reference} 0.1 1000 0.1 1000
    }
    integer $reference limiters {design reference} 1 16
    numbers $reference mirror_lengths {design reference} 0.1
    number $reference headroom_mv {design reference} 1 500
    number $reference headroom_supply {design reference} 0.5 1.0
    only $reference {design reference} [concat $keys limiters mirror_lengths headroom_mv headroom_supply]

    set stage [subdict $design stage design]
    set keys {MPS MPI MNI MNS MCP MCN}
    foreach key $keys {
        size $stage $key {design stage} 0.1 1000 0.1 100
    }
    only $stage {design stage} $keys
    foreach {group keys} {
        edge_restore {limiter_p limiter_n input_p input_n schmitt_p schmitt_n feedback_p feedback_n}
        tff {logic_p logic_n output_p output_n}
    } {
        set entry [subdict $design $group design]
        foreach key $keys {
            size $entry $key [list design $group] 0.1 1000 0.1 100
        }
        only $entry [list design $group] $keys
    }
    size $design ring_clamp design 0.1 1000 0.1 100
    number $design supply_target_ua design 0.1 1000
    number $design unit_min_na design 0.1 10000
    number $design margin design 1.0 2.0
    number $design overhead_ua design 0 1000
    only $design design {rho rppd unit pb_units base_units fixed_code stages vn_diode vp_copy vp_diode switch
        coarse_units carry_sigmas splitter reference stage edge_restore tff ring_clamp supply_target_ua
        unit_min_na margin overhead_ua}
}

# [[corner]] tables of the limits file
proc kuntrim::spec::limits_corners {path} {
    if {![file isfile $path]} {
        error "spec: no limits file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                dict set corners [dict get $current name] $current
            }
            set current [expr {$line eq {[[corner]]} ? {name ""} : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "[file tail $path]:$number: unreadable line '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "[file tail $path]:$number: unreadable value '$value'"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        dict set corners [dict get $current name] $current
    }
    dict for {name corner} $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key] || [dict get $corner $key] eq ""} {
                error "[file tail $path]: corner '$name' lacks $key"
            }
        }
    }
    if {[dict size $corners] == 0} {
        error "[file tail $path]: no corner"
    }
    return $corners
}

# corners in the dict's order
proc kuntrim::spec::corners {spec} {
    return [dict keys [dict get $spec corners]]
}

proc kuntrim::spec::corner {spec name} {
    if {![dict exists $spec corners $name]} {
        error "no corner '$name' in the specification"
    }
    return [dict get $spec corners $name]
}

# tt at 27 C
proc kuntrim::spec::typical {spec} {
    dict for {name conditions} [dict get $spec corners] {
        if {[dict get $conditions process] eq "tt" && [dict get $conditions temp] == 27} {
            return $name
        }
    }
    error "the specification has no tt corner at 27 C"
}

proc kuntrim::spec::devices {spec} {
    variable devices
    set swept {}
    foreach device $devices {
        if {[dict exists $spec sweep $device]} {
            lappend swept $device
        }
    }
    return $swept
}

# command-line names
proc kuntrim::spec::known_device {spec device} {
    set names [devices $spec]
    if {$device ni $names} {
        error "unknown device '$device', the specification has $names"
    }
}

proc kuntrim::spec::known_corner {spec corner} {
    set names [corners $spec]
    if {$corner ni $names} {
        error "unknown corner '$corner', the specification has $names"
    }
}

proc kuntrim::spec::known_section {spec res} {
    set names [dict get $spec crossings res]
    if {$res ni $names} {
        error "unknown resistor section '$res', the specification has $names"
    }
}

# command-line numbers
proc kuntrim::spec::numeric {args} {
    set numbers {}
    foreach {name value} $args {
        set number [decimal $value]
        if {$number eq ""} {
            error "$name '$value' is not a number"
        }
        lappend numbers $number
    }
    return $numbers
}

# command-line count
proc kuntrim::spec::count {name value low} {
    set number [whole $value]
    if {$number eq "" || $number < $low} {
        error "$name must be a whole number of at least $low, not '$value'"
    }
    return $number
}
