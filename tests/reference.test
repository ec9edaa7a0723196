package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases reference]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests reference]
file delete -force $scratch
file mkdir $scratch

proc fixture {name} {
    viewFile $name $::cases
}

# signoff's header of a corner with the kit path of this machine
proc header_text {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set text [viewFile reference_header_$corner.spice $::fixtures]
    set count [regsub -all {/\S+(/ihp-sg13g2/libs\.tech/)} $text "$::env(PDK_ROOT)\\1" text]
    if {$count == 0} {
        error "the header of $corner names no kit path"
    }
    return $text\n
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# the log text with one printed value replaced
proc with_value {text name value} {
    set count [regsub -line "^$name = \\S+$" $text "$name = $value" text]
    if {$count != 1} {
        error "the log prints $name $count times"
    }
    return $text
}

proc without_line {text name} {
    set count [regsub -line "^$name = \\S+\n" $text "" text]
    if {$count != 1} {
        error "the log prints $name $count times"
    }
    return $text
}

proc op_values {text} {
    kuntrim::ngspice::read_log $text [kuntrim::reference::op_names]
}

proc netlists {} {
    set folder [file join $::root build netlist]
    set paths {}
    foreach cell {bias_ref dac} {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "no $path; run make netlist"
        }
        lappend paths $path
    }
    return $paths
}

proc base_units {} {
    dict get [kuntrim::size::load [file join $::root sizes trim_osc.tcl]] base_units
}

# a waveform from 0 until EN, then an approach to final with a time constant,
# written as the bench's transient data with IDAC beside it
proc waveform {tau final {wobble 0.0}} {
    set lines {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 10e-9}]
        set v 0.0
        if {$t > 2e-6} {
            set v [expr {$final * (1.0 - exp(-($t - 2e-6) / $tau)) + $wobble * sin($t * 2e7)}]
        }
        lappend lines [format " %.10e %.10e %.10e %.10e" $t $v $t [expr {$v * 1e-5}]]
    }
    return [join $lines \n]\n
}

# header copy

test header-1 {a header with no cornerRES line is refused} -body {
    set text [regsub -line {^.*cornerRES\.lib.*\n} [header_text tt_27] ""]
    kuntrim::header::with_res $text bcs
} -returnCodes error -result {the header has no .lib line of cornerRES.lib}

test header-2 {a header with two cornerRES lines is refused} -body {
    set text [header_text tt_27]
    regexp -line {^.*cornerRES\.lib.*$} $text line
    kuntrim::header::with_res $text\n$line\n bcs
} -returnCodes error -result {the header has 2 .lib lines of cornerRES.lib, not one}

test header-3 {an unknown section is refused} -body {
    kuntrim::header::with_res [header_text tt_27] nokit
} -returnCodes error -result {resistor section 'nokit' is not one of typ, bcs, wcs}

test header-4 {the copy changes the one line and keeps the mismatch sections} -body {
    set text [header_text tt_27]
    set copy [kuntrim::header::with_res $text wcs]
    set mismatch [kuntrim::header::with_res [string map {res_typ res_typ_mismatch} $text] bcs]
    list [kuntrim::header::section $copy] [regexp {cornerRES\.lib res_bcs_mismatch\n} $mismatch] \
        [string equal [regsub {res_wcs} $copy res_typ] $text]
} -result {wcs 1 1}

# 0.3 V across rppd of 0.5 um by 577 um at 27 C, through the copy
proc rppd_current {res} {
    set header [write header_$res.spice [kuntrim::header::with_res [header_text tt_27] $res]]
    set deck "* rppd at one point, res_$res\n.include $header\n"
    append deck "vr r 0 0.3\nxr r 0 0 rppd w=0.5u l=577u\n"
    append deck ".control\nop\nlet iref = -i(vr)\nprint iref\n.endc\n.end\n"
    set folder [file join $::scratch rppd_$res]
    set current [dict get [kuntrim::ngspice::run_one $folder ihp-sg13g2 rppd $deck iref] iref]
    file delete -force $folder
    return $current
}

