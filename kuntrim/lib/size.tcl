# device sizes of trim_osc from the spread and the delay equations, and the
# sizes file that the schematics and the layout scripts read

namespace eval kuntrim::size {
    variable grid 0.01
    variable passes 4
    variable iterations 30
    variable cells {cs_stage dac_unit dac bias_ref edge_restore tff trim_osc}
}

# the shortest text of a size on the grid
proc kuntrim::size::text {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text in {"" - -0}} {
        return 0
    }
    return $text
}

proc kuntrim::size::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# equal segments for the divider: the fewest whose tap gives rho
proc kuntrim::size::segments {rho} {
    for {set total 2} {$total <= 12} {incr total} {
        set bottom [expr {round($rho * $total)}]
        if {$bottom >= 1 && $bottom < $total && abs($bottom - $rho * $total) < 1e-9} {
            return [list $total $bottom]
        }
    }
    error "rho $rho is no tap of 12 or fewer equal segments"
}

proc kuntrim::size::device {size {ng ""}} {
    set result [dict create w [text [dict get $size w]] l [text [dict get $size l]]]
    if {$ng ne ""} {
        dict set result ng $ng
    }
    return $result
}

# a leg of unit fingers: the unit's finger width, count fingers
proc kuntrim::size::fingers {unit count} {
    return [dict create w [text [expr {[dict get $unit w] * $count}]] \
        l [text [dict get $unit l]] ng $count]
}

# every cell's devices, by schematic instance name, from a sized design
proc kuntrim::size::cells {spec design base pb} {
    set bits [dict get $spec trim_bits]
    set reference [dict get $design reference]
    set unit [dict get $design unit]
    lassign [segments [dict get $design rho]] total bottom

    set stage {}
    foreach name {MPS MPI MNI MNS MCP MCN} {
        dict set stage $name [device [dict get $design stage $name] 1]
    }

    set dac [dict create MBASE [fingers $unit $base]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set dac MS$bit [device [dict get $design switch] 1]
    }
    dict set dac MDN [device [dict get $design vn_diode] 1]
    dict set dac MCOPY [device [dict get $design vp_copy] 1]
    dict set dac MDP [device [dict get $design vp_diode] 1]

    set bias {}
    dict set bias MINVP [device [dict get $reference inverter_p] 1]
    dict set bias MINVN [device [dict get $reference inverter_n] 1]
    dict set bias MEN [device [dict get $reference enable] 1]
    for {set index 1} {$index <= $total} {incr index} {
        dict set bias RD$index [device [dict get $reference segment]]
    }
    for {set index 1} {$index <= [dict get $reference limiters]} {incr index} {
        dict set bias MLIM$index [device [dict get $reference limiter] 1]
    }
    foreach {name role} {MBIAS bias MTAIL tail MINF input MINR input MLD mirror MLO mirror
            MGAIN gain MLOAD load MF follower MCLB clamp MCLO clamp MCLP clamp} {
        dict set bias $name [device [dict get $reference $role] 1]
    }
    dict set bias CC [device [dict get $reference miller]]
    dict set bias RZ [device [dict get $reference nulling]]
    dict set bias RREF [device [dict get $design rppd]]
    dict set bias MPB [fingers $unit $pb]

    set restore [dict get $design edge_restore]
    set edge {}
    foreach {name role} {MPL limiter_p MPI input_p MNI input_n MNL limiter_n MSP1 schmitt_p
            MSP2 schmitt_p MSN2 schmitt_n MSN1 schmitt_n MSPF feedback_p MSNF feedback_n} {
        dict set edge $name [device [dict get $restore $role] 1]
    }

    # the flip-flop's gates at logic size, its two output inverters larger
    set flop [dict get $design tff]
    set tff {}
    foreach {role names} {
        logic_p  {MCKBP MCKDP MENBP MT1P MNRPA MNRPB MM3P MT2P MT3P MNDPA MNDPB MS3P MT4P}
        logic_n  {MCKBN MCKDN MENBN MT1N MNRNA MNRNB MM3N MT2N MT3N MNDNA MNDNB MS3N MT4N}
        output_p {MCLKP MCLBP}
        output_n {MCLKN MCLBN}
    } {
        foreach name $names {
            dict set tff $name [device [dict get $flop $role] 1]
        }
    }

    return [dict create cs_stage $stage dac_unit [dict create MU [device $unit 1]] \
        dac $dac bias_ref $bias edge_restore $edge tff $tff \
        trim_osc [dict create MCLAMP [device [dict get $design ring_clamp] 1]]]
}

