namespace eval kuntrim::lut {
    variable cache
    array set cache {}
    variable checked
    array set checked {}
    variable raw {id gm gds vth cgg}
    variable derived {gmid idw cggw gmgds}
}

proc kuntrim::lut::read_lines {path} {
    if {![file isfile $path]} {
        error "no table $path; run kuntrim characterize first"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] < 2 || ![regexp {^end (\d+)$} [lindex $lines end] -> count]} {
        error "[file tail $path] is truncated: it does not close with its end line"
    }
    return [list [lrange $lines 0 end-1] $count]
}

proc kuntrim::lut::header {lines key path} {
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            return [lrange $line 1 end]
        }
    }
    error "[file tail $path] lacks its $key line"
}

proc kuntrim::lut::load_device {lut device corner} {
    variable cache
    set path [file join $lut $device-$corner.tbl]
    if {![info exists cache($path)]} {
        set cache($path) [parse_device $path]
    }
    return $cache($path)
}

proc kuntrim::lut::parse_device {path} {
    variable raw
    lassign [read_lines $path] lines count
    set table [dict create path $path]
    foreach key {device corner widths lengths vgs vds columns} {
        dict set table $key [header $lines $key $path]
    }
    if {[dict get $table columns] ne [concat w l vgs vds $raw]} {
        error "[file tail $path]: unexpected columns '[dict get $table columns]'"
    }
    lassign [dict get $table vgs] vgs_step vgs_count
    lassign [dict get $table vds] vds_step vds_count
    foreach value [list $vgs_step $vds_step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "[file tail $path]: unreadable step '$value'"
        }
    }
    foreach value [list $vgs_count $vds_count] {
        if {![string is integer -strict $value] || $value < 1} {
            error "[file tail $path]: unreadable point count '$value'"
        }
    }
    set points [expr {($vgs_count + 1) * ($vds_count + 1)}]
    set pairs [expr {[llength [dict get $table widths]] * [llength [dict get $table lengths]]}]
    set first [expr {[lsearch -glob $lines {columns *}] + 1}]
    set rows [lrange $lines $first end]
    if {[llength $rows] != $count || $count != $points * $pairs} {
        error "[file tail $path] is truncated: [llength $rows] rows, its end line says $count,\
            its grid needs [expr {$points * $pairs}]"
    }

    set number $first
    set index 0
    foreach w [dict get $table widths] {
        foreach l [dict get $table lengths] {
            foreach quantity $raw {
                set values($quantity) {}
            }
            for {set vds 0} {$vds <= $vds_count} {incr vds} {
                for {set vgs 0} {$vgs <= $vgs_count} {incr vgs} {
                    set row [lindex $rows $index]
                    incr index
                    incr number
                    if {[catch {llength $row} size] || $size != 9} {
                        error "[file tail $path]:$number: garbled row '$row'"
                    }
                    foreach value $row {
                        if {![string is double -strict $value] || $value != $value} {
                            error "[file tail $path]:$number: garbled value '$value'"
                        }
                    }
                    lassign $row rw rl rvgs rvds
                    if {$rw != $w || $rl != $l || abs($rvgs - $vgs * $vgs_step) > 1e-6
                            || abs($rvds - $vds * $vds_step) > 1e-6} {
                        error "[file tail $path]:$number: row at w $rw l $rl vgs $rvgs vds $rvds,\
                            expected w $w l $l vgs [expr {$vgs * $vgs_step}] vds [expr {$vds * $vds_step}]"
                    }
                    foreach quantity $raw value [lrange $row 4 end] {
                        lappend values($quantity) $value
                    }
                }
            }
            foreach quantity $raw {
                dict set table data $w,$l $quantity $values($quantity)
            }
        }
    }
    return $table
}

proc kuntrim::lut::widths {table} {
    return [dict get $table widths]
}

proc kuntrim::lut::vmax {table} {
    lassign [dict get $table vgs] step count
    return [expr {$step * $count}]
}

# swept width, compared as a number
proc kuntrim::lut::width_key {table w} {
    foreach swept [dict get $table widths] {
        if {[string is double -strict $w] && $swept == $w} {
            return $swept
        }
    }
    error "width $w um was not swept for [dict get $table device], swept: [dict get $table widths]"
}

# neighbouring lengths, upper weight
proc kuntrim::lut::length_span {table l} {
    set lengths [lsort -real [dict get $table lengths]]
    if {![string is double -strict $l] || $l < [lindex $lengths 0] || $l > [lindex $lengths end]} {
        error "length $l um is outside the swept range [lindex $lengths 0]..[lindex $lengths end] um\
            of [dict get $table device]"
    }
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        if {$l == $low} {
            return [list $low $low 0.0]
        }
        if {$l <= $high} {
            return [list $low $high [expr {($l - $low) / double($high - $low)}]]
        }
    }
    return [list $l $l 0.0]
}

