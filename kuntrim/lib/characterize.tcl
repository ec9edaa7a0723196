namespace eval kuntrim::characterize {
    variable source ""
    variable run ""
    variable quantities {ids gm gds vth cgg}
    variable columns {w l vgs vds id gm gds vth cgg}
}

proc kuntrim::characterize::generator {} {
    variable source
    return "# written by kuntrim characterize $source (kuntrim/lib/characterize.tcl)"
}

proc kuntrim::characterize::run_id {} {
    set now [clock milliseconds]
    return [format %s.%03d-%d [clock format [expr {$now / 1000}] -format %Y%m%dT%H%M%S] \
        [expr {$now % 1000}] [pid]]
}

# table names and their settings
proc kuntrim::characterize::tables {spec} {
    set names {}
    foreach corner [kuntrim::spec::corners $spec] {
        foreach device [kuntrim::spec::devices $spec] {
            lappend names $device-$corner.tbl
        }
    }
    lappend names rppd.tbl unit_mismatch.tbl
    return $names
}

proc kuntrim::characterize::settings {spec name} {
    set sweep [dict get $spec sweep]
    set design [dict get $spec design]
    set kit [dict get $spec kit]
    switch -- $name {
        rppd.tbl {
            return [dict create kit $kit w [dict get $design rppd w] l [dict get $design rppd l] \
                volts [expr {[dict get $design rho] * [dict get $spec supply]}] \
                sections [dict get $spec crossings res] temps [temperatures $spec]]
        }
        unit_mismatch.tbl {
            set corner [kuntrim::spec::typical $spec]
            set conditions [kuntrim::spec::corner $spec $corner]
            return [dict create kit $kit corner $corner process [dict get $conditions process] \
                temp [dict get $conditions temp] vdd [dict get $conditions vdd] \
                w [dict get $design unit w] l [dict get $design unit l] \
                samples [dict get $sweep samples] seed [dict get $sweep seed] \
                rho [dict get $design rho] supply [dict get $spec supply] \
                pb_units [dict get $design pb_units]]
        }
    }
    if {![regexp {^(\w+)-(\w+)\.tbl$} $name -> device corner]
            || $device ni [kuntrim::spec::devices $spec]} {
        error "kuntrim characterize writes no table $name"
    }
    set conditions [kuntrim::spec::corner $spec $corner]
    return [dict create kit $kit device $device corner $corner process [dict get $conditions process] \
        temp [dict get $conditions temp] widths [dict get $sweep $device widths] \
        lengths [dict get $sweep $device lengths] vgs_step [dict get $sweep vgs_step] \
        vds_step [dict get $sweep vds_step] vmax [dict get $sweep vmax]]
}

proc kuntrim::characterize::heading {channel spec name} {
    variable run
    puts $channel [generator]
    puts $channel "run $run"
    puts $channel "settings [settings $spec $name]"
}

proc kuntrim::characterize::steps {vmax step} {
    return [expr {int(round($vmax / $step))}]
}

# PMOS source at 0, sweeps negative
proc kuntrim::characterize::device_deck {spec device corner} {
    variable quantities
    set sweep [dict get $spec sweep]
    set conditions [kuntrim::spec::corner $spec $corner]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set vmax [dict get $sweep vmax]
    set vgs_step [dict get $sweep vgs_step]
    set vds_step [dict get $sweep vds_step]

    set deck "* $device at $corner, written by kuntrim characterize\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]\n"
    append deck ".temp [dict get $conditions temp]\n"
    append deck "vg g 0 0\nvd d 0 0\n"
    set index 0
    set vectors {}
    foreach w [dict get $sweep $device widths] {
        foreach l [dict get $sweep $device lengths] {
            incr index
            append deck "x$index d g 0 0 $device w=${w}u l=${l}u ng=1 m=1\n"
            foreach quantity $quantities {
                lappend vectors "@n.x$index.n$device\[$quantity\]"
            }
        }
    }
    set gate_stop [expr {$sign * [steps $vmax $vgs_step] * $vgs_step}]
    set drain_stop [expr {$sign * [steps $vmax $vds_step] * $vds_step}]
    append deck ".control\n"
    append deck "save v(d) $vectors\n"
    append deck "dc vg 0 $gate_stop [expr {$sign * $vgs_step}] vd 0 $drain_stop [expr {$sign * $vds_step}]\n"
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "wrdata $device-$corner.dat v(d) $vectors\n"
    append deck ".endc\n.end\n"
    return $deck
}

