package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases]
set lut [file join $cases lut]
set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]
set scratch [file join $root build tests kuntrim]
file delete -force $scratch
file mkdir $scratch

proc spec_text {} {
    viewFile trim_osc.tcl [file join $::root spec]
}

# a copy of the specification with one change, as a file
proc spec_with {name script} {
    set spec [kuntrim::spec::load [file join $::root spec trim_osc.tcl]]
    eval $script
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts $channel $spec
    close $channel
    return $path
}

proc refused {path} {
    kuntrim::spec::load $path
}

# specification dict

test spec-1 {the specification is read} {
    dict get [kuntrim::spec::load [file join $root spec trim_osc.tcl]] name
} trim_osc

test spec-2 {the corners equal those of the limits file} {
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set locked [kuntrim::spec::limits_corners [file join $root signoff trim_osc.limits.toml]]
    set differences {}
    foreach corner [lsort [dict keys $locked]] {
        if {![dict exists $spec corners $corner]} {
            lappend differences "$corner missing"
            continue
        }
        foreach key {process temp vdd} {
            set want [dict get $locked $corner $key]
            set have [dict get $spec corners $corner $key]
            if {$key eq "process" ? $want ne $have : $want != $have} {
                lappend differences "$corner $key $have, locked $want"
            }
        }
    }
    lappend differences [expr {[dict size [dict get $spec corners]] - [dict size $locked]}]
} 0

foreach {number key} {3 name 4 kit 5 target_hz 6 supply 7 trim_bits 8 corners 9 crossings 10 sweep 11 design} {
    test spec-$number "a dict without $key is refused, naming it" -body {
        refused [spec_with missing_$key [list dict unset spec $key]]
    } -returnCodes error -result "spec: key $key: missing"
}

test spec-12 {a corner without its temperature is refused} -body {
    refused [spec_with no_temp {dict unset spec corners ss_m40 temp}]
} -returnCodes error -result {spec: key corners.ss_m40.temp: missing}

test spec-13 {a target frequency that is not a number is refused} -body {
    refused [spec_with target_word {dict set spec target_hz fast}]
} -returnCodes error -result {spec: key target_hz: expected a number, got 'fast'}

test spec-14 {a fractional number of trim bits is refused} -body {
    refused [spec_with bits_fraction {dict set spec trim_bits 7.5}]
} -returnCodes error -result {spec: key trim_bits: expected an integer, got '7.5'}

test spec-15 {a temperature that is not a number is refused} -body {
    refused [spec_with temp_word {dict set spec corners tt_125 temp hot}]
} -returnCodes error -result {spec: key corners.tt_125.temp: expected a number, got 'hot'}

test spec-16 {corners that are not a dict are refused} -body {
    refused [spec_with corners_odd {dict set spec corners {tt_27 {process tt temp 27 vdd 1.2} tt_m40}}]
} -returnCodes error -result {spec: key corners: expected a dict}

test spec-17 {a kit that is not installed is refused} -body {
    refused [spec_with kit_nokit {dict set spec kit nokit}]
} -returnCodes error -result {spec: key kit: 'nokit' is not installed under PDK_ROOT}

test spec-18 {a corner that the limits file lacks is refused} -body {
    refused [spec_with corner_extra {dict set spec corners tt_85 {process tt temp 85 vdd 1.2}}]
} -returnCodes error -result {spec: key corners.tt_85: trim_osc.limits.toml has no corner tt_85}

test spec-19 {a corner at another temperature than the limits file is refused} -body {
    refused [spec_with corner_hot {dict set spec corners ff_125 temp 120}]
} -returnCodes error -result {spec: key corners.ff_125.temp: 120, but trim_osc.limits.toml has 125}

test spec-20 {a corner at another process than the limits file is refused} -body {
    refused [spec_with corner_process {dict set spec corners ss_27 process ff}]
} -returnCodes error -result {spec: key corners.ss_27.process: ff, but trim_osc.limits.toml has ss}

