package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set lut [file join $root build lut]
set spec_path [file join $root spec trim_osc.tcl]
lappend auto_path [file join $root kuntrim lib]

# model sections and temperatures of the corners compared here
set sections {tt_27 {mos_tt 27} ss_m40 {mos_ss -40}}

proc lookup {device corner w l vgs vds quantity} {
    package require kuntrim
    set table [kuntrim::lut::load_device $::lut $device $corner]
    return [kuntrim::lut::value $table $w $l $vgs $vds $quantity]
}

# one deck in a folder of its own under build/tests, its printed figures back
proc direct_op {name deck names} {
    package require kuntrim
    return [kuntrim::ngspice::run_one [file join $::root build tests compare_$name] ihp-sg13g2 $name $deck $names]
}

# id and gm of one transistor; a PMOS sits with source and bulk at 0
proc device_op {name device corner w l vgs vds} {
    lassign [dict get $::sections $corner] section temp
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set deck "* $device at $corner, direct operating point\n"
    append deck ".lib cornerMOSlv.lib $section\n"
    append deck ".temp $temp\n"
    append deck "vg g 0 [expr {$sign * $vgs}]\n"
    append deck "vd d 0 [expr {$sign * $vds}]\n"
    append deck "x1 d g 0 0 $device w=${w}u l=${l}u ng=1 m=1\n"
    append deck ".control\nop\n"
    append deck "let id = abs(@n.x1.n$device\[ids\])\n"
    append deck "let gm = abs(@n.x1.n$device\[gm\])\n"
    append deck "print id gm\n.endc\n.end\n"
    return [direct_op $name $deck {id gm}]
}

# difference of the lookup from the direct figure in %, printed for the record
proc difference {label lookup direct} {
    if {$direct == 0} {
        error "$label: the direct figure is zero"
    }
    set percent [expr {100.0 * ($lookup - $direct) / $direct}]
    puts [format "compare: %-44s lookup %.6e  direct %.6e  difference %+.4f %%" \
        $label $lookup $direct $percent]
    return $percent
}

proc agree {label lookup direct bound} {
    set percent [difference $label $lookup $direct]
    if {abs($percent) > $bound} {
        return "$label: lookup $lookup against direct $direct, [format %+.3f $percent] % beyond $bound %"
    }
    return ""
}

# figures of the direct runs, each deck run once
proc figure {name quantity args} {
    if {![info exists ::compare_runs($name)]} {
        set ::compare_runs($name) [device_op $name {*}$args]
    }
    return [dict get $::compare_runs($name) $quantity]
}

proc missing_tables {} {
    lmap name {sg13_lv_nmos-tt_27.tbl sg13_lv_nmos-ss_m40.tbl sg13_lv_pmos-tt_27.tbl rppd.tbl} {
        if {[file isfile [file join $::lut $name]]} continue
        set name
    }
}

test compare-tables {the lookup tables are there} -body {
    set missing [missing_tables]
    if {[llength $missing]} {
        error "no [join $missing {, }] in $lut; run make lut"
    }
} -result {}

# a swept point, where the table holds the run's figure to 7 digits

set nmos {sg13_lv_nmos tt_27 1 1 0.6 0.6}

test compare-nmos-1 {sg13_lv_nmos 1/1 at tt_27, VGS 0.6 VDS 0.6: id within 0.5 %} -body {
    agree "nmos tt_27 1/1 vgs 0.6 vds 0.6 id" [lookup {*}$nmos id] [figure nmos_tt_27 id {*}$nmos] 0.5
} -result {}

test compare-nmos-2 {sg13_lv_nmos 1/1 at tt_27, VGS 0.6 VDS 0.6: gm within 0.5 %} -body {
    agree "nmos tt_27 1/1 vgs 0.6 vds 0.6 gm" [lookup {*}$nmos gm] [figure nmos_tt_27 gm {*}$nmos] 0.5
} -result {}

set cold {sg13_lv_nmos ss_m40 1 1 0.8 0.3}

test compare-nmos-3 {sg13_lv_nmos 1/1 at ss_m40, VGS 0.8 VDS 0.3: id within 0.5 %} -body {
    agree "nmos ss_m40 1/1 vgs 0.8 vds 0.3 id" [lookup {*}$cold id] [figure nmos_ss_m40 id {*}$cold] 0.5
} -result {}