foreach {res expected} {typ 1.023 bcs 1.137} {
    test header-rppd-$res "the copy at res_$res gives $expected uA within 0.2 %" -body {
        set current [rppd_current $res]
        set error [expr {($current * 1e6 / $expected - 1.0) * 100.0}]
        expr {abs($error) < 0.2 ? "" : [format "%.5g A, %+.3f %%" $current $error]}
    } -result {}
}

# parsing of the bench's logs

test parse-1 {the operating point of tt_27 reads back} -body {
    set figures [kuntrim::reference::op_figures [op_values [fixture op_run.txt]] 64]
    list [format %.2f [dict get $figures base_units]] [format %.1f [dict get $figures idac_units_127]] \
        [format %.1f [dict get $figures idac_units_0]]
} -result {64.00 191.0 64.0}

# IDAC at code 0 set to 64 x 1.0101 mean steps of the fixture, whose own
# step then shrinks with it: idac_0 = 64.6464 idac_127 / (127 + 64.6464)
test parse-2 {a base leg just past 1 % of B gives a figure past the limit} -body {
    set text [fixture op_run.txt]
    set top [dict get [op_values $text] idac_127]
    set values [op_values [with_value $text idac_0 [format %.10e [expr {64 * 1.0101 * $top / (127 + 64 * 1.0101)}]]]]
    set error [dict get [kuntrim::reference::op_figures $values 64] base_error_pct]
    expr {$error > 1.0 && $error < 1.02}
} -result 1

test parse-3 {a missing measurement fails} -body {
    op_values [without_line [fixture op_run.txt] idac_0]
} -returnCodes error -result {the log lacks idac_0}

test parse-4 {a garbled number fails} -body {
    op_values [with_value [fixture op_run.txt] iref 1.0229e-0x6]
} -returnCodes error -result {the log gives iref as '1.0229e-0x6', not a number}

test parse-5 {a failed run fails} -body {
    op_values "[fixture op_run.txt]\ndoAnalyses: iteration limit reached\nop simulation(s) aborted\n"
} -returnCodes error -match glob -result {ngspice: *}

test parse-6 {a failed measure fails} -body {
    kuntrim::ngspice::read_log "[fixture ac_input_run.txt]\n meas ac unity when loop_db=0 cross=last failed!\n" unity_hz
} -returnCodes error -result {ngspice: meas ac unity when loop_db=0 cross=last failed!}

test parse-7 {a current of the wrong sign fails} -body {
    kuntrim::reference::op_figures [op_values [with_value [fixture op_run.txt] tail -2.1e-07]] 64
} -returnCodes error -result {the current tail of xref.xmtail is -2.1e-07 A, not positive}

test parse-8 {a deck that ngspice cannot read fails the run} -body {
    set folder [file join $scratch broken]
    file mkdir $folder
    kuntrim::ngspice::run $folder broken "* broken\n.include [file join $folder none.spice]\n.end\n" iref
} -returnCodes error -match glob -result {*broken.sp*}

# headroom of the OTA's devices, from the operating point of tt_27

proc least {text} {
    kuntrim::circuit::least_headroom [op_values $text] headroom
}

test headroom-1 {the least headroom of the fixture is its smallest printed vsat} -body {
    set text [fixture op_run.txt]
    set smallest ""
    foreach line [split $text \n] {
        if {[regexp {^headroom_(\w+) = (\S+)$} $line -> device value]
                && ($smallest eq "" || $value < [lindex $smallest 1])} {
            set smallest [list X[string toupper $device] $value]
        }
    }
    lassign [least $text] device margin
    list [expr {$device eq [lindex $smallest 0]}] [expr {abs($margin - [lindex $smallest 1] * 1e3) < 1e-9}]
} -result {1 1}

test headroom-2 {a mirror output 0.1 mV past 50 mV gives a figure past the limit} -body {
    lassign [least [with_value [fixture op_run.txt] headroom_mlo 4.99e-02]] device margin
    list $device [format %.1f $margin]
} -result {XMLO 49.9}

