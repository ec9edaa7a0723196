namespace eval kuntrim::spread {}

# one record per crossing
proc kuntrim::spread::crossings {spec lut} {
    set design [dict get $spec design]
    set last [expr {(1 << [dict get $spec trim_bits]) - 1}]
    set records {}
    foreach corner [kuntrim::spec::corners $spec] {
        foreach res [dict get $spec crossings res] {
            set model [kuntrim::delay::model $spec $lut $corner $res]
            set fixed [kuntrim::delay::at_code $model [dict get $design fixed_code]]
            set top [kuntrim::delay::at_code $model $last]
            set idac [dict get $top idac]
            lappend records [dict create name $corner/res_$res corner $corner res $res \
                f [dict get $fixed f] unit [dict get $fixed unit] iref [dict get $model iref] \
                share [expr {([dict get $top i_vp] + [dict get $top i_ring]) / $idac}]]
        }
        puts stderr "spread: $corner done"
    }
    return $records
}

# worst supply and its crossing
proc kuntrim::spread::supply {records units scale overhead} {
    set supplies {}
    foreach record $records {
        dict set supplies [dict get $record name] [expr {$overhead + [dict get $record iref]
            + $units * [dict get $record unit] * $scale * (1.0 + [dict get $record share])}]
    }
    return [kuntrim::worst $supplies highest]
}

# Without a scale the weakest unit is scaled to its least current. A drawn
# base leg is kept, and the rule's B is still reported.
proc kuntrim::spread::decide {spec records {scale ""} {drawn ""}} {
    set design [dict get $spec design]
    set margin [dict get $design margin]
    set bits [dict get $spec trim_bits]
    set last [expr {(1 << $bits) - 1}]
    set least [expr {1 << ($bits - 1)}]

    set frequencies {}
    set units {}
    foreach record $records {
        set name [dict get $record name]
        if {[dict exists $frequencies $name]} {
            error "crossing $name appears twice"
        }
        dict set frequencies $name [dict get $record f]
        dict set units $name [dict get $record unit]
    }
    lassign [kuntrim::worst $frequencies highest] fast f_fast
    lassign [kuntrim::worst $frequencies lowest] slow f_slow
    if {$f_slow <= 0} {
        error "crossing $slow has no frequency"
    }
    set spread [expr {$f_fast / double($f_slow)}]
    set need [expr {$spread * $margin * $margin}]
    if {($least + $last) / double($least) < $need} {
        error [format "the spread %.3f from %s (%.4f MHz) to %s (%.4f MHz) needs a range of %.3f,\
            more than the %.3f of a %d-bit trim with a base of %d; add trim bits or use a reference\
            with less spread" $spread $fast [expr {$f_fast / 1e6}] $slow [expr {$f_slow / 1e6}] \
            $need [expr {($least + $last) / double($least)}] $bits $least]
    }

    # unit scale and supply target
    lassign [kuntrim::worst $units lowest] weakest unit_weakest
    if {$scale eq ""} {
        set scale [expr {[dict get $design unit_min_na] * 1e-9 / $unit_weakest}]
    }
    set target [expr {[dict get $design supply_target_ua] * 1e-6}]
    set overhead [expr {[dict get $design overhead_ua] * 1e-6}]

    # base leg in whole fingers
    set per [dict get $design coarse_units]
    set base ""
    set by_margin ""
    for {set b [expr {int(floor($last / ($need - 1.0) / $per)) * $per}]} {$b >= $least} {incr b -$per} {
        if {($b + $last) / double($b) < $need} {
            continue
        }
        lassign [supply $records [expr {$b + $last}] $scale $overhead] hungry supply
        if {$by_margin eq ""} {
            set by_margin $b
        }
        if {$supply <= $target} {
            set base $b
            break
        }
    }
    set supply_held 1
    if {$drawn ne ""} {
        set base $drawn
        lassign [supply $records [expr {$base + $last}] $scale $overhead] hungry supply
        set supply_held [expr {$supply <= $target}]
    } elseif {$base eq ""} {
        # The supply target is soft, so the least base stands and the report notes it.
        set base $least
        set supply_held 0
    }

    # typical code, equal margins
    set typical_name [lindex [dict keys $frequencies] 0]
    set corner [kuntrim::spec::typical $spec]
    foreach record $records {
        if {[dict get $record corner] eq $corner && [dict get $record res] eq "typ"} {
            set typical_name [dict get $record name]
        }
    }
    set f_typ [dict get $frequencies $typical_name]
    set unit_typical [expr {[dict get $units $typical_name] * $scale * 1e9}]
    set a_fast [expr {$f_fast / $f_typ}]
    set a_slow [expr {$f_slow / $f_typ}]
    set code [expr {int(round(sqrt($base * ($base + $last) * $a_fast * $a_slow) - $base))}]
    set code [expr {max(0, min($last, $code))}]
    set margin_low [expr {(($base + $code) / ($base * $a_fast) - 1.0) * 100.0}]
    set margin_high [expr {(($base + $last) * $a_slow / ($base + $code) - 1.0) * 100.0}]

    lassign [supply $records [expr {$base + $last}] $scale $overhead] hungry supply

    return [dict create spread $spread fast $fast f_fast $f_fast slow $slow f_slow $f_slow \
        need $need base $base largest_by_margin $by_margin half_step_pct [expr {50.0 / $base}] \
        typical_code $code typical $typical_name margin_low_pct $margin_low margin_high_pct $margin_high \
        unit_scale $scale weakest $weakest unit_weakest $unit_weakest unit_typical_na $unit_typical \
        supply_ua [expr {$supply * 1e6}] supply_at $hungry supply_held $supply_held \
        records $records]
}

