package require Tcl 8.6
package require cmdline

namespace eval kuntrim {
    variable lib [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $lib]]
}

foreach part {folder spec worst ngspice characterize lut delay spread schematic size header circuit wave transient reference startup sweep range_res push jitter clock_fine dac_mismatch} {
    source [file join $kuntrim::lib $part.tcl]
}

namespace eval kuntrim {
    variable usage {usage: kuntrim COMMAND ?options? SPEC ...

commands:
  characterize SPEC                   device, rppd and unit mismatch sweeps into build/lut
  query SPEC DEVICE CORNER L VGS VDS Q one value of the lookup (Q: id gm gds vth cgg gmid idw cggw gmgds)
  query SPEC rppd CORNER RES rsh      rppd ohms per square at the corner's temperature
  frequency SPEC CORNER RES ?CODE?    the delay equations' output frequency, every code or one
  ring SPEC CORNER                    the delay equations' ring frequency of the ring bench
  spread SPEC                         frequency spread over the crossings and the base leg
  size SPEC                           sizes/NAME.tcl and the sizes in the xschem schematics
  help                                this text; every command also takes --help}

    proc main {args} {
        variable usage
        if {[llength $args] == 0} {
            error "no command given\n$usage"
        }
        if {[lindex $args 0] in {help --help -help}} {
            return -code error -errorcode {KUNTRIM USAGE} $usage
        }
        return [commands {*}$args]
    }

    namespace ensemble create -command [namespace current]::commands -prefixes 0 -map {
        characterize command_characterize
        query command_query
        frequency command_frequency
        ring command_ring
        spread command_spread
        size command_size
    }

    # command options, --help for usage
    proc options {command spec_args argsVar options} {
        upvar 1 $argsVar arguments
        if {"--help" in $arguments || "-help" in $arguments} {
            return -code error -errorcode {KUNTRIM USAGE} \
                [cmdline::usage $options "$command ?options? $spec_args"]
        }
        if {[catch {cmdline::getoptions arguments $options "$command ?options? $spec_args"} parsed]} {
            error [string trim $parsed]
        }
        return $parsed
    }

    proc arity {command arguments low high spec_args} {
        set count [llength $arguments]
        if {$count < $low || $count > $high} {
            error "usage: kuntrim $command ?options? $spec_args"
        }
    }

    proc command_characterize {args} {
        variable root
        set opts [options characterize SPEC args [list \
            [list lut.arg [file join $root build lut] "folder of the tables"] \
            [list jobs.arg [default_jobs] "ngspice runs at once"]]]
        arity characterize $args 1 1 SPEC
        set jobs [spec::count -jobs [dict get $opts jobs] 1]
        set spec [spec::load [lindex $args 0]]
        characterize::run $spec [dict get $opts lut] $jobs [lindex $args 0]
        return
    }

    proc command_query {args} {
        variable root
        set opts [options query "SPEC DEVICE CORNER L VGS VDS QUANTITY" args [list \
            [list lut.arg [file join $root build lut] "folder of the tables"] \
            [list w.arg "" "swept width in um (default: the first swept width)"] \
            [list gmid "read VGS as a gm/ID in 1/V and look up at the VGS that gives it"]]]
        if {[lindex $args 1] eq "rppd"} {
            arity query $args 5 5 "SPEC rppd CORNER RES_CORNER rsh"
            lassign $args path - corner res quantity
            set spec [spec::load $path]
            spec::known_corner $spec $corner
            spec::known_section $spec $res
            lut::check $spec [dict get $opts lut]
            puts [format %.6g [lut::rppd $spec [dict get $opts lut] $corner $res $quantity]]
            return
        }
        arity query $args 7 7 "SPEC DEVICE CORNER L VGS VDS QUANTITY"
        lassign $args path device corner length vgs vds quantity
        set spec [spec::load $path]
        spec::known_device $spec $device
        spec::known_corner $spec $corner
        lassign [spec::numeric L $length VGS $vgs VDS $vds] length vgs vds
        set width [dict get $opts w]
        if {$width ne ""} {
            set width [spec::numeric -w $width]
        }
        lut::check $spec [dict get $opts lut]
        set table [lut::load_device [dict get $opts lut] $device $corner]
        if {$width eq ""} {
            set width [lindex [lut::widths $table] 0]
        }
        if {[dict get $opts gmid]} {
            set value [lut::at_gmid $table $width $length $vgs $vds $quantity]
        } else {
            set value [lut::value $table $width $length $vgs $vds $quantity]
        }
        puts [format %.6g $value]
        return
    }