# grid index and fraction
proc kuntrim::lut::grid {table axis v} {
    lassign [dict get $table $axis] step count
    if {![string is double -strict $v] || $v < -1e-9 || $v > $step * $count + 1e-9} {
        error "[string toupper $axis] $v V is outside the swept range 0..[expr {$step * $count}] V\
            of [dict get $table device]"
    }
    set position [expr {$v / $step}]
    set index [expr {min(int(floor($position + 1e-9)), $count - 1)}]
    set index [expr {max($index, 0)}]
    return [list $index [expr {$position - $index}]]
}

proc kuntrim::lut::raw_at {table key quantity vgs_grid vds_grid} {
    lassign [dict get $table vgs] - vgs_count
    lassign $vgs_grid i x
    lassign $vds_grid j y
    set values [dict get $table data $key $quantity]
    set stride [expr {$vgs_count + 1}]
    set base [expr {$j * $stride + $i}]
    set v00 [lindex $values $base]
    set v10 [lindex $values [expr {$base + 1}]]
    set v01 [lindex $values [expr {$base + $stride}]]
    set v11 [lindex $values [expr {$base + $stride + 1}]]
    return [expr {(1 - $x) * (1 - $y) * $v00 + $x * (1 - $y) * $v10 + (1 - $x) * $y * $v01 + $x * $y * $v11}]
}

# raw quantity in SI units
proc kuntrim::lut::raw {table w l vgs vds quantity} {
    set w [width_key $table $w]
    lassign [length_span $table $l] low high weight
    set vgs_grid [grid $table vgs $vgs]
    set vds_grid [grid $table vds $vds]
    set value [raw_at $table $w,$low $quantity $vgs_grid $vds_grid]
    if {$weight > 0} {
        set upper [raw_at $table $w,$high $quantity $vgs_grid $vds_grid]
        set value [between $quantity $low $high $weight $value $upper $l]
    }
    return $value
}

# Currents and conductances go with 1/L and Cgg with L, so ID L and Cgg / L
# are interpolated.
proc kuntrim::lut::between {quantity low high weight lower upper l} {
    switch -- $quantity {
        id - gm - gds {
            return [expr {($lower * $low + $weight * ($upper * $high - $lower * $low)) / $l}]
        }
        cgg {
            return [expr {($lower / $low + $weight * ($upper / $high - $lower / $low)) * $l}]
        }
    }
    return [expr {$lower + $weight * ($upper - $lower)}]
}

# handle for repeated lookups
proc kuntrim::lut::device {table w l} {
    set key [width_key $table $w]
    lassign [length_span $table $l] low high weight
    return [list $table $key,$low $key,$high $weight $l $low $high]
}

# value at the swept width, unscaled
proc kuntrim::lut::at {device vgs vds quantity} {
    lassign $device table low high weight l short long
    set vgs_grid [grid $table vgs $vgs]
    set vds_grid [grid $table vds $vds]
    set value [raw_at $table $low $quantity $vgs_grid $vds_grid]
    if {$weight > 0} {
        set upper [raw_at $table $high $quantity $vgs_grid $vds_grid]
        set value [between $quantity $short $long $weight $value $upper $l]
    }
    return $value
}