test headroom-3 {and 0.1 mV inside it a figure inside} -body {
    lassign [least [with_value [fixture op_run.txt] headroom_mlo 5.01e-02]] device margin
    list $device [format %.1f $margin]
} -result {XMLO 50.1}

test headroom-4 {the lesser of two low devices, the diode lower} -body {
    set text [with_value [fixture op_run.txt] headroom_mld 5.5e-02]
    least [with_value $text headroom_mlo 6.0e-02]
} -result {XMLD 55.0}

test headroom-5 {the lesser of two low devices, the output lower} -body {
    set text [with_value [fixture op_run.txt] headroom_mld 6.0e-02]
    least [with_value $text headroom_mlo 5.5e-02]
} -result {XMLO 55.0}

test headroom-6 {a missing device fails} -body {
    least [without_line [fixture op_run.txt] headroom_mgain]
} -returnCodes error -result {the log lacks headroom_mgain}

test headroom-7 {a garbled margin fails} -body {
    least [with_value [fixture op_run.txt] headroom_mtail 1.7x-01]
} -returnCodes error -result {the log gives headroom_mtail as '1.7x-01', not a number}

test headroom-8 {the least section, lowest first and lowest last} -body {
    list [kuntrim::reference::headroom_figures {typ {XMLO 52.0} bcs {XMLD 61.0} wcs {XMTAIL 70.0}}] \
        [kuntrim::reference::headroom_figures {typ {XMLO 70.0} bcs {XMLD 61.0} wcs {XMTAIL 52.0}}]
} -result {{{headroom_mv 52.0} {the least headroom is XMLO's, 52.0 mV at res_typ}}\
    {{headroom_mv 52.0} {the least headroom is XMTAIL's, 52.0 mV at res_wcs}}}

test headroom-9 {a section without its operating point fails} -body {
    kuntrim::reference::headroom_figures {typ {XMLO 52.0} wcs {XMTAIL 70.0}}
} -returnCodes error -result {no headroom at res_bcs}

test headroom-10 {the iref decks of the other sections print the headroom too} -body {
    set values [kuntrim::ngspice::read_log [fixture iref_bcs_run.txt] \
        [concat iref [kuntrim::reference::all_headroom_names]]]
    lindex [kuntrim::reference::least_all_headroom $values] 0
} -match glob -result {X*}

# vsat read a second way: VDS from the node voltages less the model's vdss
test headroom-hand {the margins of XMLO, XMTAIL and the splitter's XMCS at tt_27 are their node voltages less vdss} -body {
    set header [write header_hand_tt_27.spice [header_text tt_27]]
    set deck "* headroom read two ways\n"
    append deck [kuntrim::circuit::includes $header [netlists]]
    append deck [kuntrim::circuit::bias 127 "{vdd}"]
    append deck ".control\nop\n"
    append deck "let vsat_lo = @n.xref.xmlo.nsg13_lv_nmos\[vsat\]\nlet vdss_lo = @n.xref.xmlo.nsg13_lv_nmos\[vdss\]\n"
    append deck "let vsat_tail = @n.xref.xmtail.nsg13_lv_pmos\[vsat\]\nlet vdss_tail = @n.xref.xmtail.nsg13_lv_pmos\[vdss\]\n"
    append deck "let vsat_cs = @n.xdac.xmcs.nsg13_lv_pmos\[vsat\]\nlet vdss_cs = @n.xdac.xmcs.nsg13_lv_pmos\[vdss\]\n"
    append deck "let node_x = v(xref.x)\nlet across_tail = v(vdd) - v(xref.tail)\nlet across_cs = v(vdd) - v(xdac.sp)\n"
    append deck "print vsat_lo vdss_lo vsat_tail vdss_tail vsat_cs vdss_cs node_x across_tail across_cs\n.endc\n.end\n"
    set folder [file join $scratch headroom_hand]
    set op [kuntrim::ngspice::run_one $folder ihp-sg13g2 hand $deck \
        {vsat_lo vdss_lo vsat_tail vdss_tail vsat_cs vdss_cs node_x across_tail across_cs}]
    file delete -force $folder
    dict with op {}
    set misses {}
    foreach {name vsat by_nodes} [list XMLO $vsat_lo [expr {$node_x - $vdss_lo}] \
            XMTAIL $vsat_tail [expr {$across_tail - $vdss_tail}] XMCS $vsat_cs [expr {$across_cs - $vdss_cs}]] {
        if {abs($vsat - $by_nodes) > 1e-4} {
            lappend misses [format "%s vsat %.5f V, nodes less vdss %.5f V" $name $vsat $by_nodes]
        }
    }
    join $misses {; }
} -result {}