# rppd at every corner temperature
proc kuntrim::characterize::rppd_deck {spec res} {
    set design [dict get $spec design]
    set volts [expr {[dict get $design rho] * [dict get $spec supply]}]
    set w [dict get $design rppd w]
    set l [dict get $design rppd l]
    set deck "* rppd at res_$res, written by kuntrim characterize\n"
    append deck ".lib cornerRES.lib res_$res\n"
    append deck "vr p 0 $volts\n"
    append deck "xr p 0 0 rppd w=${w}e-6 l=${l}e-6\n"
    append deck ".control\n"
    set index 0
    foreach temp [temperatures $spec] {
        incr index
        append deck "option temp=$temp\nop\n"
        append deck "let r$index = -$volts/i(vr)\n"
        append deck "print r$index\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc kuntrim::characterize::temperatures {spec} {
    set temps {}
    dict for {corner conditions} [dict get $spec corners] {
        set temp [dict get $conditions temp]
        if {$temp ni $temps} {
            lappend temps $temp
        }
    }
    return [lsort -real $temps]
}

# The seed is set before reset, because every reset reads the netlist again
# and draws new mismatch.
proc kuntrim::characterize::mismatch_deck {spec corner unit_current {size ""}} {
    set sweep [dict get $spec sweep]
    set design [dict get $spec design]
    set conditions [kuntrim::spec::corner $spec $corner]
    if {$size eq ""} {
        set size [dict get $design unit]
    }
    set w [dict get $size w]
    set l [dict get $size l]
    set vdd [dict get $conditions vdd]
    set samples [dict get $sweep samples]
    set deck "* dac unit mismatch at $corner, written by kuntrim characterize\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]_mismatch\n"
    append deck ".temp [dict get $conditions temp]\n"
    append deck "vdd vdd 0 $vdd\n"
    append deck "iref pb 0 [format %.6e $unit_current]\n"
    append deck "xdiode pb pb vdd vdd sg13_lv_pmos w=${w}u l=${l}u ng=1 m=1 mm_ok=0\n"
    append deck "xunit out pb vdd vdd sg13_lv_pmos w=${w}u l=${l}u ng=1 m=1\n"
    append deck "vout out 0 [expr {$vdd / 2.0}]\n"
    append deck ".control\n"
    append deck "setseed [dict get $sweep seed]\nreset\n"
    append deck "setplot const\nlet total = 0\nlet squares = 0\nlet gm_sum = 0\nlet count = 0\n"
    append deck "repeat $samples\n"
    append deck "  op\n"
    append deck "  let const.total = const.total + i(vout)\n"
    append deck "  let const.squares = const.squares + i(vout)^2\n"
    append deck "  let const.gm_sum = const.gm_sum + @n.xunit.nsg13_lv_pmos\[gm\]/i(vout)\n"
    append deck "  let const.count = const.count + 1\n"
    append deck "  reset\nend\n"
    append deck "setplot const\n"
    append deck "let unit_na = total/count*1e9\n"
    append deck "let unit_sigma_pct = sqrt(squares/count - (total/count)^2)/(total/count)*100\n"
    append deck "let gm_over_id = gm_sum/count\n"
    append deck "print count unit_na unit_sigma_pct gm_over_id\n"
    append deck ".endc\n.end\n"
    return $deck
}

# wrdata columns to table rows
proc kuntrim::characterize::device_rows {spec device path} {
    variable quantities
    set sweep [dict get $spec sweep]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set pairs {}
    foreach w [dict get $sweep $device widths] {
        foreach l [dict get $sweep $device lengths] {
            lappend pairs $w $l
        }
    }
    set per [llength $quantities]
    set expected [expr {2 + [llength $pairs] / 2 * $per}]
    set gate_count [expr {[steps [dict get $sweep vmax] [dict get $sweep vgs_step]] + 1}]
    set drain_count [expr {[steps [dict get $sweep vmax] [dict get $sweep vds_step]] + 1}]
    if {[llength $lines] != $gate_count * $drain_count + 1} {
        error "$path holds [expr {[llength $lines] - 1}] points, expected [expr {$gate_count * $drain_count}]"
    }

    # gate sweep inner, drain outer
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $expected} {
            error "$path: a line of [llength $line] columns, expected $expected"
        }
        set vgs [expr {abs([lindex $line 0])}]
        set vds [expr {abs([lindex $line 1])}]
        set column 2
        set index 0
        foreach {w l} $pairs {
            set values [lmap value [lrange $line $column [expr {$column + $per - 1}]] {
                expr {abs($value)}
            }]
            lappend points($index) [format "%s %s %.4f %.4f %s" $w $l $vgs $vds \
                [join [lmap value $values {format %.6e $value}]]]
            incr column $per
            incr index
        }
    }
    set table {}
    for {set index 0} {$index < [llength $pairs] / 2} {incr index} {
        lappend table {*}$points($index)
    }
    return $table
}