proc kuntrim::spread::table {spec lut} {
    return [decide $spec [crossings $spec $lut]]
}

proc kuntrim::spread::report {result} {
    set lines {}
    lappend lines [format "%-16s %10s %10s %10s" crossing f_mhz iref_ua unit_na]
    foreach record [dict get $result records] {
        lappend lines [format "%-16s %10.4f %10.4f %10.2f" [dict get $record name] \
            [expr {[dict get $record f] / 1e6}] [expr {[dict get $record iref] * 1e6}] \
            [expr {[dict get $record unit] * 1e9}]]
    }
    lappend lines [format "S = %.4f" [dict get $result spread]]
    lappend lines "S_fastest = [dict get $result fast]"
    lappend lines "S_slowest = [dict get $result slow]"
    lappend lines [format "range_needed = %.4f" [dict get $result need]]
    lappend lines "B_by_margin = [dict get $result largest_by_margin]"
    lappend lines "B = [dict get $result base]"
    lappend lines [format "half_step_pct = %.3f" [dict get $result half_step_pct]]
    lappend lines "typical_code = [dict get $result typical_code]"
    lappend lines [format "margin_low_pct = %.2f" [dict get $result margin_low_pct]]
    lappend lines [format "margin_high_pct = %.2f" [dict get $result margin_high_pct]]
    lappend lines [format "idd_highest_code_ua = %.3f" [dict get $result supply_ua]]
    lappend lines "idd_highest_code_at = [dict get $result supply_at]"
    lappend lines [format "unit_min_na = %.2f" [expr {[dict get $result unit_weakest] * [dict get $result unit_scale] * 1e9}]]
    lappend lines "unit_min_at = [dict get $result weakest]"
    lappend lines [format "unit_typical_na = %.2f" [dict get $result unit_typical_na]]
    if {![dict get $result supply_held]} {
        lappend lines "note: no base of [dict get $result base] units or more keeps the supply under its target"
    }
    return [join $lines \n]
}

proc kuntrim::spread::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    foreach table [list [list $header] $rows] {
        foreach row $table {
            set cells {}
            foreach cell $row width $widths {
                lappend cells [format %-${width}s $cell]
            }
            lappend lines [string trimright [join $cells " "]]
        }
        lappend lines $rule
    }
    return [join $lines \n]
}

proc kuntrim::spread::title {name sizes} {
    if {$name eq "start"} {
        return "starting design of the specification, the first pass of kuntrim size"
    }
    return "drawn design of $sizes, its own B and PB diode"
}

# one section per design
proc kuntrim::spread::write_rst {results path command sizes} {
    set text ".. generated by $command (kuntrim/lib/spread.tcl); do not edit\n\n"
    append text "Spread table\n============\n\n"
    append text "Output frequency at the spread's fixed code, reference current and unit current at every\n"
    append text "crossing, from the delay equations on the tables of kuntrim characterize.\n"
    append text "The starting design is the specification's own, which the first pass of kuntrim size takes.\n"
    append text "Its figures below the crossings scale the unit current so that the weakest unit carries its\n"
    append text "least current. The drawn design has the base leg, PB diode and load of $sizes, and\n"
    append text "its figures take the unit currents as they are, with the typical code where the two margins\n"
    append text "of that base leg are equal. Predictions that are compared with a simulation use the drawn design.\n"
    dict for {name result} $results {
        set heading [string toupper [string index [title $name $sizes] 0]][string range [title $name $sizes] 1 end]
        append text \n$heading\n[string repeat - [string length $heading]]\n\n
        append text [section $result]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc kuntrim::spread::section {result} {
    set rows {}
    foreach record [dict get $result records] {
        lappend rows [list [dict get $record corner] res_[dict get $record res] \
            [format %.4f [expr {[dict get $record f] / 1e6}]] \
            [format %.4f [expr {[dict get $record iref] * 1e6}]] \
            [format %.2f [expr {[dict get $record unit] * 1e9}]]]
    }
    set summary [list \
        [list "Spread S" [format %.4f [dict get $result spread]]] \
        [list "Fastest crossing" [dict get $result fast]] \
        [list "Slowest crossing" [dict get $result slow]] \
        [list "Range needed, S x margin squared" [format %.4f [dict get $result need]]] \
        [list "Largest base by the margin rule" [dict get $result largest_by_margin]] \
        [list "Base leg B" [dict get $result base]] \
        [list "Half step at code 0 (%)" [format %.3f [dict get $result half_step_pct]]] \
        [list "Typical code" [dict get $result typical_code]] \
        [list "Margin at code 0 (%)" [format %.2f [dict get $result margin_low_pct]]] \
        [list "Margin at the highest code (%)" [format %.2f [dict get $result margin_high_pct]]] \
        [list "Unit current at the weakest crossing (nA)" [format %.2f [expr {[dict get $result unit_weakest] * [dict get $result unit_scale] * 1e9}]]] \
        [list "Weakest crossing" [dict get $result weakest]] \
        [list "Unit current at the typical crossing (nA)" [format %.2f [dict get $result unit_typical_na]]] \
        [list "Supply at the highest code (uA)" [format %.3f [dict get $result supply_ua]]] \
        [list "Crossing of the highest supply" [dict get $result supply_at]]]
    set text [rst_table {Corner Resistor {f (MHz)} {IREF (uA)} {Unit (nA)}} $rows]\n\n
    append text [rst_table {Figure Value} $summary]\n
    return $text
}