# IDAC against B + n of the delay equations

set codes {0 7 8 15 16 31 32 63 64 127}

proc measured {changes} {
    set values {}
    foreach code $::codes {
        dict set values idac_units_$code [expr {64.0 + $code}]
    }
    return [dict merge $values $changes]
}

test idac-1 {the largest IDAC error, largest first and largest last} -body {
    set predicted [dict create {*}[concat {*}[lmap code $codes {list $code [expr {64.0 + $code}]}]]]
    set found {}
    foreach measured [list [measured {idac_units_0 64.3 idac_units_63 127.1 idac_units_127 191.2}] \
            [measured {idac_units_0 64.1 idac_units_63 127.0 idac_units_127 190.7}]] {
        lassign [kuntrim::reference::idac_figures $measured $predicted] figures code
        lappend found $code [format %.3f [dict get $figures idac_error_units]]
    }
    return $found
} -result {0 0.300 127 0.300}

test idac-2 {a code without its measurement fails} -body {
    kuntrim::reference::idac_figures [dict remove [measured {}] idac_units_64] \
        [dict create {*}[concat {*}[lmap code $codes {list $code [expr {64.0 + $code}]}]]]
} -returnCodes error -result {no measured and predicted IDAC at code 64}

test idac-3 {the fixture's IDAC lies within 0.1 units of B + n on the drawn sizes at tt_27} -body {
    set figures [kuntrim::reference::op_figures [op_values [fixture op_run.txt]] [base_units]]
    set misses {}
    foreach code $codes {
        set error [expr {[dict get $figures idac_units_$code] - ([base_units] + $code)}]
        if {abs($error) > 0.1} {
            lappend misses [format "code %d %+.3f units" $code $error]
        }
    }
    join $misses {; }
} -result {}

# carries into the coarse bits

# the values printed at code 7, 8, 15, 16, 63 and 64 with the rest at the
# fixture's, in A
proc with_idac {changes} {
    set text [fixture op_run.txt]
    dict for {code value} $changes {
        set text [with_value $text idac_$code [format %.10e $value]]
    }
    kuntrim::reference::op_figures [op_values $text] 64
}

# Worked out from op_run.txt: (8.1586460137 - 2.7336849096) uA / 127 is a mean
# step of 0.0427162 uA, and the steps into codes 8, 16, 32 and 64 are
# 0.0453045, 0.0452850, 0.0452465 and 0.0451091 uA, or 1.06059, 1.06013,
# 1.05923 and 1.05602 steps.
test carry-hand {the least carry of the fixture against the steps worked out above} -body {
    set figures [kuntrim::reference::op_figures [op_values [fixture op_run.txt]] 64]
    list [format %.4f [dict get $figures carry_units]] [dict get $figures carry_code]
} -result {1.0560 64}

test carry-1 {the least carry, into code 8 lowest and into code 64 lowest} -body {
    set unit 0.04271622917e-6
    set low [with_idac [list 8 [expr {3.0301517272e-6 + 0.5 * $unit}]]]
    set high [with_idac [list 64 [expr {5.4228818404e-6 + 0.4 * $unit}]]]
    list [dict get $low carry_code] [format %.3f [dict get $low carry_units]] \
        [dict get $high carry_code] [format %.3f [dict get $high carry_units]]
} -result {8 0.500 64 0.400}

test carry-2 {a carry that falls gives a negative figure, not a refusal} -body {
    set figures [with_idac {64 5.40e-06}]
    list [dict get $figures carry_code] [expr {[dict get $figures carry_units] < 0}]
} -result {64 1}