    proc command_frequency {args} {
        variable root
        set opts [options frequency "SPEC CORNER RES_CORNER ?CODE?" args [concat [list \
            [list lut.arg [file join $root build lut] "folder of the tables"]] [design_options]]]
        arity frequency $args 3 4 "SPEC CORNER RES_CORNER ?CODE?"
        lassign $args path corner res code
        set spec [spec::load $path]
        spec::known_corner $spec $corner
        spec::known_section $spec $res
        set last [expr {(1 << [dict get $spec trim_bits]) - 1}]
        if {$code ne ""} {
            set given $code
            set code [spec::whole $given]
            if {$code eq ""} {
                error "CODE '$given' is not a decimal integer"
            }
            if {$code < 0 || $code > $last} {
                error "CODE '$given' is not in 0..$last"
            }
        }
        lut::check $spec [dict get $opts lut]
        lassign [design $spec $opts] spec shown
        puts "# $shown"
        set model [delay::model $spec [dict get $opts lut] $corner $res]
        set codes [list $code]
        if {$code eq ""} {
            set codes {}
            for {set n 0} {$n <= $last} {incr n} {
                lappend codes $n
            }
        }
        foreach n $codes {
            set result [delay::at_code $model $n]
            puts [format "code %3d  idac_ua %.4f  f_mhz %.5f  vt %.4f" $n \
                [expr {[dict get $result idac] * 1e6}] [expr {[dict get $result f] / 1e6}] \
                [dict get $result vt]]
        }
        return
    }

    proc command_ring {args} {
        variable root
        set opts [options ring "SPEC CORNER" args [concat [list \
            [list lut.arg [file join $root build lut] "folder of the tables"] \
            [list current.arg 3.84e-6 "bias current of the ring bench in A"]] [design_options]]]
        arity ring $args 2 2 "SPEC CORNER"
        lassign $args path corner
        set spec [spec::load $path]
        spec::known_corner $spec $corner
        set current [spec::numeric -current [dict get $opts current]]
        lut::check $spec [dict get $opts lut]
        lassign [design $spec $opts] spec shown
        set model [delay::model $spec [dict get $opts lut] $corner typ]
        set result [delay::at_current $model $current]
        puts "# $shown"
        foreach name {f_ring f_first} {
            puts [format "%s_mhz = %.5f" $name [expr {[dict get $result $name] / 1e6}]]
        }
        foreach name {vn vp vt c_node i_stage} {
            puts [format "%s = %.6g" $name [dict get $result $name]]
        }
        return
    }

    proc command_spread {args} {
        variable root
        set opts [options spread SPEC args [list \
            [list lut.arg [file join $root build lut] "folder of the tables"] \
            [list table.arg "" "also write the table as reStructuredText to this file"] \
            [list sizes.arg "" "drawn sizes (default: sizes/NAME.tcl of the project, where kuntrim size wrote it)"]]]
        arity spread $args 1 1 SPEC
        set spec [spec::load [lindex $args 0]]
        set lut [dict get $opts lut]
        lut::check $spec $lut

        # drawn sizes before the long part
        set path [drawn_path $spec [dict get $opts sizes]]
        set drawn ""
        if {[file exists $path]} {
            set sizes [size::load $path]
            set drawn [size::drawn $spec $sizes $path]
        }

        # starting design, then the drawn one
        set results [list start [spread::table $spec $lut]]
        if {$drawn ne ""} {
            lappend results drawn [spread::decide $drawn [spread::crossings $drawn $lut] 1.0 \
                [dict get $sizes base_units]]
        }
        dict for {name result} $results {
            puts "# [spread::title $name [shown $path]]"
            puts [spread::report $result]
        }
        if {[dict get $opts table] ne ""} {
            spread::write_rst $results [dict get $opts table] \
                "kuntrim spread -table [dict get $opts table] [lindex $args 0]" [shown $path]
        }
        return
    }

    proc sizes_path {spec given} {
        variable root
        if {$given ne ""} {
            return $given
        }
        return [file join $root sizes [dict get $spec name].tcl]
    }

    proc drawn_path {spec given} {
        set path [sizes_path $spec $given]
        if {$given ne "" && ![file exists $path]} {
            error "no sizes file $path"
        }
        return $path
    }

    proc design_options {} {
        return [list \
            [list sizes.arg "" "drawn sizes (default: sizes/NAME.tcl of the project, where kuntrim size wrote it)"] \
            [list start "evaluate the starting design of the specification instead of the drawn sizes"]]
    }

    # design and a line naming it
    proc design {spec opts} {
        if {[dict get $opts start]} {
            return [list $spec "starting design of the specification"]
        }
        set path [drawn_path $spec [dict get $opts sizes]]
        lassign [size::design_for $spec $path] spec line
        return [list $spec [string map [list $path [shown $path]] $line]]
    }