# nearest on a log scale
proc kuntrim::lut::nearest_width {table w} {
    set best ""
    foreach swept [dict get $table widths] {
        set distance [expr {abs(log($swept / double($w)))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set pick $swept
        }
    }
    return $pick
}

# gmid in 1/V, idw in A/um, cggw in F/um
proc kuntrim::lut::value {table w l vgs vds quantity} {
    variable raw
    variable derived
    if {$quantity in $raw} {
        return [raw $table $w $l $vgs $vds $quantity]
    }
    switch -- $quantity {
        gmid {
            set id [raw $table $w $l $vgs $vds id]
            if {$id <= 0} {
                error "no current at VGS $vgs VDS $vds, so gm/ID is undefined"
            }
            return [expr {[raw $table $w $l $vgs $vds gm] / $id}]
        }
        idw {
            return [expr {[raw $table $w $l $vgs $vds id] / [width_key $table $w]}]
        }
        cggw {
            return [expr {[raw $table $w $l $vgs $vds cgg] / [width_key $table $w]}]
        }
        gmgds {
            set gds [raw $table $w $l $vgs $vds gds]
            if {$gds <= 0} {
                error "no output conductance at VGS $vgs VDS $vds"
            }
            return [expr {[raw $table $w $l $vgs $vds gm] / $gds}]
        }
    }
    error "unknown quantity '$quantity', expected one of: [concat $raw $derived vgs]"
}

# The search runs down from the top of the sweep, where gm/ID rises as the
# device leaves strong inversion.
proc kuntrim::lut::vgs_at_gmid {table w l target vds} {
    if {![string is double -strict $target] || $target <= 0} {
        error "gm/ID '$target' is not a positive number"
    }
    lassign [dict get $table vgs] step count
    set upper [value $table $w $l [expr {$count * $step}] $vds gmid]
    if {$target < $upper} {
        error "gm/ID $target /V is outside the swept range: the sweep reaches only $upper /V"
    }
    for {set i [expr {$count - 1}]} {$i >= 1} {incr i -1} {
        set vgs [expr {$i * $step}]
        if {[catch {value $table $w $l $vgs $vds gmid} lower]} {
            break
        }
        if {$lower >= $target} {
            # bisection between grid points
            set low $vgs
            set high [expr {$vgs + $step}]
            for {set pass 0} {$pass < 50} {incr pass} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[value $table $w $l $middle $vds gmid] > $target} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {0.5 * ($low + $high)}]
        }
        if {$lower < $upper} {
            break
        }
        set upper $lower
    }
    error "gm/ID $target /V is outside the swept range: the sweep reaches at most $upper /V"
}

proc kuntrim::lut::at_gmid {table w l target vds quantity} {
    set vgs [vgs_at_gmid $table $w $l $target $vds]
    if {$quantity eq "vgs"} {
        return $vgs
    }
    return [value $table $w $l $vgs $vds $quantity]
}

# r and rsh table
proc kuntrim::lut::load_rppd {lut} {
    variable cache
    set path [file join $lut rppd.tbl]
    if {[info exists cache($path)]} {
        return $cache($path)
    }
    lassign [read_lines $path] lines count
    set columns [header $lines columns $path]
    if {$columns ne {res temp r rsh}} {
        error "[file tail $path]: unexpected columns '$columns'"
    }
    set first [expr {[lsearch -glob $lines {columns *}] + 1}]
    set rows [lrange $lines $first end]
    if {[llength $rows] != $count || $count == 0} {
        error "[file tail $path] is truncated: [llength $rows] rows, its end line says $count"
    }
    set table {}
    set number $first
    foreach row $rows {
        incr number
        if {[catch {llength $row} size] || $size != 4} {
            error "[file tail $path]:$number: garbled row '$row'"
        }
        lassign $row res temp r rsh
        foreach value [list $temp $r $rsh] {
            if {![string is double -strict $value] || $value != $value || $value == 0} {
                error "[file tail $path]:$number: garbled value '$value'"
            }
        }
        dict set table $res [format %g $temp] [list $r $rsh]
    }
    set cache($path) $table
    return $table
}

# unit mismatch at the typical corner
proc kuntrim::lut::load_mismatch {lut} {
    set path [file join $lut unit_mismatch.tbl]
    lassign [read_lines $path] lines count
    set figures {}
    foreach name {count unit_na unit_sigma_pct} {
        set value [header $lines $name $path]
        if {[llength $value] != 1 || ![string is double -strict $value] || $value != $value || $value <= 0} {
            error "[file tail $path]: garbled $name '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc kuntrim::lut::rppd_entry {table res temp} {
    if {![dict exists $table $res]} {
        error "rppd was not swept at res_$res"
    }
    set key [format %g $temp]
    if {![dict exists $table $res $key]} {
        error "rppd was not swept at $temp C, swept: [dict keys [dict get $table $res]]"
    }
    return [dict get $table $res $key]
}

proc kuntrim::lut::rppd_ohms {table res temp} {
    return [lindex [rppd_entry $table $res $temp] 0]
}

# r or rsh at corner temperature
proc kuntrim::lut::rppd {spec lut corner res quantity} {
    check $spec $lut rppd.tbl
    set temp [dict get [kuntrim::spec::corner $spec $corner] temp]
    set entry [rppd_entry [load_rppd $lut] $res $temp]
    switch -- $quantity {
        r {return [lindex $entry 0]}
        rsh {return [lindex $entry 1]}
    }
    error "unknown rppd quantity '$quantity', expected rsh or r"
}

proc kuntrim::lut::forget {} {
    variable cache
    variable checked
    array unset cache
    array set cache {}
    array unset checked
    array set checked {}
}

# run, kit and table settings
proc kuntrim::lut::manifest {lut} {
    set path [file join $lut manifest]
    if {![file isfile $path]} {
        error "no table manifest $path; run kuntrim characterize first"
    }
    lassign [read_lines $path] lines count
    set run [record $lines run $path]
    if {[llength $run] != 1} {
        error "$path: garbled run line"
    }
    set kit [record $lines kit $path]
    if {[llength $kit] != 1} {
        error "$path: garbled kit line"
    }
    set tables {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "table *" $line]} {
            continue
        }
        if {[catch {llength $line} size] || $size < 2 || $size % 2} {
            error "$path:$number: garbled table line"
        }
        dict set tables [lindex $line 1] [lrange $line 2 end]
    }
    if {[dict size $tables] != $count} {
        error "$path is truncated: [dict size $tables] tables, its end line says $count"
    }
    return [dict create run [lindex $run 0] kit [lindex $kit 0] tables $tables]
}

