namespace eval kuntrim::dac_mismatch {
    # 127 first, fingers read there
    variable codes {127 0 7 8 15 16 31 32 63 64}
    variable steps {{7 8} {15 16} {31 32} {63 64}}
    variable least_margin 4.0

    variable coarse {
        xmbase[7] xmbase[6] xmbase[5] xmbase[4] xmbase[3] xmbase[2] xmbase[1] xmbase[0]
        xmc3 xmc4[1] xmc4[0] xmc5[3] xmc5[2] xmc5[1] xmc5[0]
        xmc6[7] xmc6[6] xmc6[5] xmc6[4] xmc6[3] xmc6[2] xmc6[1] xmc6[0]
        xmcs xmcb
    }
    variable units {xf0 xf1[1] xf1[0] xf2[3] xf2[2] xf2[1] xf2[0] xf3}

    # fingers into VN at code 127
    variable into_vn {
        xmbase[7] xmbase[6] xmbase[5] xmbase[4] xmbase[3] xmbase[2] xmbase[1] xmbase[0]
        xmc3 xmc4[1] xmc4[0] xmc5[3] xmc5[2] xmc5[1] xmc5[0]
        xmc6[7] xmc6[6] xmc6[5] xmc6[4] xmc6[3] xmc6[2] xmc6[1] xmc6[0]
        xf0 xf1[1] xf1[0] xf2[3] xf2[2] xf2[1] xf2[0]
    }
    variable sum_tolerance 1e-3

    # generous limit, samples take about 1 s
    variable seconds_start 60
    variable seconds_per_sample 10

    variable refused {
        {(?n)^.*No matching instances or models.*$}
        {(?n)^.*is not available or has zero length.*$}
        {(?n)^.*RHS .* invalid.*$}
    }
}

# ngspice cuts @name[param] at the first bracket of the name, so the
# bracketed fingers are read with show, each after an echo naming it.
proc kuntrim::dac_mismatch::finger_lines {} {
    variable coarse
    variable units
    set lines ""
    foreach name $coarse {
        append lines "echo finger $name\nshow n.xdac.$name.nsg13_lv_pmos : ids\n"
    }
    foreach name $units {
        append lines "echo unit $name\nshow n.xdac.$name.xmu.nsg13_lv_pmos : ids\n"
    }
    return $lines
}

proc kuntrim::dac_mismatch::sample_count {samples} {
    set count [kuntrim::spec::whole $samples]
    if {$count eq "" || $count < 2} {
        error "samples must be an integer of at least 2, not '$samples'"
    }
    return $count
}

proc kuntrim::dac_mismatch::deck {corner conditions seed samples netlists} {
    variable codes
    set samples [sample_count $samples]
    if {![string is integer -strict $seed] || $seed < 1} {
        error "the seed must be a positive integer, not '$seed'"
    }
    set process [dict get $conditions process]
    set vdd [dict get $conditions vdd]
    set deck "* dac mismatch at $corner, $samples samples from seed $seed\n"
    append deck ".lib cornerMOSlv.lib mos_${process}_mismatch\n"
    append deck ".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
    append deck ".temp [dict get $conditions temp]\n.param vdd=$vdd\n"
    foreach path $netlists {
        append deck ".include $path\n"
    }
    append deck [kuntrim::circuit::bias 127 "{vdd}"]
    append deck [kuntrim::circuit::shunt]

    # every reset draws a new sample
    append deck ".control\nsetseed $seed\nreset\n"
    append deck "set numdgt=10\nset vdd_level = $vdd\n"
    append deck "repeat $samples\necho sample\n"
    foreach code $codes {
        append deck [kuntrim::circuit::set_code $code] "op\n"
        append deck "let idac_$code = [kuntrim::circuit::probe idac]\nlet iref_$code = [kuntrim::circuit::probe iref]\n"
        append deck "print idac_$code iref_$code\n"
        if {$code == 127} {
            append deck [finger_lines]
        }
    }
    append deck "destroy all\nreset\nend\n.endc\n.end\n"
    return $deck
}

proc kuntrim::dac_mismatch::number {value what sample} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "sample $sample gives $what as '$value', not a number"
    }
    if {$value <= 0} {
        error "sample $sample gives $what as $value A, not a positive current"
    }
    return $value
}