proc kuntrim::characterize::write_device_table {spec device corner rows path} {
    variable columns
    set sweep [dict get $spec sweep]
    set conditions [kuntrim::spec::corner $spec $corner]
    set vmax [dict get $sweep vmax]
    set channel [open $path.part w]
    heading $channel $spec [file tail $path]
    puts $channel "device $device"
    puts $channel "corner $corner"
    puts $channel "process [dict get $conditions process]"
    puts $channel "temp [dict get $conditions temp]"
    puts $channel "widths [dict get $sweep $device widths]"
    puts $channel "lengths [dict get $sweep $device lengths]"
    puts $channel "vgs [dict get $sweep vgs_step] [steps $vmax [dict get $sweep vgs_step]]"
    puts $channel "vds [dict get $sweep vds_step] [steps $vmax [dict get $sweep vds_step]]"
    puts $channel "columns $columns"
    foreach row $rows {
        puts $channel $row
    }
    puts $channel "end [llength $rows]"
    close $channel
    file rename -force $path.part $path
}

proc kuntrim::characterize::write_rppd_table {spec rows path} {
    set design [dict get $spec design]
    set channel [open $path.part w]
    heading $channel $spec [file tail $path]
    puts $channel "device rppd"
    puts $channel "w [dict get $design rppd w]"
    puts $channel "l [dict get $design rppd l]"
    puts $channel "volts [expr {[dict get $design rho] * [dict get $spec supply]}]"
    puts $channel "columns res temp r rsh"
    foreach row $rows {
        puts $channel $row
    }
    puts $channel "end [llength $rows]"
    close $channel
    file rename -force $path.part $path
}

# A spread near zero means that every sample repeated one draw.
proc kuntrim::characterize::mismatch_figures {log} {
    set figures [kuntrim::ngspice::read_log $log {count unit_na unit_sigma_pct gm_over_id}]
    if {[dict get $figures count] < 2} {
        error "the unit's mismatch run drew [dict get $figures count] samples"
    }
    if {[dict get $figures unit_sigma_pct] < 0.1} {
        error "the unit's mismatch samples repeat one draw (sigma [dict get $figures unit_sigma_pct] %)"
    }
    return $figures
}

proc kuntrim::characterize::progress {name} {
    puts "characterize: $name done"
    flush stdout
}