test spec-21 {an unknown key is refused} -body {
    refused [spec_with unknown {dict set spec colour blue}]
} -returnCodes error -result {spec: key colour: not a key of the specification}

test spec-22 {a resistor corner that the kit lacks is refused} -body {
    refused [spec_with res_corner {dict set spec crossings res {typ bcs hot}}]
} -returnCodes error -result {spec: key crossings.res: 'hot' is not one of typ bcs wcs}

test spec-23 {a sweep length that is not a number is refused} -body {
    refused [spec_with sweep_length {dict set spec sweep sg13_lv_pmos lengths {0.13 long}}]
} -returnCodes error -result {spec: key sweep.sg13_lv_pmos.lengths: expected numbers above 0, got 'long'}

test spec-24 {a refused dict writes nothing} -body {
    set path [spec_with kit_nokit_run {dict set spec kit nokit}]
    set folder [file join $scratch refused_lut]
    file delete -force $folder
    set code [catch {exec {*}$kuntrim characterize -lut $folder $path 2>@1} message]
    list $code [file exists $folder] [string match {*key kit*} $message]
} -result {1 0 1}

test spec-25 {a file that is not a dict is refused} -body {
    set path [file join $scratch odd.tcl]
    set channel [open $path w]
    puts $channel "name trim_osc kit"
    close $channel
    refused $path
} -returnCodes error -match glob -result {spec: * is not a dict of keys and values}