test compare-nmos-4 {sg13_lv_nmos 1/1 at ss_m40, VGS 0.8 VDS 0.3: gm within 0.5 %} -body {
    agree "nmos ss_m40 1/1 vgs 0.8 vds 0.3 gm" [lookup {*}$cold gm] [figure nmos_ss_m40 gm {*}$cold] 0.5
} -result {}

test compare-nmos-5 {a lookup with VGS and VDS swapped misses the run by more than ten times the bound} -body {
    set percent [difference "nmos ss_m40 1/1 swapped (vgs 0.3 vds 0.8) id" \
        [lookup sg13_lv_nmos ss_m40 1 1 0.3 0.8 id] [figure nmos_ss_m40 id {*}$cold]]
    expr {abs($percent) > 5}
} -result 1

set unit {sg13_lv_pmos tt_27 0.5 15 0.5 0.7}

test compare-pmos-1 {sg13_lv_pmos 0.5/15 at tt_27, VSG 0.5 VSD 0.7: id within 0.5 %} -body {
    agree "pmos tt_27 0.5/15 vsg 0.5 vsd 0.7 id" [lookup {*}$unit id] [figure pmos_tt_27 id {*}$unit] 0.5
} -result {}

test compare-pmos-2 {sg13_lv_pmos 0.5/15 at tt_27, VSG 0.5 VSD 0.7: gm within 0.5 %} -body {
    agree "pmos tt_27 0.5/15 vsg 0.5 vsd 0.7 gm" [lookup {*}$unit gm] [figure pmos_tt_27 gm {*}$unit] 0.5
} -result {}

# between grid points, where the table is interpolated in VGS and VDS

set between {sg13_lv_nmos tt_27 1 1 0.6125 0.625}

test compare-between {sg13_lv_nmos 1/1 at tt_27, VGS 0.6125 VDS 0.625: id within 3 %} -body {
    agree "nmos tt_27 1/1 vgs 0.6125 vds 0.625 id" [lookup {*}$between id] \
        [figure nmos_between id {*}$between] 3
} -result {}

# between swept lengths, where ID L is interpolated in L; short lengths sit
# where halo implants keep ID nearly flat in L, so their bound is wider

set length_long {sg13_lv_nmos tt_27 1 1.4 0.5 0.6}
set length_short {sg13_lv_nmos tt_27 1 0.4 0.5 0.6}

test compare-length-1 {sg13_lv_nmos 1/1.4 at tt_27, between 1 and 1.8 um: id within 3 %} -body {
    agree "nmos tt_27 1/1.4 vgs 0.5 vds 0.6 id" [lookup {*}$length_long id] \
        [figure nmos_length_long id {*}$length_long] 3
} -result {}

test compare-length-2 {sg13_lv_nmos 1/0.4 at tt_27, between 0.25 and 0.5 um: id within 10 %} -body {
    agree "nmos tt_27 1/0.4 vgs 0.5 vds 0.6 id" [lookup {*}$length_short id] \
        [figure nmos_length_short id {*}$length_short] 10
} -result {}

# rppd at its design size and 0.3 V, ohms per square

test compare-rppd {rppd at ff_125 with res_wcs: ohms per square within 0.1 %} -body {
    package require kuntrim
    set spec [kuntrim::spec::load $spec_path]
    set w [dict get $spec design rppd w]
    set l [dict get $spec design rppd l]
    set volts [expr {[dict get $spec design rho] * [dict get $spec supply]}]
    set deck "* rppd at res_wcs and 125 C, direct operating point\n"
    append deck ".lib cornerRES.lib res_wcs\n.temp 125\n"
    append deck "vr p 0 $volts\n"
    append deck "xr p 0 0 rppd w=${w}e-6 l=${l}e-6\n"
    append deck ".control\nop\n"
    append deck "let rsh = $volts / abs(i(vr)) * $w / $l\n"
    append deck "print rsh\n.endc\n.end\n"
    set direct [dict get [direct_op rppd_wcs_125 $deck rsh] rsh]
    agree "rppd ff_125 wcs rsh" [kuntrim::lut::rppd $spec $lut ff_125 wcs rsh] $direct 0.1
} -result {}

foreach name {nmos_tt_27 nmos_ss_m40 pmos_tt_27 nmos_between nmos_length_long nmos_length_short rppd_wcs_125} {
    file delete -force [file join $root build tests compare_$name]
}

cleanupTests