proc kuntrim::characterize::sweep {spec lut jobs} {
    set kit [dict get $spec kit]
    set runs [file join $lut runs]
    file mkdir $runs

    # device and rppd decks
    set tasks {}
    foreach corner [kuntrim::spec::corners $spec] {
        foreach device [kuntrim::spec::devices $spec] {
            lappend tasks $device-$corner [device_deck $spec $device $corner]
        }
    }
    foreach res [dict get $spec crossings res] {
        lappend tasks rppd-$res [rppd_deck $spec $res]
    }
    set folders [kuntrim::ngspice::run_all $runs $kit $jobs $tasks kuntrim::characterize::progress]

    foreach corner [kuntrim::spec::corners $spec] {
        foreach device [kuntrim::spec::devices $spec] {
            set name $device-$corner
            set rows [device_rows $spec $device [file join [dict get $folders $name] $name.dat]]
            write_device_table $spec $device $corner $rows [file join $lut $name.tbl]
        }
    }
    set design [dict get $spec design]
    set rows {}
    set temps [temperatures $spec]
    foreach res [dict get $spec crossings res] {
        set log [kuntrim::ngspice::log_text [dict get $folders rppd-$res] rppd-$res]
        set index 0
        foreach temp $temps {
            incr index
            set r [dict get [kuntrim::ngspice::read_log $log r$index] r$index]
            set rsh [expr {$r * [dict get $design rppd w] / [dict get $design rppd l]}]
            lappend rows [format "%s %s %.6e %.6e" $res $temp $r $rsh]
        }
    }
    write_rppd_table $spec $rows [file join $lut rppd.tbl]

    # unit mismatch at the typical corner
    set corner [kuntrim::spec::typical $spec]
    set temp [dict get [kuntrim::spec::corner $spec $corner] temp]
    set r [kuntrim::lut::rppd_ohms [kuntrim::lut::load_rppd $lut] typ $temp]
    set unit_current [expr {[dict get $design rho] * [dict get $spec supply] / $r / [dict get $design pb_units]}]
    set folders [kuntrim::ngspice::run_all $runs $kit 1 \
        [list unit_mismatch [mismatch_deck $spec $corner $unit_current]] kuntrim::characterize::progress]
    set log [kuntrim::ngspice::log_text [dict get $folders unit_mismatch] unit_mismatch]
    set figures [mismatch_figures $log]
    set channel [open [file join $lut unit_mismatch.tbl] w]
    heading $channel $spec unit_mismatch.tbl
    puts $channel "corner $corner"
    dict for {name value} $figures {
        puts $channel "$name $value"
    }
    puts $channel "end 4"
    close $channel
}

# The manifest is dated to the start of the run, so that make runs
# characterize again for a specification saved during the run.
proc kuntrim::characterize::write_manifest {spec lut started} {
    variable run
    set path [file join $lut manifest]
    set names [tables $spec]
    set channel [open $path.part w]
    puts $channel [generator]
    puts $channel "run $run"
    puts $channel "kit [dict get $spec kit]"
    foreach name $names {
        puts $channel "table $name [settings $spec $name]"
    }
    puts $channel "end [llength $names]"
    close $channel
    file mtime $path.part $started
    file rename -force $path.part $path
}

# marked, or unmarked under its manifest
proc kuntrim::characterize::replaceable {target} {
    if {[kuntrim::folder::ours $target characterize]} {
        return 1
    }
    if {![file isdirectory $target] || [kuntrim::folder::kind $target] ne ""
            || [kuntrim::folder::foreign $target characterize] ne ""} {
        return 0
    }
    if {[catch {open [file join $target manifest]} channel]} {
        return 0
    }
    set first [gets $channel]
    close $channel
    return [string match "# written by kuntrim characterize *" $first]
}

# built beside, swapped in on success
proc kuntrim::characterize::run {spec lut jobs {origin ""}} {
    variable source
    variable run
    set source $origin
    set target [file normalize $lut]
    if {![replaceable $target]} {
        error "the table folder $lut [kuntrim::folder::refusal $target characterize]; give a new or an empty folder"
    }
    file mkdir [file dirname $target]
    set lock [kuntrim::folder::lock $target characterize]
    set fresh ""
    try {
        # dead runs' leftovers, lock held
        foreach folder [glob -nocomplain -type d -directory [file dirname $target] -- \
                [file tail $target].new-* [file tail $target].old-*] {
            if {[replaceable $folder]} {
                file delete -force $folder
            }
        }

        set started [clock seconds]
        set run [run_id]
        set fresh [kuntrim::folder::fresh $target.new-[pid] characterize]
        sweep $spec $fresh $jobs
        write_manifest $spec $fresh $started

        set old $target.old-[pid]
        if {[file exists $target]} {
            file rename $target $old
        }
        file rename $fresh $target
        set fresh ""
        file delete -force $old
    } finally {
        if {$fresh ne "" && [file isdirectory $fresh]} {
            file delete -force $fresh
        }
        kuntrim::folder::unlock $lock
        kuntrim::lut::forget
    }
    puts "characterize: tables in $lut"
}
