namespace eval kuntrim::size {
    variable grid 0.01
    variable passes 4
    variable iterations 30
    variable cells {cs_stage dac_unit dac bias_ref edge_restore tff trim_osc}
    variable keys {rho segments base_units pb_units typical_code stages cells}
    # units per coarse finger
    variable coarse_units 8
}

# shortest text on the grid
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

# fewest divider segments for rho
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

# coarse_units units side by side
proc kuntrim::size::coarse {design} {
    if {[dict exists $design coarse]} {
        return [dict get $design coarse]
    }
    set unit [dict get $design unit]
    return [dict create w [text [expr {[dict get $unit w] * [dict get $design coarse_units]}]] \
        l [dict get $unit l]]
}

# drawn diode or first candidate
proc kuntrim::size::splitter_bias {design} {
    if {[dict exists $design splitter drawn]} {
        return [dict get $design splitter drawn]
    }
    return [lindex [dict get $design splitter bias] 0]
}

# bits served by the splitter
proc kuntrim::size::low_bits {design} {
    set per [dict get $design coarse_units]
    set bits 0
    while {(1 << $bits) < $per} {
        incr bits
    }
    if {(1 << $bits) != $per} {
        error "coarse_units $per is not a power of two"
    }
    return $bits
}

proc kuntrim::size::coarse_count {design units what} {
    set per [dict get $design coarse_units]
    if {$units % $per != 0 || $units < $per} {
        error "$what of $units units is not a whole number of coarse fingers of $per units"
    }
    return [expr {$units / $per}]
}