# one dict of currents per sample
proc kuntrim::dac_mismatch::read_log {text samples} {
    variable codes
    variable coarse
    variable units
    variable refused
    kuntrim::ngspice::check_log $text
    foreach pattern $refused {
        if {[regexp $pattern $text line]} {
            error "ngspice: [string trim $line]"
        }
    }

    set found {}
    set sample 0
    set pending ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "sample"} {
            if {$pending ne ""} {
                error "sample $sample has no current of $pending"
            }
            incr sample
            dict set found $sample {}
            continue
        }
        if {$sample == 0} {
            continue
        }
        if {[regexp {^(finger|unit) (\S+)$} $line -> kind name]} {
            if {$pending ne ""} {
                error "sample $sample has no current of $pending"
            }
            set pending "$kind $name"
            continue
        }
        if {[regexp {^ids\s+(\S+)$} $line -> value]} {
            if {$pending eq ""} {
                error "sample $sample prints a current that no finger line names"
            }
            set key $pending
            set pending ""
        } elseif {[regexp {^((?:idac|iref)_\d+)\s*=\s*(.*)$} $line -> key value]} {
            if {$pending ne ""} {
                error "sample $sample has no current of $pending"
            }
        } else {
            continue
        }
        if {[dict exists $found $sample $key]} {
            error "sample $sample prints $key twice"
        }
        dict set found $sample $key [number $value $key $sample]
    }
    if {$pending ne ""} {
        error "sample $sample has no current of $pending"
    }

    if {$sample != $samples} {
        error "the log holds $sample samples, not $samples"
    }
    set names {}
    foreach code $codes {
        lappend names idac_$code iref_$code
    }
    foreach name $coarse {
        lappend names "finger $name"
    }
    foreach name $units {
        lappend names "unit $name"
    }
    set values {}
    dict for {sample read} $found {
        foreach name $names {
            if {![dict exists $read $name]} {
                error "sample $sample lacks $name"
            }
        }
        if {[dict size $read] != [llength $names]} {
            error "sample $sample prints currents of fingers that the bench does not know"
        }
        lappend values $read
    }
    return $values
}

proc kuntrim::dac_mismatch::check_iref {values} {
    variable codes
    set sample 0
    foreach read $values {
        incr sample
        set currents {}
        foreach code $codes {
            dict set currents $code [dict get $read iref_$code]
        }
        if {[catch {kuntrim::circuit::iref_agrees $currents} message]} {
            error "sample $sample: $message"
        }
    }
}

# The finger sums catch a current read from the wrong device.
proc kuntrim::dac_mismatch::check_sums {values} {
    variable into_vn
    variable units
    variable sum_tolerance
    set sample 0
    foreach read $values {
        incr sample
        foreach {total names whole} [list \
                [dict get $read idac_127] $into_vn "IDAC at code 127" \
                [dict get $read "finger xmcs"] $units "the current of XMCS"] {
            set sum 0.0
            foreach name $names {
                set kind [expr {$name in $units ? "unit" : "finger"}]
                set sum [expr {$sum + [dict get $read "$kind $name"]}]
            }
            if {abs($sum / $total - 1.0) > $sum_tolerance} {
                error [format "sample %d: the fingers add up to %.6g A against %s of %.6g A" \
                    $sample $sum $whole $total]
            }
        }
    }
}

proc kuntrim::dac_mismatch::mean {list} {
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $list]}]
}

proc kuntrim::dac_mismatch::sigma {list} {
    if {[llength $list] < 2} {
        error "no spread from [llength $list] samples"
    }
    set average [mean $list]
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $list] - 1))}]
}

# least value, first on ties
proc kuntrim::dac_mismatch::least {list} {
    set numbered {}
    set sample 0
    foreach value $list {
        dict set numbered [incr sample] $value
    }
    return [kuntrim::worst $numbered lowest]
}

# steps in each sample's own units
proc kuntrim::dac_mismatch::step_values {values from to} {
    set result {}
    foreach read $values {
        set unit [expr {([dict get $read idac_127] - [dict get $read idac_0]) / 127.0}]
        if {$unit <= 0} {
            error "a sample's unit of $unit A is not positive"
        }
        lappend result [expr {([dict get $read idac_$to] - [dict get $read idac_$from]) / $unit}]
    }
    return $result
}

# The group's mean takes out IREF and the splitter's error but leaves each
# finger 1 - 1/N of its variance, which the estimate scales back.
proc kuntrim::dac_mismatch::finger_sigma_pct {values kind names} {
    set count [llength $names]
    set ratios {}
    foreach read $values {
        set sum 0.0
        foreach name $names {
            set sum [expr {$sum + [dict get $read "$kind $name"]}]
        }
        foreach name $names {
            dict lappend ratios $name [expr {[dict get $read "$kind $name"] * $count / $sum}]
        }
    }
    set squares 0.0
    set freedom 0
    foreach name $names {
        set list [dict get $ratios $name]
        set average [mean $list]
        foreach value $list {
            set squares [expr {$squares + ($value / $average - 1.0) ** 2}]
        }
        incr freedom [expr {[llength $list] - 1}]
    }
    return [expr {100.0 * sqrt($squares / $freedom * $count / ($count - 1.0))}]
}

# finger sigma with IREF's spread
proc kuntrim::dac_mismatch::current_sigma_pct {values kind names} {
    set squares 0.0
    set freedom 0
    foreach name $names {
        set list {}
        foreach read $values {
            lappend list [dict get $read "$kind $name"]
        }
        set average [mean $list]
        foreach value $list {
            set squares [expr {$squares + ($value / $average - 1.0) ** 2}]
        }
        incr freedom [expr {[llength $list] - 1}]
    }
    return [expr {100.0 * sqrt($squares / $freedom)}]
}