# the dict's design with the drawn base leg, PB diode and load of a sizes file
proc kuntrim::size::drawn {spec sizes} {
    return [with_design $spec [dict get $sizes base_units] [dict get $sizes pb_units] \
        [dict get $sizes cells cs_stage MCP l]]
}

# the drawn design once kuntrim size has written its file, else the dict's
# starting design, and a line that says which
proc kuntrim::size::design_for {spec path} {
    if {![file exists $path]} {
        return [list $spec "starting design of the specification"]
    }
    set sizes [load $path]
    return [list [drawn $spec $sizes] [format "drawn design of %s: B %d, PB diode %d units, load %s um" \
        $path [dict get $sizes base_units] [dict get $sizes pb_units] [dict get $sizes cells cs_stage MCP l]]]
}

proc kuntrim::size::with_design {spec base pb load} {
    dict set spec design base_units $base
    dict set spec design pb_units $pb
    foreach name {MCP MCN} {
        dict set spec design stage $name l $load
    }
    return $spec
}

# output frequency at a code of the typical crossing for a load length
proc kuntrim::size::typical_frequency {spec lut code load} {
    dict set spec design stage MCP l $load
    dict set spec design stage MCN l $load
    set model [kuntrim::delay::model $spec $lut [kuntrim::spec::typical $spec] typ]
    return [dict get [kuntrim::delay::at_code $model $code] f]
}

# the load length that puts the typical code on the target; longer is slower
proc kuntrim::size::load_length {spec lut code low high} {
    variable iterations
    set target [dict get $spec target_hz]
    set f_low [typical_frequency $spec $lut $code $low]
    set f_high [typical_frequency $spec $lut $code $high]
    if {$f_low < $target || $f_high > $target} {
        error [format "no load length in %g..%g um puts code %d on %.4f MHz (%.4f to %.4f MHz)" \
            $low $high $code [expr {$target / 1e6}] [expr {$f_low / 1e6}] [expr {$f_high / 1e6}]]
    }
    for {set step 0} {$step < $iterations && $high - $low > 1e-4} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[typical_frequency $spec $lut $code $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [snap [expr {0.5 * ($low + $high)}]]
}

# the swept lengths that bound both load devices
proc kuntrim::size::load_span {spec} {
    set low 0.0
    set high 1e9
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set lengths [lsort -real [dict get $spec sweep $device lengths]]
        set low [expr {max($low, [lindex $lengths 0])}]
        set high [expr {min($high, [lindex $lengths end])}]
    }
    return [list $low $high]
}