test carry-3 {an IDAC that does not rise from code 0 to code 127 is refused} -body {
    with_idac {0 8.2e-06}
} -returnCodes error -match glob -result {IDAC does not rise from code 0 to code 127*}

test carry-4 {a missing carry code fails} -body {
    op_values [without_line [fixture op_run.txt] idac_15]
} -returnCodes error -result {the log lacks idac_15}

# IREF of the operating points at the codes

proc iref_scaled {code share} {
    set text [fixture op_run.txt]
    set value [dict get [op_values $text] iref_$code]
    op_values [with_value $text iref_$code [format %.10e [expr {$value * (1 + $share)}]]]
}

test iref-agree-1 {an IREF 0.06 % high at code 31 fails, naming both codes} -body {
    kuntrim::reference::op_figures [iref_scaled 31 0.0006] 64
} -returnCodes error -match glob -result {IREF differs by 0.060 % between code * and code 31, more than 0.05 %}

test iref-agree-2 {and 0.06 % low at code 32, the other order} -body {
    kuntrim::reference::op_figures [iref_scaled 32 -0.0006] 64
} -returnCodes error -match glob -result {IREF differs by 0.060 % between code 32 and code *, more than 0.05 %}

test iref-agree-3 {an IREF 0.04 % off passes} -body {
    dict get [kuntrim::reference::op_figures [iref_scaled 31 0.0004] 64] carry_code
} -result 64

test iref-agree-4 {a missing IREF of a code fails} -body {
    op_values [without_line [fixture op_run.txt] iref_32]
} -returnCodes error -result {the log lacks iref_32}

test iref-agree-5 {the operating point deck shunts every node and reads IREF at each code} -body {
    set deck [kuntrim::reference::op_deck header.spice {bias_ref.spice dac.spice}]
    list [regexp -line {^\.option rshunt=1e13$} $deck] [regexp -all -line {^print idac_\d+ iref_\d+$} $deck]
} -result {1 9}

# headroom of the splitter

proc dac_least {text code} {
    kuntrim::circuit::least_dac_headroom [op_values $text] dac_$code
}

test dac-headroom-1 {the splitter's least headroom at code 127, the coarse finger lower} -body {
    dac_least [with_value [fixture op_run.txt] dac_127_xmcs 4.99e-02] 127
} -result {XMCS 49.9}

test dac-headroom-2 {and the unit finger on the dump's side lower} -body {
    set text [with_value [fixture op_run.txt] dac_127_xmcs 6.0e-02]
    dac_least [with_value $text dac_127_xf3 5.01e-02] 127
} -result {XF3 50.1}

test dac-headroom-3 {a missing or garbled margin fails} -body {
    list [catch {dac_least [without_line [fixture op_run.txt] dac_0_xf0] 0} one] $one \
        [catch {dac_least [with_value [fixture op_run.txt] dac_0_xf0 3.7x-01] 0} two] $two
} -result {1 {the log lacks dac_0_xf0} 1 {the log gives dac_0_xf0 as '3.7x-01', not a number}}

test dac-headroom-4 {the least of the OTA and both codes, the splitter lower and the OTA lower} -body {
    set text [with_value [fixture op_run.txt] dac_0_xf0 5.2e-02]
    set one [kuntrim::reference::least_all_headroom [op_values $text]]
    set text [with_value $text headroom_mlo 5.1e-02]
    set two [kuntrim::reference::least_all_headroom [op_values $text]]
    list [lindex $one 0] [format %.1f [lindex $one 1]] [lindex $two 0] [format %.1f [lindex $two 1]]
} -result {{XF0 at code 0} 52.0 XMLO 51.0}

# the worst of three sections, a log just past the limit

proc section_logs {typ bcs wcs} {
    set measured {}
    foreach {section name value} [list typ op_run.txt $typ bcs iref_bcs_run.txt $bcs wcs iref_wcs_run.txt $wcs] {
        set text [with_value [fixture $name] iref [format %.10e $value]]
        dict set measured $section [dict get [kuntrim::ngspice::read_log $text iref] iref]
    }
    return $measured
}