# mean splitter and coarse currents
proc kuntrim::dac_mismatch::splitter_units {values} {
    variable coarse
    set own {}
    set others {}
    foreach read $values {
        set unit [expr {([dict get $read idac_127] - [dict get $read idac_0]) / 127.0}]
        lappend own [expr {[dict get $read {finger xmcs}] / $unit}]
        foreach name $coarse {
            if {$name ne "xmcs"} {
                lappend others [expr {[dict get $read "finger $name"] / $unit}]
            }
        }
    }
    return [list [mean $own] [mean $others]]
}

# sigmas above a zero step
proc kuntrim::dac_mismatch::check_carry {mean sigma {limit ""}} {
    variable least_margin
    if {$limit eq ""} {
        set limit $least_margin
    }
    if {$sigma <= 0} {
        error "the carry's sigma of $sigma units gives no margin"
    }
    set margin [expr {$mean / $sigma}]
    if {$margin < $limit} {
        error [format "the carry 63->64 keeps %.2f sigmas, less than %g" $margin $limit]
    }
    return $margin
}

proc kuntrim::dac_mismatch::figures {values} {
    variable steps
    variable coarse
    variable units
    check_sums $values
    check_iref $values
    set result [dict create samples [llength $values]]
    dict set result coarse_pct [finger_sigma_pct $values finger $coarse]
    dict set result unit_pct [finger_sigma_pct $values unit $units]
    dict set result coarse_current_pct [current_sigma_pct $values finger $coarse]
    dict set result unit_current_pct [current_sigma_pct $values unit $units]
    foreach pair $steps {
        lassign $pair from to
        set list [step_values $values $from $to]
        lassign [least $list] sample low
        set below 0
        foreach value $list {
            if {$value < 0} {
                incr below
            }
        }
        dict set result $from->$to [dict create mean [mean $list] sigma [sigma $list] \
            least $low least_sample $sample below $below \
            hand [kuntrim::delay::carry_sigma $from $to [dict get $result coarse_pct] [dict get $result unit_pct]]]
    }
    lassign [splitter_units $values] own others
    dict set result splitter_units $own
    dict set result coarse_units $others
    set carry [dict get $result 63->64]
    dict set result margin [expr {[dict get $carry mean] / [dict get $carry sigma]}]
    return $result
}

proc kuntrim::dac_mismatch::report {figures seed corner} {
    variable steps
    set lines [list [format "%d samples from seed %d at %s" [dict get $figures samples] $seed $corner]]
    lappend lines [format "%-8s %8s %8s %8s %8s %7s %8s" step mean sigma hand least sample "below 0"]
    foreach pair $steps {
        set step [join $pair ->]
        set row [dict get $figures $step]
        lappend lines [format "%-8s %8.4f %8.4f %8.4f %8.4f %7d %8d" $step [dict get $row mean] \
            [dict get $row sigma] [dict get $row hand] [dict get $row least] \
            [dict get $row least_sample] [dict get $row below]]
    }
    lappend lines [format "coarse finger sigma %.3f %%, unit finger sigma %.3f %%, each against its group" \
        [dict get $figures coarse_pct] [dict get $figures unit_pct]]
    lappend lines [format "coarse finger current sigma %.3f %%, unit finger current sigma %.3f %%, as read" \
        [dict get $figures coarse_current_pct] [dict get $figures unit_current_pct]]
    lappend lines [format "XMCS carries %.4f units, the other coarse fingers %.4f units" \
        [dict get $figures splitter_units] [dict get $figures coarse_units]]
    lappend lines [format "carry 63->64 mean/sigma %.2f" [dict get $figures margin]]
    return [join $lines \n]
}

proc kuntrim::dac_mismatch::run {folder spec_path corner samples netlists} {
    kuntrim::ngspice::available
    set samples [sample_count $samples]
    set spec [kuntrim::spec::load $spec_path]
    set seed [dict get $spec sweep seed]
    set conditions [kuntrim::spec::corner $spec $corner]
    foreach path $netlists {
        if {![file isfile $path]} {
            error "no netlist $path"
        }
    }

    variable seconds_start
    variable seconds_per_sample
    set limit [expr {$seconds_start + $seconds_per_sample * $samples}]

    kuntrim::folder::hold $folder dac-mismatch {
        kuntrim::ngspice::prepare $folder ihp-sg13g2 $netlists
        set local [lmap path $netlists {file tail $path}]
        kuntrim::ngspice::with_kit ihp-sg13g2 {
            set text [kuntrim::ngspice::simulate $folder dac_mismatch \
                [deck $corner $conditions $seed $samples $local] $limit]
        }
        set values [read_log $text $samples]
    }
    return [list $seed [figures $values]]
}