# devices by instance name
proc kuntrim::size::cells {spec design base pb} {
    set bits [dict get $spec trim_bits]
    set reference [dict get $design reference]
    set unit [dict get $design unit]
    lassign [segments [dict get $design rho]] total bottom

    set stage {}
    foreach name {MPS MPI MNI MNS MCP MCN} {
        dict set stage $name [device [dict get $design stage $name] 1]
    }

    # coarse fingers and the splitter
    set finger [device [coarse $design] 1]
    set low [low_bits $design]
    set splitter [dict get $design splitter]
    set dac [dict create [kuntrim::schematic::bus MBASE [coarse_count $design $base "the base leg"]] $finger]
    for {set bit $low} {$bit < $bits} {incr bit} {
        dict set dac [kuntrim::schematic::bus MC$bit [expr {1 << ($bit - $low)}]] $finger
        dict set dac MS$bit [device [dict get $design switch] 1]
    }
    dict set dac MCS $finger
    for {set bit 0} {$bit < $low} {incr bit} {
        dict set dac MS$bit [device [dict get $design switch] 1]
        dict set dac MD$bit [device [dict get $design switch] 1]
        dict set dac MIP$bit [device [dict get $splitter inverter_p] 1]
        dict set dac MIN$bit [device [dict get $splitter inverter_n] 1]
    }
    dict set dac MDD [device [dict get $splitter dump] 1]
    dict set dac MCB $finger
    dict set dac MBN [device [dict get $splitter sink] 1]
    dict set dac MBP [device [splitter_bias $design] 1]
    dict set dac MBM [device [dict get $splitter sink] 1]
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
    dict set bias [kuntrim::schematic::bus MPB [coarse_count $design $pb "the PB diode"]] $finger

    set restore [dict get $design edge_restore]
    set edge {}
    foreach {name role} {MPL limiter_p MPI input_p MNI input_n MNL limiter_n MSP1 schmitt_p
            MSP2 schmitt_p MSN2 schmitt_n MSN1 schmitt_n MSPF feedback_p MSNF feedback_n} {
        dict set edge $name [device [dict get $restore $role] 1]
    }

    # flip-flop, larger output inverters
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

# specification with the drawn sizes
proc kuntrim::size::drawn {spec sizes {path ""}} {
    set bits [switches $sizes]
    if {$bits != [dict get $spec trim_bits]} {
        error "spec: key trim_bits: [dict get $spec trim_bits], but the drawn sizes switch $bits bits"
    }
    set stages [dict get $spec design stages]
    if {[dict get $sizes stages] != $stages} {
        error "spec: key design.stages: $stages, but the drawn ring has [dict get $sizes stages] stages"
    }
    set source [expr {$path eq "" ? "sizes" : "sizes: [kuntrim::shown $path]"}]
    set per [dict get $spec design coarse_units]
    foreach {key cell stem} {base_units dac MBASE pb_units bias_ref MPB} {
        set fingers 0
        dict for {name size} [dict get $sizes cells $cell] {
            if {[kuntrim::schematic::stem $name] eq $stem} {
                incr fingers [kuntrim::schematic::count $name]
            }
        }
        if {$fingers * $per != [dict get $sizes $key]} {
            error "$source: key $key: [dict get $sizes $key], but the $fingers $stem fingers of $cell\
                at coarse_units $per make [expr {$fingers * $per}]"
        }
    }
    set spec [with_design $spec [dict get $sizes base_units] [dict get $sizes pb_units] \
        [dict get $sizes cells cs_stage MCP l]]
    set found ""
    dict for {name size} [dict get $sizes cells dac] {
        if {[kuntrim::schematic::stem $name] eq "MBASE"} {
            set found $size
        }
    }
    if {$found eq "" || ![dict exists $sizes cells dac MBP]} {
        error "sizes: the dac has no base leg MBASE or no splitter bias MBP"
    }
    dict set spec design coarse [dict create w [dict get $found w] l [dict get $found l]]
    dict set spec design splitter drawn [dict create w [dict get $sizes cells dac MBP w] \
        l [dict get $sizes cells dac MBP l]]
    return $spec
}

# drawn design, else the starting one
proc kuntrim::size::design_for {spec path} {
    if {![file exists $path]} {
        return [list $spec "starting design of the specification"]
    }
    set sizes [load $path]
    return [list [drawn $spec $sizes $path] [format "drawn design of %s: B %d, PB diode %d units, load %s um" \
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

# typical crossing at a load length
proc kuntrim::size::typical_frequency {spec lut code load} {
    dict set spec design stage MCP l $load
    dict set spec design stage MCN l $load
    set model [kuntrim::delay::model $spec $lut [kuntrim::spec::typical $spec] typ]
    return [dict get [kuntrim::delay::at_code $model $code] f]
}

# load length for the target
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

# swept lengths of both loads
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

# B, PB and load until settled
proc kuntrim::size::run {spec lut {log ""}} {
    variable passes
    set design [dict get $spec design]
    set least [expr {[dict get $design unit_min_na] * 1e-9}]

    set start [kuntrim::spread::decide $spec [kuntrim::spread::crossings $spec $lut]]
    # rounded down for the weakest unit
    set per [dict get $design coarse_units]
    set pb [expr {int(floor([dict get $design pb_units] / [dict get $start unit_scale] / $per + 1e-9)) * $per}]
    if {$pb < $per} {
        error "no PB diode of whole coarse fingers keeps the weakest unit at [dict get $design unit_min_na] nA"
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

# MGAIN runs at the mirror's current density, so that node X rests near the
# mirror diode's voltage.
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

# A ranged name replaces every instance of its stem, so a drawn count can
# differ from the sized one.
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

    set stems {}
    dict for {name size} $devices {
        dict set stems [string tolower [kuntrim::schematic::stem $name]] $name
    }
    set body {}
    set done {}
    foreach line [lrange $lines $start+1 $stop-1] {
        if {![regexp -nocase {^X([A-Za-z_][A-Za-z0-9_]*)(\[[0-9]+\])?[ \t]} $line -> base index]
                || ![dict exists $stems [string tolower $base]]} {
            lappend body $line
            continue
        }
        set key [string tolower $base]
        if {$key in $done} {
            continue
        }
        lappend done $key
        set name [dict get $stems $key]
        set size [dict get $devices $name]
        dict for {parameter value} $size {
            set unit [expr {$parameter eq "ng" ? "" : "u"}]
            if {[regsub -nocase "(\[ \t\]$parameter=)\\S+" $line "\\1$value$unit" line] != 1} {
                error "X$base of $cell has no $parameter"
            }
        }
        set rest [string range $line [string length X$base$index] end]
        foreach instance [kuntrim::schematic::expand $name] {
            lappend body X$instance$rest
        }
    }
    dict for {key name} $stems {
        if {$key ni $done} {
            error "$cell holds no device X[kuntrim::schematic::stem $name]"
        }
    }
    return [join [concat [lrange $lines 0 $start] $body [lrange $lines $stop end]] \n]
}

# bias_ref alone at two supplies
proc kuntrim::size::headroom_deck {spec corner res share} {
    set conditions [kuntrim::spec::corner $spec $corner]
    set vdd [dict get $conditions vdd]
    set deck "* bias_ref headroom at $corner with res_$res, written by kuntrim size\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]\n"
    append deck ".lib cornerRES.lib res_$res\n.lib cornerCAP.lib cap_typ\n"
    append deck ".temp [dict get $conditions temp]\n.include bias_ref.spice\n"
    append deck "vdd vdd 0 $vdd\nxref vdd 0 vdd pb bias_ref\n[kuntrim::circuit::shunt]"
    append deck ".control\nop\n[kuntrim::circuit::headroom_lines xref nominal]"
    append deck "alter vdd dc=[expr {$vdd * $share}]\nop\n[kuntrim::circuit::headroom_lines xref low]"
    append deck ".endc\n.end\n"
    return $deck
}

# first length that holds the limit
proc kuntrim::size::mirror_choice {margins limit} {
    foreach {length least} $margins {
        if {$least >= $limit} {
            return $length
        }
    }
    return ""
}

# mirror length by headroom
proc kuntrim::size::mirror {spec pb netlist folder jobs {log ""}} {
    set reference [dict get $spec design reference]
    set limit [dict get $reference headroom_mv]
    set share [dict get $reference headroom_supply]
    set text [kuntrim::ngspice::read_file $netlist]
    set margins {}
    foreach length [lsort -real [dict get $reference mirror_lengths]] {
        set candidate [with_mirror $spec $length]
        set devices [dict get [cells $candidate [dict get $candidate design] \
            [dict get $candidate design base_units] $pb] bias_ref]
        set run [kuntrim::folder::fresh [file join $folder mirror_$length] size]
        kuntrim::ngspice::write_file [file join $run bias_ref.spice] [resized $text bias_ref $devices]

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
                set values [kuntrim::ngspice::read_log $log_text [kuntrim::circuit::headroom_names $supply]]
                lassign [kuntrim::circuit::least_headroom $values $supply] device margin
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

# both end codes at two supplies
proc kuntrim::size::splitter_deck {spec corner res share} {
    set conditions [kuntrim::spec::corner $spec $corner]
    set vdd [dict get $conditions vdd]
    set last [expr {(1 << [dict get $spec trim_bits]) - 1}]
    set deck "* dac headroom at $corner with res_$res, written by kuntrim size\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]\n"
    append deck ".lib cornerRES.lib res_$res\n.lib cornerCAP.lib cap_typ\n"
    append deck ".temp [dict get $conditions temp]\n.include bias_ref.spice\n.include dac.spice\n"
    append deck ".param vdd=$vdd\n[kuntrim::circuit::bias 0 {{vdd}}][kuntrim::circuit::shunt].control\n"
    foreach {supply level} [list nominal $vdd low [expr {$vdd * $share}]] {
        append deck "alter vdd dc=$level\nalter ven dc=$level\nset vdd_level = $level\n"
        foreach code [list 0 $last] {
            append deck [kuntrim::circuit::set_code $code] "op\n"
            append deck [kuntrim::circuit::dac_headroom_lines xdac ${supply}_$code]
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# splitter diode of the most headroom
proc kuntrim::size::splitter {spec base pb netlists folder jobs {log ""}} {
    set design [dict get $spec design]
    set limit [dict get $design reference headroom_mv]
    set share [dict get $design reference headroom_supply]
    set last [expr {(1 << [dict get $spec trim_bits]) - 1}]
    lassign $netlists bias_netlist dac_netlist
    set bias_text [kuntrim::ngspice::read_file $bias_netlist]
    set dac_text [kuntrim::ngspice::read_file $dac_netlist]
    set results {}
    set index 0
    foreach candidate [dict get $design splitter bias] {
        incr index
        set trial $spec
        dict set trial design splitter drawn $candidate
        set devices [cells $trial [dict get $trial design] $base $pb]
        set run [kuntrim::folder::fresh [file join $folder splitter_$index] size]
        kuntrim::ngspice::write_file [file join $run bias_ref.spice] \
            [resized $bias_text bias_ref [dict get $devices bias_ref]]
        kuntrim::ngspice::write_file [file join $run dac.spice] \
            [resized $dac_text dac [dict get $devices dac]]

        set tasks {}
        foreach corner [kuntrim::spec::corners $spec] {
            foreach res [dict get $spec crossings res] {
                lappend tasks $corner-$res [splitter_deck $spec $corner $res $share]
            }
        }
        set folders [kuntrim::ngspice::run_all [file join $run runs] [dict get $spec kit] $jobs $tasks "" \
            [list [file join $run bias_ref.spice] [file join $run dac.spice]]]
        set least {}
        set where {}
        foreach {name deck} $tasks {
            set text [kuntrim::ngspice::log_text [dict get $folders $name] $name]
            foreach supply {nominal low} {
                foreach code [list 0 $last] {
                    set prefix ${supply}_$code
                    set values [kuntrim::ngspice::read_log $text [kuntrim::circuit::dac_headroom_names $prefix]]
                    lassign [kuntrim::circuit::least_dac_headroom $values $prefix] device margin
                    dict set least "$name $prefix" $margin
                    dict set where "$name $prefix" $device
                }
            }
        }
        lassign [kuntrim::worst $least lowest] crossing margin
        if {$log ne ""} {
            {*}$log [format "size: splitter bias %s um, least headroom %.1f mV, %s at %s" \
                [device_text $candidate] $margin [dict get $where $crossing] $crossing]
        }
        lappend results [dict create bias $candidate headroom_mv $margin \
            device [dict get $where $crossing] crossing $crossing]
    }
    set best [splitter_choice $results]
    if {[dict get $best headroom_mv] < $limit} {
        error [format "no splitter bias keeps %g mV of headroom; the best, %s um, leaves %.1f mV (%s at %s)" \
            $limit [device_text [dict get $best bias]] [dict get $best headroom_mv] \
            [dict get $best device] [dict get $best crossing]]
    }
    return $best
}

# most headroom, first on ties
proc kuntrim::size::splitter_choice {results} {
    set margins {}
    set index 0
    foreach result $results {
        dict set margins $index [dict get $result headroom_mv]
        incr index
    }
    if {$index == 0} {
        error "no splitter bias to choose from"
    }
    lassign [kuntrim::worst $margins highest] index
    return [lindex $results $index]
}

proc kuntrim::size::device_text {size} {
    return "[text [dict get $size w]]/[text [dict get $size l]]"
}

# carry margin from coarse mismatch
proc kuntrim::size::carry {spec lut folder {log ""}} {
    set design [dict get $spec design]
    set per [dict get $design coarse_units]
    set unit [kuntrim::lut::load_mismatch $lut]
    set corner [kuntrim::spec::typical $spec]
    set current [expr {[dict get $unit unit_na] * 1e-9 * $per}]
    file mkdir $folder
    set folders [kuntrim::ngspice::run_all [file join $folder coarse_mismatch] [dict get $spec kit] 1 \
        [list coarse_mismatch [kuntrim::characterize::mismatch_deck $spec $corner $current [coarse $design]]]]
    set text [kuntrim::ngspice::log_text [dict get $folders coarse_mismatch] coarse_mismatch]
    set coarse [kuntrim::characterize::mismatch_figures $text]
    set top [expr {1 << ([dict get $spec trim_bits] - 1)}]
    set sigma [kuntrim::delay::carry_sigma [expr {$top - 1}] $top [dict get $coarse unit_sigma_pct] \
        [dict get $unit unit_sigma_pct] $per [dict get $spec trim_bits]]
    set sigmas [expr {1.0 / $sigma}]
    set result [dict create coarse_pct [dict get $coarse unit_sigma_pct] unit_pct [dict get $unit unit_sigma_pct] \
        sigma_units $sigma sigmas $sigmas]
    if {$log ne ""} {
        {*}$log [format "size: coarse finger %s um %.3f %%, unit %.3f %%, carry 63 to 64 sigma %.3f units, %.1f sigmas" \
            [device_text [coarse $design]] [dict get $coarse unit_sigma_pct] [dict get $unit unit_sigma_pct] $sigma $sigmas]
    }
    carry_holds $sigma [dict get $design carry_sigmas]
    return $result
}

# The carry's mean is one unit, so it keeps 1 / sigma sigmas.
proc kuntrim::size::carry_holds {sigma limit} {
    if {![string is double -strict $sigma] || !($sigma > 0)} {
        error "the carry's sigma '$sigma' is not a positive number"
    }
    if {1.0 / $sigma < $limit} {
        error [format "the carry from 63 to 64 keeps %.2f sigmas of %.4f units, under %g; grow the coarse and unit fingers" \
            [expr {1.0 / $sigma}] $sigma $limit]
    }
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
        stages [dict get $design stages] \
        cells [cells $spec $design [dict get $result base] [dict get $result pb_units]]]
}

proc kuntrim::size::format_sizes {sizes source} {
    set lines [list "# written by kuntrim size $source; the schematics and layout scripts read it" ""]
    foreach key {rho segments base_units pb_units typical_code stages} {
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

# all files or none
proc kuntrim::size::write_all {sizes folder sizes_name path text} {
    set files [schematic_texts [dict get $sizes cells] $folder $sizes_name]
    lappend files $path [encoding convertto utf-8 $text]
    return [commit $files]
}

proc kuntrim::size::temporary {path} {
    return $path.[pid].new
}

# Every file goes to a temporary beside its target, and the renames follow
# only when all were written. Returns the paths written.
proc kuntrim::size::commit {files} {
    set pending {}
    set previous {}
    foreach {path bytes} $files {
        if {[file isfile $path]} {
            set old [kuntrim::schematic::bytes $path]
            if {$old eq $bytes} {
                continue
            }
            dict set previous $path $old
        }
        lappend pending $path $bytes
    }

    # temporaries, removed on failure
    set written {}
    set made {}
    set failed ""
    foreach {path bytes} $pending {
        set failed $path
        try {
            set folder [file dirname $path]
            if {![file isdirectory $folder]} {
                set top $folder
                while {![file exists [file dirname $top]]} {
                    set top [file dirname $top]
                }
                file mkdir $folder
                lappend made $top
            }
            set temporary [temporary $path]
            set channel [open $temporary {WRONLY CREAT EXCL}]
            lappend written $path $temporary
            fconfigure $channel -translation binary
            try {
                puts -nonewline $channel $bytes
            } finally {
                close $channel
            }
            if {[dict exists $previous $path]} {
                file attributes $temporary -permissions [file attributes $path -permissions]
            }
        } on error {message} {
            foreach {- temporary} $written {
                catch {file delete $temporary}
            }
            foreach top [lreverse $made] {
                catch {file delete -force $top}
            }
            error "cannot write [kuntrim::shown $failed]: $message"
        }
    }

    # failed rename undoes the others
    set renamed {}
    foreach {path temporary} $written {
        if {[file isdirectory $path] || [catch {file rename -force $temporary $path} message]} {
            if {[file isdirectory $path]} {
                set message "it is a folder"
            }
            foreach {- left} $written {
                catch {file delete $left}
            }
            foreach done $renamed {
                if {[dict exists $previous $done]} {
                    catch {
                        set channel [open [temporary $done] {WRONLY CREAT TRUNC}]
                        fconfigure $channel -translation binary
                        puts -nonewline $channel [dict get $previous $done]
                        close $channel
                        file rename -force [temporary $done] $done
                    }
                } else {
                    catch {file delete $done}
                }
            }
            error "cannot write [kuntrim::shown $path]: $message"
        }
        lappend renamed $path
    }
    return $renamed
}

# writable output of the right kind
proc kuntrim::size::check_output {option path kind} {
    set shown [kuntrim::shown $path]
    if {[file exists $path]} {
        if {$kind eq "file" && ![file isfile $path]} {
            error "$option $shown: not a file"
        }
        if {$kind eq "folder" && ![file isdirectory $path]} {
            error "$option $shown: not a folder"
        }
        if {![file writable $path]} {
            error "$option $shown: not writable"
        }
        if {$kind eq "folder"} {
            return
        }
    }
    set folder [file dirname $path]
    while {![file exists $folder] && [file dirname $folder] ne $folder} {
        set folder [file dirname $folder]
    }
    if {![file isdirectory $folder]} {
        error "$option $shown: [kuntrim::shown $folder] is not a folder"
    }
    if {![file writable $folder]} {
        error "$option $shown: the folder [kuntrim::shown $folder] is not writable"
    }
}

# stages drawn in trim_osc.sch
proc kuntrim::size::ring_stages {folder} {
    return [llength [kuntrim::schematic::instances [file join $folder trim_osc.sch] cs_stage.sym]]
}

proc kuntrim::size::check_stages {spec folder} {
    set stages [dict get $spec design stages]
    set drawn [ring_stages $folder]
    if {$drawn != $stages} {
        error "spec: key design.stages: $stages, but [kuntrim::shown [file join $folder trim_osc.sch]]\
            draws a ring of $drawn stages"
    }
}

# one dac switch per trim bit
proc kuntrim::size::switches {sizes} {
    set bits 0
    while {[dict exists $sizes cells dac MS$bits]} {
        incr bits
    }
    return $bits
}

proc kuntrim::size::refuse {shown key message} {
    return -code error -errorcode [list KUNTRIM SIZES $key] "sizes: $shown: key $key: $message"
}

# keys as written, none twice
proc kuntrim::size::given {shown value prefix} {
    lassign [kuntrim::spec::keys_written $value] seen twice
    if {$twice ne ""} {
        refuse $shown [join [concat $prefix [list $twice]] .] "given twice"
    }
    return $seen
}

proc kuntrim::size::whole_key {shown key value low {high ""}} {
    set number [kuntrim::spec::whole $value]
    if {$number eq ""} {
        refuse $shown $key "expected a decimal integer, got '$value'"
    }
    set number [expr {$number + 0}]
    if {$high eq "" && $number < $low} {
        refuse $shown $key "$value is below $low"
    }
    if {$high ne "" && ($number < $low || $number > $high)} {
        refuse $shown $key "$value is outside $low..$high"
    }
    return $number
}

proc kuntrim::size::size_key {shown key value} {
    if {[catch {dict size $value}]} {
        refuse $shown $key "expected a dict of w, l and ng, got '$value'"
    }
    set names [given $shown $value $key]
    foreach name $names {
        if {$name ni {w l ng}} {
            refuse $shown $key.$name "not one of w, l and ng"
        }
    }
    set size {}
    foreach name {w l} {
        if {![dict exists $value $name]} {
            refuse $shown $key.$name missing
        }
        set given [dict get $value $name]
        set number [kuntrim::spec::decimal $given]
        if {$number eq "" || !($number > 0)} {
            refuse $shown $key.$name "expected a finite number above 0, got '$given'"
        }
        dict set size $name $number
    }
    if {"ng" in $names} {
        set given [dict get $value ng]
        set number [kuntrim::spec::whole $given]
        if {$number eq "" || $number < 1} {
            refuse $shown $key.ng "expected a whole number above 0, got '$given'"
        }
        dict set size ng [expr {$number + 0}]
    }
    return $size
}

proc kuntrim::size::cells_key {shown value} {
    variable cells
    if {[catch {dict size $value}]} {
        refuse $shown cells "expected a dict of cells"
    }
    set names [given $shown $value cells]
    foreach cell $names {
        if {$cell ni $cells} {
            refuse $shown cells.$cell "not a cell of trim_osc that kuntrim sizes"
        }
    }
    foreach cell $cells {
        if {$cell ni $names} {
            refuse $shown cells.$cell missing
        }
    }
    set result {}
    foreach cell $names {
        set devices [dict get $value $cell]
        if {[catch {dict size $devices}]} {
            refuse $shown cells.$cell "expected a dict of instance names and sizes"
        }
        set stems {}
        set sized {}
        foreach name [given $shown $devices cells.$cell] {
            if {[catch {kuntrim::schematic::stem $name} base]} {
                refuse $shown cells.$cell.$name $base
            }
            if {$base in $stems} {
                refuse $shown cells.$cell.$base "given twice"
            }
            lappend stems $base
            dict set sized $name [size_key $shown cells.$cell.$name [dict get $devices $name]]
        }
        dict set result $cell $sized
    }
    return $result
}

# Numbers are read as decimal, so that 044 is 44 and never Tcl's octal.
proc kuntrim::size::load {path} {
    variable keys
    variable coarse_units
    set shown [kuntrim::shown $path]
    if {![file isfile $path]} {
        error "sizes: no file $shown"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body [kuntrim::spec::uncommented $text]
    if {[catch {dict size $body}]} {
        error "sizes: $shown: not a dict of keys and values"
    }
    foreach key [given $shown $body {}] {
        if {$key ni $keys} {
            refuse $shown $key "not a key of the sizes file"
        }
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            refuse $shown $key missing
        }
    }

    # the divider
    set given [dict get $body rho]
    set rho [kuntrim::spec::decimal $given]
    if {$rho eq "" || $rho < 0 || $rho > 1} {
        refuse $shown rho "expected a decimal number in 0..1, got '$given'"
    }
    set value [dict get $body segments]
    if {[catch {dict size $value}]} {
        refuse $shown segments "expected a dict of total and bottom, got '$value'"
    }
    foreach key [given $shown $value segments] {
        if {$key ni {total bottom}} {
            refuse $shown segments.$key "not one of total and bottom"
        }
    }
    foreach key {total bottom} {
        if {![dict exists $value $key]} {
            refuse $shown segments.$key missing
        }
    }
    set total [whole_key $shown segments.total [dict get $value total] 2]
    set bottom [whole_key $shown segments.bottom [dict get $value bottom] 1 [expr {$total - 1}]]
    if {abs($bottom / double($total) - $rho) > 1e-9} {
        refuse $shown segments "$bottom of $total segments tap [format %.6g [expr {$bottom / double($total)}]], not rho $rho"
    }

    # dac switches set the codes
    set cells [cells_key $shown [dict get $body cells]]
    set bits [switches [dict create cells $cells]]
    if {$bits == 0} {
        refuse $shown cells.dac "has no switch MS0"
    }
    set result [dict create rho $rho segments [dict create total $total bottom $bottom]]
    foreach key {base_units pb_units} {
        set given [dict get $body $key]
        set number [kuntrim::spec::whole $given]
        if {$number eq ""} {
            refuse $shown $key "expected a decimal integer, got '$given'"
        }
        set number [expr {$number + 0}]
        if {$number < 1 || $number % $coarse_units != 0} {
            refuse $shown $key "$given is not a positive multiple of the coarse finger's $coarse_units units"
        }
        dict set result $key $number
    }
    dict set result typical_code [whole_key $shown typical_code [dict get $body typical_code] 0 \
        [expr {(1 << $bits) - 1}]]
    set stages [whole_key $shown stages [dict get $body stages] 3 15]
    if {$stages % 2 == 0} {
        refuse $shown stages "$stages is even, and a ring needs an odd number of stages"
    }
    dict set result stages $stages
    dict set result cells $cells
    return $result
}

# sizes and devices match both ways
proc kuntrim::size::check_schematic {path devices sizes_name cell} {
    set drawn [lmap name [dict keys [kuntrim::schematic::devices $path]] {kuntrim::schematic::stem $name}]
    set sized [lmap name [dict keys $devices] {kuntrim::schematic::stem $name}]
    foreach name [dict keys $devices] base $sized {
        if {$base ni $drawn} {
            error "$sizes_name sizes $name in $cell, which $path does not have"
        }
    }
    foreach name [dict keys [kuntrim::schematic::devices $path]] base $drawn {
        if {$base ni $sized} {
            error "$path has $name, which $sizes_name does not size"
        }
    }
}

proc kuntrim::size::check_schematics {cells folder sizes_name} {
    dict for {cell devices} $cells {
        check_schematic [file join $folder $cell.sch] $devices $sizes_name $cell
    }
}

# every check before any text
proc kuntrim::size::schematic_texts {cells folder sizes_name} {
    check_schematics $cells $folder $sizes_name
    set result {}
    dict for {cell devices} $cells {
        set path [file join $folder $cell.sch]
        lassign [kuntrim::schematic::edit $path $devices $sizes_name $cell] - text
        lappend result $path $text
    }
    return $result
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
    if {[dict exists $result carry]} {
        set carry [dict get $result carry]
        lappend lines [format "coarse_sigma_pct = %.3f" [dict get $carry coarse_pct]]
        lappend lines [format "unit_sigma_pct = %.3f" [dict get $carry unit_pct]]
        lappend lines [format "carry_sigma_units = %.4f" [dict get $carry sigma_units]]
        lappend lines [format "carry_sigmas = %.2f" [dict get $carry sigmas]]
    }
    if {[dict exists $result splitter]} {
        set splitter [dict get $result splitter]
        lappend lines "splitter_bias_um = [device_text [dict get $splitter bias]]"
        lappend lines [format "splitter_headroom_mv = %.1f" [dict get $splitter headroom_mv]]
        lappend lines "splitter_headroom_at = [dict get $splitter device] [dict get $splitter crossing]"
    }
    if {![dict get $result supply_held]} {
        lappend lines "note: no base of [dict get $result base] units or more keeps the supply under its target"
    }
    return [join $lines \n]
}