set predicted {typ 1.0e-6 bcs 1.1e-6 wcs 0.9e-6}

test prediction-1 {an IREF 5.01 % off its prediction gives an error past 5 %} -body {
    set measured [section_logs 1.0e-6 [expr {1.1e-6 * 1.0501}] 0.9e-6]
    lassign [kuntrim::reference::prediction_figures typ $measured $predicted] figures section
    list $section [expr {[dict get $figures iref_error_pct] > 5.0}]
} -result {bcs 1}

test prediction-2 {the worst section is found when it comes first} -body {
    set measured [section_logs [expr {1.0e-6 * 0.97}] [expr {1.1e-6 * 1.01}] [expr {0.9e-6 * 1.02}]]
    lassign [kuntrim::reference::prediction_figures typ $measured $predicted] figures section
    list $section [format %.2f [dict get $figures iref_error_pct]]
} -result {typ 3.00}

test prediction-3 {the worst section is found when it comes last} -body {
    set measured [section_logs [expr {1.0e-6 * 1.01}] [expr {1.1e-6 * 0.98}] [expr {0.9e-6 * 1.03}]]
    lassign [kuntrim::reference::prediction_figures typ $measured $predicted] figures section
    list $section [format %.2f [dict get $figures iref_error_pct]]
} -result {wcs 3.00}

test prediction-4 {a missing lookup table fails the prediction} -body {
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    kuntrim::delay::model $spec [file join $scratch no_lut] tt_27 typ
} -returnCodes error -match glob -result {no table *}

test loop-1 {a phase margin just under 60 degrees gives a figure under the limit} -body {
    set text [with_value [fixture ac_input_run.txt] phase_margin 5.99e+01]
    set values [kuntrim::ngspice::read_log $text {loop_gain_db unity_hz phase_margin}]
    set figures [kuntrim::reference::loop_figures $values input]
    dict set figures follower_margin_deg 75.0
    dict get [lindex [kuntrim::reference::margin_figures $figures] 0] phase_margin_deg
} -result 5.99e+01

test loop-2 {the loop gain of tt_27 reads back in its units} -body {
    set values [kuntrim::ngspice::read_log [fixture ac_input_run.txt] {loop_gain_db unity_hz phase_margin}]
    set figures [kuntrim::reference::loop_figures $values input]
    list [format %.2f [dict get $figures input_margin_deg]] [format %.3f [dict get $figures unity_gain_mhz]] \
        [format %.1f [dict get $figures loop_gain_db]]
} -result {99.72 0.422 69.5}

test loop-3 {the lesser margin is taken when the follower's opening has it} -body {
    kuntrim::reference::margin_figures {input_margin_deg 81.6 follower_margin_deg -36.2}
} -result {{phase_margin_deg -36.2} follower}

test loop-4 {the lesser margin is taken when the input's opening has it} -body {
    kuntrim::reference::margin_figures {input_margin_deg 59.9 follower_margin_deg 76.0}
} -result {{phase_margin_deg 59.9} input}

test loop-6 {the least margin of the other sections is taken, at the front and at the back} -body {
    list [kuntrim::reference::margin_figures {input_margin_deg 66.5 follower_margin_deg 67.3} \
            {{input bcs} 59.9 {follower bcs} 61.0 {input wcs} 70.1 {follower wcs} 71.0}] \
        [kuntrim::reference::margin_figures {input_margin_deg 66.5 follower_margin_deg 67.3} \
            {{input bcs} 70.1 {follower bcs} 71.0 {input wcs} 61.0 {follower wcs} 59.9}]
} -result {{{phase_margin_deg 59.9} {input bcs}} {{phase_margin_deg 59.9} {follower wcs}}}

test loop-5 {a bench without the follower's opening fails} -body {
    kuntrim::reference::margin_figures {input_margin_deg 81.6}
} -returnCodes error -result {the bench has no margin at the follower opening}