# B from the spread of the starting design, then the PB diode that holds the
# weakest unit at its least current, then the load that centres the typical
# code; the spread is taken again with each new design until nothing moves
proc kuntrim::size::run {spec lut {log ""}} {
    variable passes
    set design [dict get $spec design]
    set least [expr {[dict get $design unit_min_na] * 1e-9}]

    set start [kuntrim::spread::decide $spec [kuntrim::spread::crossings $spec $lut]]
    set pb [expr {int(floor([dict get $design pb_units] / [dict get $start unit_scale] + 1e-9))}]
    if {$pb < 1} {
        error "no PB diode keeps the weakest unit at [dict get $design unit_min_na] nA"
    }
    set base [dict get $start base]
    set load [dict get $design stage MCP l]
    lassign [load_span $spec] low high

    for {set pass 1} {$pass <= $passes} {incr pass} {
        set sized [with_design $spec $base $pb $load]
        set result [kuntrim::spread::decide $sized [kuntrim::spread::crossings $sized $lut] 1.0]
        if {[dict get $result unit_weakest] < $least * (1 - 1e-9)} {
            error [format "the weakest unit carries %.2f nA at %s, under its least of %g nA" \
                [expr {[dict get $result unit_weakest] * 1e9}] [dict get $result weakest] \
                [dict get $design unit_min_na]]
        }
        set next_base [dict get $result base]
        set code [dict get $result typical_code]
        set next_load [load_length [with_design $spec $next_base $pb $load] $lut $code $low $high]
        if {$log ne ""} {
            {*}$log [format "size: pass %d B %d pb %d code %d load %s um" \
                $pass $next_base $pb $code [text $next_load]]
        }
        if {$next_base == $base && abs($next_load - $load) < 1e-6} {
            dict set result load $load
            dict set result pb_units $pb
            dict set result start $start
            dict set result spec $sized
            return $result
        }
        set base $next_base
        set load $next_load
    }
    error "the sizes did not settle in $passes passes (B $base, load $load um)"
}

# the second stage at the mirror's current density, so that node X rests near
# the mirror diode's voltage: MGAIN carries the load's current and MLO half
# of the tail's
proc kuntrim::size::gain_length {reference mirror_l} {
    set tail [dict get $reference tail]
    set load [dict get $reference load]
    set ratio [expr {2.0 * [dict get $load w] / [dict get $load l] * [dict get $tail l] / [dict get $tail w]}]
    return [snap [expr {[dict get $reference gain w] * $mirror_l / ($ratio * [dict get $reference mirror w])}]]
}

proc kuntrim::size::with_mirror {spec length} {
    dict set spec design reference mirror l $length
    dict set spec design reference gain l [gain_length [dict get $spec design reference] $length]
    return $spec
}