# words after a heading key
proc kuntrim::lut::record {lines key path} {
    foreach line $lines {
        if {[string match "$key *" $line]} {
            if {[catch {lrange $line 1 end} words]} {
                error "$path: garbled $key line"
            }
            return $words
        }
    }
    error "$path lacks its $key line"
}

# run and settings of a table
proc kuntrim::lut::stamp {path} {
    set channel [open $path]
    set lines {}
    while {[llength $lines] < 20 && [gets $channel line] >= 0} {
        lappend lines $line
        if {[string match "columns *" $line]} {
            break
        }
    }
    close $channel
    set run [record $lines run $path]
    if {[llength $run] != 1} {
        error "$path: garbled run line"
    }
    set settings [record $lines settings $path]
    if {[llength $settings] % 2} {
        error "$path: garbled settings line"
    }
    return [list [lindex $run 0] $settings]
}

# first differing key, numbers by value
proc kuntrim::lut::differs {want have} {
    dict for {key value} $want {
        if {![dict exists $have $key]} {
            return $key
        }
        set other [dict get $have $key]
        if {[catch {llength $other} size] || $size != [llength $value]} {
            return $key
        }
        foreach mine $value theirs $other {
            if {$mine ne $theirs && !([string is double -strict $mine]
                    && [string is double -strict $theirs] && $mine == $theirs)} {
                return $key
            }
        }
    }
    foreach key [dict keys $have] {
        if {![dict exists $want $key]} {
            return $key
        }
    }
    return ""
}

proc kuntrim::lut::setting {settings key} {
    if {[dict exists $settings $key]} {
        return "$key [dict get $settings $key]"
    }
    return "no $key"
}

# A caller can hold only some tables to the specification, because sizing
# passes a design that differs from the one of the mismatch table.
proc kuntrim::lut::check {spec lut {names ""}} {
    variable checked
    set all [kuntrim::characterize::tables $spec]
    if {$names eq ""} {
        set names $all
    }
    set want {}
    foreach name $names {
        if {$name ni $all} {
            error "the specification yields no table $name"
        }
        dict set want $name [kuntrim::characterize::settings $spec $name]
    }
    set key [list [file normalize $lut] $all $want]
    if {[info exists checked($key)]} {
        return
    }

    set manifest [manifest $lut]
    if {[dict get $manifest kit] ne [dict get $spec kit]} {
        error "the tables in $lut were made for the kit [dict get $manifest kit], and the specification\
            names the kit [dict get $spec kit]; run kuntrim characterize again"
    }
    set run [dict get $manifest run]
    set listed [dict get $manifest tables]
    foreach name $all {
        if {![dict exists $listed $name]} {
            error "[file join $lut manifest] does not list $name; run kuntrim characterize again"
        }
    }
    foreach name [dict keys $listed] {
        if {$name ni $all} {
            error "[file join $lut manifest] lists $name, which the specification does not yield;\
                run kuntrim characterize again"
        }
    }
    foreach name $all {
        set path [file join $lut $name]
        if {![file isfile $path]} {
            error "$path is missing; run kuntrim characterize again"
        }
        lassign [stamp $path] from settings
        if {[dict exists $want $name]} {
            set differing [differs [dict get $want $name] $settings]
            if {$differing ne ""} {
                error "$path was written with [setting $settings $differing], the specification has\
                    [setting [dict get $want $name] $differing]; run kuntrim characterize again"
            }
        }
        if {$from ne $run} {
            error "$path comes from run $from, the manifest from run $run; run kuntrim characterize again"
        }
        set differing [differs [dict get $listed $name] $settings]
        if {$differing ne ""} {
            error "$path was written with [setting $settings $differing], the manifest has\
                [setting [dict get $listed $name] $differing]; run kuntrim characterize again"
        }
    }
    set checked($key) 1
    return
}