# settling, with the limit of the settling row

proc row_max {name} {
    set text [viewFile trim_osc.toml [file join $::root signoff]]
    if {![regexp "name = \"$name\"\[^\\\[\]*\nmax = (\\S+)" $text -> max]} {
        error "signoff/trim_osc.toml has no max of $name"
    }
    return $max
}

test settle-1 {a VR that enters the band 0.01 us past the limit gives a settling time past it} -body {
    set limit [row_max reference_settling]
    set tau [expr {($limit + 0.01) * 1e-6 / log(100.0)}]
    lassign [kuntrim::reference::settle_figures [waveform $tau 0.3]] figures notes
    set settle [dict get $figures settle_us]
    list [expr {$settle > $limit}] [expr {$settle < $limit + 0.02}] $notes
} -result {1 1 {}}

test settle-2 {a VR that oscillates gives no settling time} -body {
    lassign [kuntrim::reference::settle_figures [waveform 1e-6 0.3 0.05]] figures notes
    list [dict get $figures settle_us] [dict get $figures settle_idac_us] [llength $notes]
} -result {nan nan 2}

test settle-3 {garbled transient data fails} -body {
    kuntrim::reference::settle_figures "[waveform 1e-6 0.3] 3.0e-05 0.3 3.0e-05\n"
} -returnCodes error -result {line 3002 of the transient data has 3 fields, not 4}

# the loop break lives in the copy only

test open-1 {the copy opens the gate of XMINF and changes nothing else} -body {
    set text [join [lmap path [netlists] {viewFile [file tail $path] [file dirname $path]}] \n]
    set copy [kuntrim::reference::open_netlist $text input]
    set added {}
    set removed {}
    foreach line [split $copy \n] {
        if {$line ni [split $text \n]} {
            lappend added $line
        }
    }
    foreach line [split $text \n] {
        if {$line ni [split $copy \n]} {
            lappend removed [lindex $line 0]
        }
    }
    list [lmap line $added {lrange $line 0 3}] $removed
} -result {{{XMINF D1 VLOOP TAIL} {LBREAK VR VLOOP 1e9} {CBREAK VLOOP INJECT 1} {VINJECT INJECT VSS dc}} XMINF}

test open-2 {a netlist without the device is refused} -body {
    kuntrim::reference::open_netlist ".subckt bias_ref VDD VSS EN PB\nXMF PB OUT VR VSS sg13_lv_nmos\n.ends\n" input
} -returnCodes error -result {bias_ref holds 0 devices XMINF, not one}