# a cell's netlist with every device of the cells dict at its size
proc kuntrim::size::resized {text cell devices} {
    set lines [split $text \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\[ \t\]+$cell\[ \t\]"]
    if {$start < 0} {
        error "the netlist has no subcircuit $cell"
    }
    set stop [lsearch -start $start -regexp -nocase $lines {^\.ends\y}]
    if {$stop < 0} {
        error "the subcircuit $cell has no .ends"
    }
    dict for {name size} $devices {
        set found [lsearch -all -regexp -nocase [lrange $lines $start $stop] "^X$name\[ \t\]"]
        if {[llength $found] != 1} {
            error "$cell holds [llength $found] devices X$name, not one"
        }
        set index [expr {$start + [lindex $found 0]}]
        set line [lindex $lines $index]
        dict for {key value} $size {
            set unit [expr {$key eq "ng" ? "" : "u"}]
            if {[regsub -nocase "(\[ \t\]$key=)\\S+" $line "\\1$value$unit" line] != 1} {
                error "X$name of $cell has no $key"
            }
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

# operating points of bias_ref alone at a crossing, at the corner's supply
# and at a share of it, with EN on the supply
proc kuntrim::size::headroom_deck {spec corner res share} {
    set conditions [kuntrim::spec::corner $spec $corner]
    set vdd [dict get $conditions vdd]
    set deck "* bias_ref headroom at $corner with res_$res, written by kuntrim size\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]\n"
    append deck ".lib cornerRES.lib res_$res\n.lib cornerCAP.lib cap_typ\n"
    append deck ".temp [dict get $conditions temp]\n.include bias_ref.spice\n"
    append deck "vdd vdd 0 $vdd\nxref vdd 0 vdd pb bias_ref\n"
    append deck ".control\nop\n[kuntrim::reference::headroom_lines xref nominal]"
    append deck "alter vdd dc=[expr {$vdd * $share}]\nop\n[kuntrim::reference::headroom_lines xref low]"
    append deck ".endc\n.end\n"
    return $deck
}

# the first length whose least headroom holds the limit, or none
proc kuntrim::size::mirror_choice {margins limit} {
    foreach {length least} $margins {
        if {$least >= $limit} {
            return $length
        }
    }
    return ""
}

# the OTA's mirror: each listed length in turn, at every crossing, until the
# least VDS - VDSAT of the OTA's devices holds at both supplies
proc kuntrim::size::mirror {spec pb netlist folder jobs {log ""}} {
    set reference [dict get $spec design reference]
    set limit [dict get $reference headroom_mv]
    set share [dict get $reference headroom_supply]
    set text [kuntrim::reference::read_file $netlist]
    set margins {}
    foreach length [lsort -real [dict get $reference mirror_lengths]] {
        set candidate [with_mirror $spec $length]
        set devices [dict get [cells $candidate [dict get $candidate design] \
            [dict get $candidate design base_units] $pb] bias_ref]
        set run [file join $folder mirror_$length]
        file delete -force $run
        file mkdir $run
        kuntrim::reference::write_file [file join $run bias_ref.spice] [resized $text bias_ref $devices]

        set tasks {}
        foreach corner [kuntrim::spec::corners $spec] {
            foreach res [dict get $spec crossings res] {
                lappend tasks $corner-$res [headroom_deck $spec $corner $res $share]
            }
        }
        set folders [kuntrim::ngspice::run_all [file join $run runs] [dict get $spec kit] $jobs $tasks "" \
            [list [file join $run bias_ref.spice]]]
        set least {}
        set where {}
        foreach {name deck} $tasks {
            set log_text [kuntrim::ngspice::log_text [dict get $folders $name] $name]
            foreach supply {nominal low} {
                set values [kuntrim::ngspice::figures $log_text [kuntrim::reference::headroom_names $supply]]
                lassign [kuntrim::reference::least_headroom $values $supply] device margin
                dict set least $name/$supply $margin
                dict set where $name/$supply $device
            }
        }
        lassign [kuntrim::worst $least lowest] crossing margin
        lappend margins $length $margin
        if {$log ne ""} {
            {*}$log [format "size: mirror %s um, gain %s um, least headroom %.1f mV, %s at %s" \
                [text $length] [text [dict get $candidate design reference gain l]] $margin \
                [dict get $where $crossing] $crossing]
        }
        if {[mirror_choice [list $length $margin] $limit] ne ""} {
            return [dict create length $length gain [dict get $candidate design reference gain l] \
                headroom_mv $margin device [dict get $where $crossing] crossing $crossing margins $margins]
        }
    }
    error [format "no mirror length of %s um keeps %g mV of headroom; the longest leaves %.1f mV" \
        [join [lsort -real [dict get $reference mirror_lengths]] ", "] $limit $margin]
}

proc kuntrim::size::sizes {spec result} {
    set design [dict get $result spec design]
    lassign [segments [dict get $design rho]] total bottom
    return [dict create \
        rho [dict get $design rho] \
        segments [dict create total $total bottom $bottom] \
        base_units [dict get $result base] \
        pb_units [dict get $result pb_units] \
        typical_code [dict get $result typical_code] \
        cells [cells $spec $design [dict get $result base] [dict get $result pb_units]]]
}

proc kuntrim::size::format_sizes {sizes source} {
    set lines [list "# written by kuntrim size $source; the schematics and layout scripts read it" ""]
    foreach key {rho segments base_units pb_units typical_code} {
        lappend lines [format "%-13s %s" $key [list [dict get $sizes $key]]]
    }
    lappend lines "" "cells \{"
    foreach cell [dict keys [dict get $sizes cells]] {
        lappend lines "    $cell \{"
        dict for {name size} [dict get $sizes cells $cell] {
            lappend lines [format "        %-6s %s" $name [list $size]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc kuntrim::size::write_file {path text} {
    if {[file isfile $path]} {
        set channel [open $path]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return 0
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return 1
}

# a sizes file back as a dict, refused when a cell or a size is missing
proc kuntrim::size::load {path} {
    variable cells
    if {![file isfile $path]} {
        error "sizes: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body [kuntrim::spec::uncommented $text]
    if {[catch {dict size $body}]} {
        error "sizes: $path is not a dict"
    }
    foreach key {rho segments base_units pb_units typical_code cells} {
        if {![dict exists $body $key]} {
            error "sizes: $path has no $key"
        }
    }
    foreach cell $cells {
        if {![dict exists $body cells $cell]} {
            error "sizes: $path has no cell $cell"
        }
        dict for {name size} [dict get $body cells $cell] {
            foreach key {w l} {
                if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
                    error "sizes: $path: $cell $name has no number $key"
                }
            }
        }
    }
    return $body
}

# every size has its device in the schematic, and every device its size
proc kuntrim::size::check_schematic {path devices sizes_name cell} {
    set drawn [kuntrim::schematic::devices $path]
    foreach name [dict keys $devices] {
        if {![dict exists $drawn $name]} {
            error "$sizes_name sizes $name in $cell, which $path does not have"
        }
    }
    foreach name [dict keys $drawn] {
        if {![dict exists $devices $name]} {
            error "$path has $name, which $sizes_name does not size"
        }
    }
}

proc kuntrim::size::check_schematics {cells folder sizes_name} {
    dict for {cell devices} $cells {
        check_schematic [file join $folder $cell.sch] $devices $sizes_name $cell
    }
}

# the schematics of every sized cell take their sizes; all are checked
# before any is written
proc kuntrim::size::write_schematics {sizes folder sizes_name} {
    set changed {}
    check_schematics [dict get $sizes cells] $folder $sizes_name
    dict for {cell devices} [dict get $sizes cells] {
        set path [file join $folder $cell.sch]
        foreach name [kuntrim::schematic::write $path $devices $sizes_name $cell] {
            lappend changed $cell.$name
        }
    }
    return $changed
}

proc kuntrim::size::report {result} {
    set start [dict get $result start]
    set lines {}
    lappend lines [format "S_start = %.4f" [dict get $start spread]]
    lappend lines "B_start = [dict get $start base]"
    lappend lines [format "S = %.4f" [dict get $result spread]]
    lappend lines "S_fastest = [dict get $result fast]"
    lappend lines "S_slowest = [dict get $result slow]"
    lappend lines "B = [dict get $result base]"
    lappend lines "pb_units = [dict get $result pb_units]"
    lappend lines "load_l_um = [text [dict get $result load]]"
    lappend lines "typical_code = [dict get $result typical_code]"
    lappend lines [format "margin_low_pct = %.2f" [dict get $result margin_low_pct]]
    lappend lines [format "margin_high_pct = %.2f" [dict get $result margin_high_pct]]
    lappend lines [format "idd_highest_code_ua = %.3f" [dict get $result supply_ua]]
    lappend lines "idd_highest_code_at = [dict get $result supply_at]"
    lappend lines [format "unit_min_na = %.2f" [expr {[dict get $result unit_weakest] * 1e9}]]
    lappend lines "unit_min_at = [dict get $result weakest]"
    lappend lines [format "unit_typical_na = %.2f" [dict get $result unit_typical_na]]
    if {[dict exists $result mirror]} {
        set mirror [dict get $result mirror]
        lappend lines "mirror_l_um = [text [dict get $mirror length]]"
        lappend lines "gain_l_um = [text [dict get $mirror gain]]"
        lappend lines [format "headroom_mv = %.1f" [dict get $mirror headroom_mv]]
        lappend lines "headroom_at = [dict get $mirror device] [dict get $mirror crossing]"
    }
    if {![dict get $result supply_held]} {
        lappend lines "note: no base of [dict get $result base] units or more keeps the supply under its target"
    }
    return [join $lines \n]
}