test spec-26 {a limits file with a garbled corner line is refused} -body {
    set path [file join $scratch garbled.limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt_27\"\nprocess tt\nvdd = 1.2\ntemp = 27"
    close $channel
    kuntrim::spec::limits_corners $path
} -returnCodes error -result {garbled.limits.toml:3: unreadable line 'process tt'}

test spec-27 {a design without the flip-flop's sizes is refused} -body {
    refused [spec_with no_tff {dict unset spec design tff}]
} -returnCodes error -result {spec: key design.tff: missing}

test spec-28 {an edge restorer length that is not a number is refused} -body {
    refused [spec_with restore_word {dict set spec design edge_restore limiter_n l long}]
} -returnCodes error -result {spec: key design.edge_restore.limiter_n.l: expected a number, got 'long'}

test spec-29 {a ring clamp without its width is refused} -body {
    refused [spec_with clamp_width {dict unset spec design ring_clamp w}]
} -returnCodes error -result {spec: key design.ring_clamp.w: missing}

test spec-30 {a mirror length that is not a number is refused} -body {
    refused [spec_with mirror_word {dict set spec design reference mirror_lengths {10 15 long}}]
} -returnCodes error -result {spec: key design.reference.mirror_lengths: expected numbers above 0.1, got 'long'}

test spec-31 {a headroom share of the supply just above 1 is refused} -body {
    refused [spec_with share_high {dict set spec design reference headroom_supply 1.01}]
} -returnCodes error -match glob -result {spec: key design.reference.headroom_supply: *1.01*}

test spec-32 {a specification without the headroom limit is refused} -body {
    refused [spec_with no_headroom {dict unset spec design reference headroom_mv}]
} -returnCodes error -result {spec: key design.reference.headroom_mv: missing}

test spec-33 {a specification without the splitter's candidate biases is refused} -body {
    refused [spec_with no_bias {dict unset spec design splitter bias}]
} -returnCodes error -result {spec: key design.splitter.bias: missing}

test spec-34 {a candidate bias that is not a size is refused} -body {
    refused [spec_with bias_word {dict set spec design splitter bias {{w 0.5 l 15} {w wide l 15}}}]
} -returnCodes error -result {spec: key design.splitter.bias.w: expected a number, got 'wide'}

test spec-35 {coarse fingers of one unit are refused} -body {
    refused [spec_with coarse_one {dict set spec design coarse_units 1}]
} -returnCodes error -match glob -result {spec: key design.coarse_units: 1 is outside 2..64}

test spec-36 {a missing dump diode is refused} -body {
    refused [spec_with no_dump {dict unset spec design splitter dump}]
} -returnCodes error -result {spec: key design.splitter.dump: missing}

# numbers are finite and decimal, and a key is given once

# the specification's text with one line replaced, as a file
proc spec_edited {name from to} {
    set text [viewFile trim_osc.tcl [file join $::root spec]]
    set count [regsub -line -- $from $text $to text]
    if {$count != 1} {
        error "the specification has $count lines like '$from'"
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

foreach {number key value} {37 target_hz NaN 38 target_hz 1e400 39 supply Inf 40 supply -Inf} {
    test spec-$number "a $key of $value is refused" -body {
        refused [spec_with ${key}_$number [list dict set spec $key $value]]
    } -returnCodes error -result "spec: key $key: expected a number, got '$value'"
}

test spec-41 {a hexadecimal integer is refused} -body {
    refused [spec_with bits_hex {dict set spec trim_bits 0x7}]
} -returnCodes error -result {spec: key trim_bits: expected an integer, got '0x7'}

test spec-42 {a hexadecimal length is refused} -body {
    refused [spec_with rppd_hex {dict set spec design rppd l 0x241}]
} -returnCodes error -result {spec: key design.rppd.l: expected a number, got '0x241'}

test spec-52 {digits of another script are refused as an integer} -body {
    refused [spec_with bits_arabic [list dict set spec trim_bits \u0667]]
} -returnCodes error -result "spec: key trim_bits: expected an integer, got '\u0667'"

test spec-53 {digits of another script are refused as a number} -body {
    refused [spec_with supply_arabic [list dict set spec supply 1.\u0662]]
} -returnCodes error -result "spec: key supply: expected a number, got '1.\u0662'"

test spec-43 {leading zeros read as decimal, and the dict gives the numbers without them} -body {
    set spec [refused [spec_with zeros {dict set spec design pb_units 025; dict set spec trim_bits 07
        dict set spec design fixed_code 08; dict set spec corners tt_27 temp 027; dict set spec design rho 00.25}]]
    list [dict get $spec design pb_units] [expr {[dict get $spec design pb_units] + 0}] \
        [dict get $spec trim_bits] [dict get $spec design fixed_code] \
        [dict get $spec corners tt_27 temp] [dict get $spec design rho]
} -result {25 25 7 8 27 0.25}

test spec-44 {a key given twice at the top is refused, naming it} -body {
    refused [spec_edited twice_top {^supply .*$} "supply 1.2\nsupply 1.3"]
} -returnCodes error -result {spec: key supply: given twice}

test spec-45 {a second rho in the design is refused, naming it} -body {
    refused [spec_edited twice_rho {^    rho .*$} "    rho 0.25\n    rho 0.3"]
} -returnCodes error -result {spec: key design.rho: given twice}

test spec-46 {a condition given twice in a corner is refused} -body {
    refused [spec_edited twice_temp {^    tt_27 .*$} "    tt_27  {process tt temp 27 temp 25 vdd 1.2}"]
} -returnCodes error -result {spec: key corners.tt_27.temp: given twice}

test spec-47 {a device size given twice in the reference is refused} -body {
    refused [spec_edited twice_tail {^        tail .*$} "        tail {w 2 l 4}\n        tail {w 4 l 4}"]
} -returnCodes error -result {spec: key design.reference.tail: given twice}

test spec-48 {a fixed code just past the trim bits' last code is refused} -body {
    refused [spec_with code_past {dict set spec design fixed_code 128}]
} -returnCodes error -result {spec: key design.fixed_code: 128 is outside 0..127}

test spec-49 {the last code of the trim bits is taken} -body {
    dict get [refused [spec_with code_last {dict set spec design fixed_code 127}]] design fixed_code
} -result 127

test spec-50 {eight trim bits against the seven of the drawn sizes are refused, naming the key} -body {
    exec {*}$kuntrim frequency [spec_with bits_eight {dict set spec trim_bits 8}] tt_27 typ 44
} -returnCodes error -result {kuntrim: spec: key trim_bits: 8, but the drawn sizes switch 7 bits}

test spec-51 {a fixed code of 200 with 7 bits is refused before the spread reads it} -body {
    exec {*}$kuntrim spread [spec_with code_200 {dict set spec design fixed_code 200}]
} -returnCodes error -result {kuntrim: spec: key design.fixed_code: 200 is outside 0..127}

test spec-54 {an unset PDK_ROOT is named, not the kit key} -body {
    exec env -u PDK_ROOT {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ 44
} -returnCodes error -result {kuntrim: PDK_ROOT is not set; it must name the folder that holds the kit 'ihp-sg13g2' of the specification}

test spec-55 {a PDK_ROOT that is no folder is named} -body {
    set path [file join $scratch no_kits]
    exec env PDK_ROOT=$path {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ 44
} -returnCodes error -match glob -result {kuntrim: PDK_ROOT '*/no_kits' is not a folder; *}

test spec-57 {a supply of 5.0 against the typical corner's 1.2 V is refused, naming the key and the rule} -body {
    refused [spec_with supply_five {dict set spec supply 5.0}]
} -returnCodes error -result {spec: key supply: 5.0 V, but the typical corner tt_27 runs at vdd 1.2 V}

test spec-58 {a supply of 1.21 V is refused and 1.20 is taken} -body {
    set caught [catch {refused [spec_with supply_above {dict set spec supply 1.21}]} message]
    list $caught $message [dict get [refused [spec_with supply_zero {dict set spec supply 1.20}]] supply]
} -result {1 {spec: key supply: 1.21 V, but the typical corner tt_27 runs at vdd 1.2 V} 1.20}

test spec-59 {corners without the typical one are refused} -body {
    refused [spec_with no_typical {dict unset spec corners tt_27}]
} -returnCodes error -result {spec: key corners: holds no typical corner, tt at 27 C}

test spec-60 {a multiplier on the unit's size is refused, naming it} -body {
    refused [spec_with unit_m {dict set spec design unit m 2}]
} -returnCodes error -result {spec: key design.unit.m: not a size of a device, which takes w and l alone}

foreach {number path} {
    61 {design stage MPS nf}
    62 {design reference tail m}
    63 {design splitter dump ng}
    64 {design tff logic_p m}
    65 {design ring_clamp m}
} {
    test spec-$number "an extra key in the size [join [lrange $path 0 end-1] .] is refused" -body {
        refused [spec_with extra_$number [list dict set spec {*}$path 2]]
    } -returnCodes error -result "spec: key [join $path .]: not a size of a device, which takes w and l alone"
}

foreach {number path message} {
    66 {design stage MXX} {not a key of design.stage}
    67 {design reference spare} {not a key of design.reference}
    68 {design splitter spare} {not a key of design.splitter}
    69 {design edge_restore spare} {not a key of design.edge_restore}
    70 {design spare} {not a key of design}
    71 {sweep spare} {not a key of sweep}
    72 {sweep sg13_lv_nmos spare} {not a key of sweep.sg13_lv_nmos}
    73 {crossings cap} {not a key of crossings}
} {
    test spec-$number "an unknown key [join $path .] is refused" -body {
        refused [spec_with unknown_$number [list dict set spec {*}$path {w 1 l 1}]]
    } -returnCodes error -result "spec: key [join $path .]: $message"
}

test spec-74 {a resistor section given twice in the crossings is refused} -body {
    refused [spec_with res_twice {dict set spec crossings res {typ typ bcs wcs}}]
} -returnCodes error -result {spec: key crossings.res: 'typ' given twice}

test spec-75 {a swept length given twice is refused, also as another spelling of the number} -body {
    refused [spec_with length_twice {dict set spec sweep sg13_lv_pmos lengths {0.13 0.25 0.250 15}}]
} -returnCodes error -result {spec: key sweep.sg13_lv_pmos.lengths: '0.250' given twice}

test spec-76 {a candidate splitter bias with a multiplier is refused} -body {
    refused [spec_with bias_m {dict set spec design splitter bias {{w 0.5 l 15 m 2}}}]
} -returnCodes error -result {spec: key design.splitter.bias.m: not a size of a device, which takes w and l alone}

# lookup on the committed coarse table

test lookup-1 {a swept point returns the sweep's own value} {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    expr {[kuntrim::lut::value $table 1 0.13 0.5 0.2 id] == 3.260624e-06}
} 1

test lookup-2 {a point between grid points is the bilinear mean of its four neighbours} {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    set corners 0
    foreach vgs {0.5 0.6} {
        foreach vds {0.2 0.3} {
            set corners [expr {$corners + [kuntrim::lut::value $table 1 0.13 $vgs $vds id]}]
        }
    }
    set between [kuntrim::lut::value $table 1 0.13 0.55 0.25 id]
    expr {abs($between / ($corners / 4.0) - 1) < 1e-9}
} 1

test lookup-3 {half way between two swept lengths, ID L is the mean of theirs} {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    set short [kuntrim::lut::value $table 1 0.13 0.6 0.6 id]
    set long [kuntrim::lut::value $table 1 1 0.6 0.6 id]
    set middle [kuntrim::lut::value $table 1 0.565 0.6 0.6 id]
    expr {abs($middle * 0.565 / (0.5 * ($short * 0.13 + $long * 1)) - 1) < 1e-9}
} 1

test lookup-3b {half way between two swept lengths, Cgg / L is the mean of theirs} {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    set short [kuntrim::lut::value $table 1 0.13 0.6 0.6 cgg]
    set long [kuntrim::lut::value $table 1 1 0.6 0.6 cgg]
    set middle [kuntrim::lut::value $table 1 0.565 0.6 0.6 cgg]
    expr {abs($middle / 0.565 / (0.5 * ($short / 0.13 + $long / 1)) - 1) < 1e-9}
} 1

test lookup-4 {a VGS just past the sweep is an error} -body {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    kuntrim::lut::value $table 1 1 1.301 0.6 id
} -returnCodes error -match glob -result {VGS 1.301 V is outside the swept range 0..1.3 V*}

test lookup-5 {a VDS just below zero is an error} -body {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    kuntrim::lut::value $table 1 1 0.6 -0.001 id
} -returnCodes error -match glob -result {VDS -0.001 V is outside the swept range*}

test lookup-6 {a length just past the sweep is an error} -body {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    kuntrim::lut::value $table 1 1.01 0.6 0.6 id
} -returnCodes error -match glob -result {length 1.01 um is outside the swept range 0.13..1 um*}

test lookup-7 {a width that was not swept is an error} -body {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    kuntrim::lut::value $table 2 1 0.6 0.6 id
} -returnCodes error -match glob -result {width 2 um was not swept*}

test lookup-8 {derived quantities follow from the raw ones} {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    set id [kuntrim::lut::value $table 1 1 0.5 0.6 id]
    set gm [kuntrim::lut::value $table 1 1 0.5 0.6 gm]
    expr {[kuntrim::lut::value $table 1 1 0.5 0.6 gmid] == $gm / $id}
} 1

test lookup-9 {the VGS of a gm/ID gives that gm/ID back} {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    set vgs [kuntrim::lut::at_gmid $table 1 1 10 0.6 vgs]
    set gmid [kuntrim::lut::value $table 1 1 $vgs 0.6 gmid]
    list [expr {$vgs > 0.3 && $vgs < 0.7}] [expr {abs($gmid - 10) < 1e-6}]
} {1 1}

test lookup-10 {a gm/ID that the sweep does not reach is an error} -body {
    set table [kuntrim::lut::load_device $lut sg13_lv_nmos tt_27]
    kuntrim::lut::at_gmid $table 1 1 60 0.6 vgs
} -returnCodes error -match glob -result {gm/ID 60 /V is outside the swept range*}

test lookup-11 {kuntrim query prints one value} {
    exec {*}$kuntrim query -lut $lut [file join $cases small_spec.tcl] sg13_lv_nmos tt_27 0.13 0.5 0.2 id
} 3.26062e-06

test lookup-12 {kuntrim query past the range fails} -body {
    exec {*}$kuntrim query -lut $lut [file join $cases small_spec.tcl] sg13_lv_nmos tt_27 0.13 1.4 0.2 id
} -returnCodes error -match glob -result {*outside the swept range*}

test lookup-13 {rppd ohms per square at the corner's temperature} {
    exec {*}$kuntrim query -lut $lut [file join $cases small_spec.tcl] rppd tt_27 bcs rsh
} 228.637

test lookup-14 {rppd at a resistor section that the specification lacks fails, naming its sections} -body {
    exec {*}$kuntrim query -lut $lut [file join $cases small_spec.tcl] rppd tt_27 wcs rsh
} -returnCodes error -result {kuntrim: unknown resistor section 'wcs', the specification has typ bcs}

test lookup-15 {rppd at a section that the table lacks fails} -body {
    kuntrim::lut::rppd_ohms [kuntrim::lut::load_rppd $lut] wcs 27
} -returnCodes error -result {rppd was not swept at res_wcs}

# the swept width nearest a finger width, in both orders of the sweep
foreach {number widths} {1 {0.5 1 2 3} 2 {3 2 1 0.5}} {
    test width-$number "nearest widths with the sweep in the order $widths" {
        lmap w {2.4 2.5 0.6 5} {kuntrim::lut::nearest_width [list widths $widths] $w}
    } {2 3 0.5 3}
}

# command line

test command-1 {an unknown command is refused} -body {
    exec {*}$kuntrim spreads [file join $root spec trim_osc.tcl]
} -returnCodes error -match glob -result {*unknown subcommand "spreads"*}

test command-2 {no command is an error with the usage} -body {
    exec {*}$kuntrim
} -returnCodes error -match glob -result {kuntrim: no command given*usage:*}

test command-3 {--help prints a command's options} {
    string match {*-lut value*} [exec {*}$kuntrim spread --help]
} 1

test command-4 {a missing argument is refused} -body {
    exec {*}$kuntrim ring [file join $root spec trim_osc.tcl]
} -returnCodes error -match glob -result {*usage: kuntrim ring ?options? SPEC CORNER}

# numbers on the command line

foreach {number current} {1 -1 2 1 3 1e-3 4 0} {
    test current-$number "a ring current of $current A is refused in one line" -body {
        set code [catch {exec {*}$kuntrim ring -current $current [file join $root spec trim_osc.tcl] tt_27} message]
        list $code [llength [split $message \n]] [string match "kuntrim: the current $current A is outside the *" $message]
    } -result {1 1 1}
}

test current-5 {a ring current inside the lookup is taken} -body {
    lindex [split [exec {*}$kuntrim ring -current 3.84e-6 [file join $root spec trim_osc.tcl] tt_27] \n] 1
} -match glob -result {f_ring_mhz = *}

foreach {number value} {1 1e400 2 NaN 3 0x10 4 Inf 8 1e1 9 44.0 10 44x} {
    test argument-$number "a code of $value is refused as no decimal integer" -body {
        exec {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ $value
    } -returnCodes error -result "kuntrim: CODE '$value' is not a decimal integer"
}

test argument-11 {a code just past the last is refused as out of range, and the last is taken} -body {
    set caught [catch {exec {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ 128} message]
    list $caught $message \
        [lindex [split [exec {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ 127] \n] 1]
} -match glob -result {1 {kuntrim: CODE '128' is not in 0..127} {code 127 *}}

test argument-12 {a negative code is refused as out of range} -body {
    exec {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ -1
} -returnCodes error -result {kuntrim: CODE '-1' is not in 0..127}

test argument-5 {a code of 010 is code 10} -body {
    lindex [split [exec {*}$kuntrim frequency [file join $root spec trim_osc.tcl] tt_27 typ 010] \n] 1
} -match glob -result {code  10 *}

test argument-6 {a ring current of 1e400 is refused} -body {
    exec {*}$kuntrim ring -current 1e400 [file join $root spec trim_osc.tcl] tt_27
} -returnCodes error -result {kuntrim: -current '1e400' is not a number}

test argument-7 {a job count of 0x2 is refused before anything runs} -body {
    exec {*}$kuntrim characterize -jobs 0x2 -lut [file join $scratch jobs_hex] [file join $cases small_spec.tcl]
} -returnCodes error -result {kuntrim: -jobs must be a whole number of at least 1, not '0x2'}

# damaged tables

proc damaged {name script} {
    set lines [split [string trimright [viewFile sg13_lv_nmos-tt_27.tbl $::lut] \n] \n]
    eval $script
    set folder [file join $::scratch damaged_$name]
    file mkdir $folder
    set channel [open [file join $folder sg13_lv_nmos-tt_27.tbl] w]
    puts $channel [join $lines \n]
    close $channel
    kuntrim::lut::parse_device [file join $folder sg13_lv_nmos-tt_27.tbl]
}

test table-1 {the committed table reads whole} {
    dict get [damaged whole {}] lengths
} {0.13 1}

test table-2 {a table cut short without its end line fails} -body {
    damaged cut {set lines [lrange $lines 0 200]}
} -returnCodes error -match glob -result {*is truncated*}

test table-3 {a table whose rows stop before its end line says fails} -body {
    damaged short {set lines [concat [lrange $lines 0 200] [lrange $lines end end]]}
} -returnCodes error -match glob -result {*is truncated: 189 rows*}

test table-4 {a garbled number fails} -body {
    damaged number {lset lines 50 [string map {e-0 x-0} [lindex $lines 50]]}
} -returnCodes error -match glob -result {*:51: garbled value*}

test table-5 {a row out of its grid place fails} -body {
    damaged order {
        set row [lindex $lines 30]
        lset lines 30 [lindex $lines 31]
        lset lines 31 $row
    }
} -returnCodes error -match glob -result {*:31: row at*}

test table-6 {a table without its columns line fails} -body {
    damaged header {set lines [lsearch -all -inline -not -glob $lines {columns *}]}
} -returnCodes error -match glob -result {*lacks its columns line*}

test table-7 {a missing table names the command that writes it} -body {
    kuntrim::lut::load_device [file join $scratch none] sg13_lv_nmos tt_27
} -returnCodes error -match glob -result {no table *run kuntrim characterize first}

test table-8 {an rppd table cut short fails} -body {
    set lines [split [string trimright [viewFile rppd.tbl $lut] \n] \n]
    set folder [file join $scratch damaged_rppd]
    file mkdir $folder
    set channel [open [file join $folder rppd.tbl] w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    kuntrim::lut::load_rppd $folder
} -returnCodes error -match glob -result {rppd.tbl is truncated*}

test table-9 {an rppd row with a garbled resistance fails} -body {
    set text [string map {2.638472e+05 2.63847x+05} [viewFile rppd.tbl $lut]]
    set folder [file join $scratch garbled_rppd]
    file mkdir $folder
    set channel [open [file join $folder rppd.tbl] w]
    puts -nonewline $channel $text
    close $channel
    kuntrim::lut::load_rppd $folder
} -returnCodes error -match glob -result {rppd.tbl:*: garbled value '2.63847x+05'}

# the mismatch run's figures
proc mismatch_log {sigma count} {
    return "count = $count\nunit_na = 40.9\nunit_sigma_pct = $sigma\ngm_over_id = 11.3\n"
}

test mismatch-figures-1 {a spread just over 0.1 % is read} {
    dict get [kuntrim::characterize::mismatch_figures [mismatch_log 0.1001 40]] unit_sigma_pct
} 0.1001

test mismatch-figures-2 {a spread just under 0.1 % is refused as one repeated draw} -body {
    kuntrim::characterize::mismatch_figures [mismatch_log 0.0999 40]
} -returnCodes error -match glob -result {*repeat one draw*}

test mismatch-figures-3 {one sample is refused} -body {
    kuntrim::characterize::mismatch_figures [mismatch_log 1.1 1]
} -returnCodes error -match glob -result {*drew 1 samples}

test mismatch-figures-4 {a garbled figure is refused} -body {
    kuntrim::characterize::mismatch_figures [mismatch_log 1.1x 40]
} -returnCodes error -result {the log gives unit_sigma_pct as '1.1x', not a number}

# base leg from the spread: records with chosen frequencies

proc records {fast slow args} {
    set list [list \
        [dict create name tt_27/res_typ corner tt_27 res typ f 1.5e6 unit 40e-9 iref 1e-6 share 0.0] \
        [dict create name ff_m40/res_bcs corner ff_m40 res bcs f $fast unit 40e-9 iref 1e-6 share 0.0] \
        [dict create name ss_125/res_wcs corner ss_125 res wcs f $slow unit 40e-9 iref 1e-6 share 0.0]]
    return $list
}

proc loose {} {
    set spec [kuntrim::spec::load [file join $::root spec trim_osc.tcl]]
    dict set spec design supply_target_ua 1000
    dict set spec design overhead_ua 0
    return $spec
}

# the base leg is whole coarse fingers of eight units
test base-1 {a spread just inside the margin of B = 104 gives 104} {
    set spread [expr {231.0 / 104 / 1.15 / 1.15 * (1 - 1e-9)}]
    dict get [kuntrim::spread::decide [loose] [records [expr {1.5e6 * sqrt($spread)}] \
        [expr {1.5e6 / sqrt($spread)}]]] base
} 104

test base-2 {a spread just past the margin of B = 104 gives 96} {
    set spread [expr {231.0 / 104 / 1.15 / 1.15 * (1 + 1e-9)}]
    dict get [kuntrim::spread::decide [loose] [records [expr {1.5e6 * sqrt($spread)}] \
        [expr {1.5e6 / sqrt($spread)}]]] base
} 96

test base-3 {a spread of 2.25 still fits a base of 64} {
    dict get [kuntrim::spread::decide [loose] [records 2.25e6 1.0e6]] base
} 64

test base-4 {a spread above 2.25 is refused, naming the two crossings} -body {
    kuntrim::spread::decide [loose] [records 2.26e6 1.0e6]
} -returnCodes error -match glob -result {the spread 2.260 from ff_m40/res_bcs (2.2600 MHz) to ss_125/res_wcs (1.0000 MHz)*}

test base-5 {the fastest and slowest crossings in the other order} {
    set result [kuntrim::spread::decide [loose] [lreverse [records 1.8e6 1.2e6]]]
    list [dict get $result fast] [dict get $result slow]
} {ff_m40/res_bcs ss_125/res_wcs}

# units scale to 30 nA, so IDAC at the highest code alone is 6.21 uA at B = 80
proc supply_held {target} {
    set spec [loose]
    dict set spec design supply_target_ua $target
    set result [kuntrim::spread::decide $spec [lmap record [records 1.8e6 1.2e6] {
        dict set record iref 0.0
    }]]
    list [dict get $result base] [dict get $result largest_by_margin] [format %.3f [dict get $result supply_ua]]
}

test base-6 {a supply target just above B = 80's supply holds the base at 80} {
    supply_held 6.211
} {80 128 6.210}

test base-7 {a supply target just below B = 80's supply holds the base at 72} {
    supply_held 6.209
} {72 128 5.970}

# the code is a whole number, so the two margins differ by up to half a step
test base-9 {the typical code sets equal margins whose product holds 1.15 squared} {
    set result [kuntrim::spread::decide [loose] [records 1.8e6 1.2e6]]
    set low [dict get $result margin_low_pct]
    set high [dict get $result margin_high_pct]
    list [expr {abs($low - $high) < 1.0}] [expr {(1 + $low / 100) * (1 + $high / 100) >= 1.15 * 1.15 - 1e-9}]
} {1 1}

test base-8 {a crossing named twice is refused} -body {
    kuntrim::spread::decide [loose] [concat [records 1.8e6 1.2e6] [lrange [records 1.8e6 1.2e6] 0 0]]
} -returnCodes error -match glob -result {crossing tt_27/res_typ appears twice}

file delete -force $scratch
cleanupTests