# the phase margin at tt_27 against a hand calculation from one operating
# point, with unity gain near beta gm/(2 pi Cc), the loop gain of the two stages and
# the follower, and the dominant pole as their ratio. The hand figure leaves out the
# poles above the unity-gain frequency, which took 8 degrees in the bench's runs.
test loop-hand {the phase margin at tt_27 lies within 15 degrees of a hand calculation} -body {
    set header [write header_tt_27.spice [header_text tt_27]]
    set deck "* reference small-signal values\n"
    append deck [kuntrim::circuit::includes $header [netlists]]
    append deck [kuntrim::circuit::bias 127 "{vdd}"]
    append deck ".control\nop\n"
    set names {}
    foreach {name device type quantity} {
        gm_input xminr pmos gm gds_input xminr pmos gds gds_mirror xmlo nmos gds
        gm_gain xmgain nmos gm gds_gain xmgain nmos gds gds_load xmload pmos gds
        gm_follower xmf nmos gm gmb_follower xmf nmos gmb gds_follower xmf nmos gds iref xmf nmos ids
    } {
        append deck "let $name = @n.xref.$device.nsg13_lv_$type\[$quantity\]\n"
        lappend names $name
    }
    append deck "let vr = v(xref.vr)\nlet cc = @c.xref.xcc.c1\[capacitance\]\n"
    append deck "print [join $names] vr cc\n.endc\n.end\n"
    set folder [file join $scratch hand]
    set op [kuntrim::ngspice::run_one $folder ihp-sg13g2 hand $deck [concat $names vr cc]]
    dict with op {}

    set r [expr {$vr / $iref}]
    set follower [expr {$gm_follower * $r / (1 + ($gm_follower + $gmb_follower + $gds_follower) * $r)}]
    set unity [expr {$gm_input * $follower / (2 * acos(-1) * $cc)}]
    set gain [expr {$gm_input / ($gds_input + $gds_mirror) * $gm_gain / ($gds_gain + $gds_load) * $follower}]
    set pole [expr {$unity / $gain}]
    set margin [expr {180.0 - atan($unity / $pole) * 180.0 / acos(-1)}]

    set open [write open_input.spice [kuntrim::reference::open_netlist \
        [viewFile bias_ref.spice [file join $root build netlist]] input]]
    set netlist [list $open [lindex [netlists] 1]]
    set loop [kuntrim::ngspice::run_one [file join $scratch loop] ihp-sg13g2 loop \
        [kuntrim::reference::ac_deck $header $netlist input] {loop_gain_db unity_hz phase_margin}]
    file delete -force $folder [file join $scratch loop]
    dict with loop {}
    set misses {}
    if {abs($unity_hz / $unity - 1) > 0.3} {
        lappend misses [format "unity gain %.4g Hz against %.4g Hz by hand" $unity_hz $unity]
    }
    if {abs($loop_gain_db - 20 * log10($gain)) > 3} {
        lappend misses [format "loop gain %.2f dB against %.2f dB by hand" $loop_gain_db [expr {20 * log10($gain)}]]
    }
    set bench_pole [expr {$unity_hz / pow(10, $loop_gain_db / 20)}]
    if {abs($bench_pole / $pole - 1) > 0.3} {
        lappend misses [format "dominant pole %.4g Hz against %.4g Hz by hand" $bench_pole $pole]
    }
    if {abs($phase_margin - $margin) > 15} {
        lappend misses [format "phase margin %.2f against %.2f degrees by hand" $phase_margin $margin]
    }
    join $misses {; }
} -result {}

# the base leg in units from the bench's own operating point deck
foreach corner {tt_27 ff_m40} {
    test base-$corner "the base leg carries B units within 1 % at $corner" -body {
        set header [write header_$corner.spice [header_text $corner]]
        set folder [file join $scratch op_$corner]
        set values [kuntrim::ngspice::run_one $folder ihp-sg13g2 op \
            [kuntrim::reference::op_deck $header [netlists]] [kuntrim::reference::op_names]]
        file delete -force $folder
        set units [dict get [kuntrim::reference::op_figures $values [base_units]] base_units]
        expr {abs($units / [base_units] - 1) < 0.01 ? "" : [format "%.4f units against %d" $units [base_units]]}
    } -result {}
}

# the delay equations' IREF against one operating point of bias_ref and the
# DAC, cold and hot with res_wcs; the header of tt_27 with its temperature
# changed. 0.3 % is a third of the change of IREF from 27 C to -40 C.
foreach corner {tt_m40 tt_125} temp {-40 125} {
    test iref-$corner "IREF at $corner with res_wcs lies within 0.3 % of rho VDD / R" -body {
        set text [header_text tt_27]
        if {[regsub -line {^\.temp 27$} $text ".temp $temp" text] != 1} {
            error "the tt_27 header has no .temp line"
        }
        set header [write header_$corner.spice [kuntrim::header::with_res $text wcs]]
        set folder [file join $scratch iref_$corner]
        set values [kuntrim::ngspice::run_one $folder ihp-sg13g2 iref \
            [kuntrim::reference::iref_deck $header [netlists]] iref]
        file delete -force $folder
        set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
        set predicted [dict get [kuntrim::delay::model $spec [file join $root build lut] $corner wcs] iref]
        set error [expr {([dict get $values iref] / $predicted - 1.0) * 100.0}]
        expr {abs($error) < 0.3 ? "" : [format "%.5g A against %.5g A, %+.3f %%" [dict get $values iref] $predicted $error]}
    } -result {}
}

file delete -force $scratch
cleanupTests