    proc command_size {args} {
        variable root
        set opts [options size SPEC args [list \
            [list lut.arg [file join $root build lut] "folder of the tables"] \
            [list sizes.arg "" "sizes file to write (default: sizes/NAME.tcl of the project)"] \
            [list xschem.arg [file join $root xschem] "folder of the schematics to write"] \
            [list netlist.arg [file join $root build netlist bias_ref.spice] "netlist of bias_ref for the OTA's operating points"] \
            [list dac.arg [file join $root build netlist dac.spice] "netlist of the dac for the splitter's operating points"] \
            [list runs.arg [file join $root build size] "folder of the operating-point runs"] \
            [list jobs.arg [default_jobs] "ngspice runs at once"]]]
        arity size $args 1 1 SPEC
        dict set opts jobs [spec::count -jobs [dict get $opts jobs] 1]
        set spec [spec::load [lindex $args 0]]
        lut::check $spec [dict get $opts lut]
        set source [shown [lindex $args 0]]
        set path [sizes_path $spec [dict get $opts sizes]]
        set relative [shown $path]
        set folder [dict get $opts xschem]

        # every check before the long part
        foreach option {netlist dac} {
            if {![file isfile [dict get $opts $option]]} {
                error "-$option [shown [dict get $opts $option]]: no such file"
            }
        }
        size::check_output -sizes $path file
        size::check_output -runs [dict get $opts runs] folder
        if {![file isdirectory $folder]} {
            error "-xschem [shown $folder]: not a folder"
        }
        set design [dict get $spec design]
        set per [dict get $design coarse_units]
        set whole {}
        foreach key {base_units pb_units} {
            lappend whole [expr {$per * max(1, [dict get $design $key] / $per)}]
        }
        set cells [size::cells $spec $design {*}$whole]
        size::check_schematics $cells $folder $relative
        foreach cell [dict keys $cells] {
            size::check_output -xschem [file join $folder $cell.sch] file
        }
        size::check_stages $spec $folder

        # The lock on the runs folder also guards the views that size writes.
        set runs [file normalize [dict get $opts runs]]
        file mkdir [file dirname $runs]
        set lock [folder::lock $runs size]
        try {
            set result [size::run $spec [dict get $opts lut] [list puts stderr]]
            set mirror [size::mirror [dict get $result spec] [dict get $result pb_units] [dict get $opts netlist] \
                [dict get $opts runs] [dict get $opts jobs] [list puts stderr]]
            dict set result spec [size::with_mirror [dict get $result spec] [dict get $mirror length]]
            dict set result mirror $mirror
            set mirrored [file join [dict get $opts runs] mirror_[dict get $mirror length] bias_ref.spice]
            set splitter [size::splitter [dict get $result spec] [dict get $result base] [dict get $result pb_units] \
                [list $mirrored [dict get $opts dac]] [dict get $opts runs] [dict get $opts jobs] [list puts stderr]]
            dict set result spec design splitter drawn [dict get $splitter bias]
            dict set result splitter $splitter
            dict set result carry [size::carry [dict get $result spec] [dict get $opts lut] [dict get $opts runs] \
                [list puts stderr]]
            set sizes [size::sizes $spec $result]
            size::write_all $sizes $folder $relative $path [size::format_sizes $sizes $source]
        } finally {
            folder::unlock $lock
        }
        puts [size::report $result]
        return
    }

    # path from the project root
    proc shown {path} {
        variable root
        set full [file normalize $path]
        if {[string first $root/ $full] == 0} {
            return [string range $full [string length $root/] end]
        }
        return $path
    }

    # run takes the folder, header, netlist, corner and the spec, table and
    # sizes paths, and returns the figures and notes.
    proc bench {name run} {
        variable root
        try {
            foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
                if {![info exists ::env($key)]} {
                    error "$key is not set; the bench runs under signoff"
                }
            }
            lassign [{*}$run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
                $::env(SIGNOFF_CORNER) [file join $root spec trim_osc.tcl] [file join $root build lut] \
                [file join $root sizes trim_osc.tcl]] figures notes
        } on error {message} {
            set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "no corner"}]
            puts stderr "$name bench at $corner: $message"
            exit 1
        }
        foreach note $notes {
            puts "note: $note"
        }
        dict for {figure value} $figures {
            if {$value eq "nan"} {
                puts "$figure = nan"
            } else {
                puts [format "%s = %.6g" $figure $value]
            }
        }
    }

    proc default_jobs {} {
        if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
            return 1
        }
        return $count
    }
}

package provide kuntrim 0.1
