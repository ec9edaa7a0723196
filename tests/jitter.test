package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases jitter]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests jitter]
file delete -force $scratch
file mkdir $scratch

set vdd 1.2
set period [expr {1e-6 / 1.5}]
set kit ihp-sg13g2
set saved_pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
set ::env(PDK) $kit

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a square wave toggling at each edge from low, at vdd/2 on a sample taken
# at an edge
proc square {edges time} {
    set state 0
    foreach edge $edges {
        if {$time == $edge} {
            return [expr {$::vdd / 2.0}]
        }
        if {$time > $edge} {
            set state [expr {!$state}]
        }
    }
    return [expr {$state ? $::vdd : 0.0}]
}

# a node that ramps through vdd/2 at slope volts a second around each edge
# and rests at a rail between them
proc ramp {edges time slope} {
    set half [expr {$::vdd / 2.0 / $slope}]
    set state 0
    foreach edge $edges {
        if {$time >= $edge + $half} {
            set state [expr {!$state}]
        } elseif {$time > $edge - $half} {
            set part [expr {($time - $edge + $half) * $slope}]
            return [expr {$state ? $::vdd - $part : $part}]
        }
    }
    return [expr {$state ? $::vdd : 0.0}]
}

# Transient data of CLK, RCK and a ring node: CLK rises at 1 us and then
# once a period of each length in periods, with its fall halfway. RCK rises
# lead seconds ahead of each CLK edge, or, where a ratio is given, runs on
# its own at ratio times CLK's rate from lead ahead of CLK's first rise. The
# node follows RCK with its ramps.
proc waves {periods args} {
    set options [dict merge {ratio "" lead 1e-9 slope 1e7 step 2e-9} $args]
    set lead [dict get $options lead]
    set clk {}
    set time 1e-6
    foreach length $periods {
        lappend clk $time [expr {$time + $length / 2.0}]
        set time [expr {$time + $length}]
    }
    lappend clk $time
    set stop [expr {$time + 0.4 * [lindex $periods end]}]
    set rck {}
    if {[dict get $options ratio] eq ""} {
        set rises [lmap edge $clk {expr {$edge - $lead}}]
        foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
            lappend rck $rise [expr {($rise + $next) / 2.0}]
        }
        lappend rck [lindex $rises end]
    } else {
        set half [expr {[lindex $periods 0] / [dict get $options ratio] / 2.0}]
        for {set edge [expr {[lindex $clk 0] - $lead}]} {$edge < $stop} {set edge [expr {$edge + $half}]} {
            lappend rck $edge
        }
    }
    set node [lmap edge $rck {expr {$edge + 20e-9}}]
    set step [dict get $options step]
    set times [concat $clk $rck]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        lappend times [expr {$index * $step}]
    }
    set lines {}
    foreach time [lsort -real -unique $times] {
        lappend lines [format " %.15e %.6f %.15e %.6f %.15e %.9f" $time [square $clk $time] \
            $time [square $rck $time] $time [ramp $node $time [dict get $options slope]]]
    }
    return [join $lines \n]\n
}

# 42 periods, alternately long and short by share
proc alternating {count share} {
    set periods {}
    for {set index 0} {$index < $count} {incr index} {
        lappend periods [expr {$::period * (1.0 + ($index % 2 ? -$share : $share))}]
    }
    return $periods
}

# the transient's figures

test tran-1 {40 periods alternately 0.1 % long and short give 0.1 x sqrt(40/39) %} -body {
    set figures [kuntrim::jitter::tran_figures [waves [alternating 42 0.001]] $vdd 40]
    list [format %.5f [dict get $figures period_jitter_pct]] [format %.4f [dict get $figures f_mhz]] \
        [format %.3f [dict get $figures slope_v_per_us]] [dict get $figures periods]
} -result {0.10127 1.5000 10.000 40}

# one period e = 1 % long among n = 40: the sample deviation is e / sqrt(n)
# of the mean period T (1 + e / n)
test tran-2 {one period 1 % long among 40 even ones gives 0.15807 %} -body {
    set periods [lrepeat 42 $period]
    lset periods 20 [expr {$period * 1.01}]
    format %.5f [dict get [kuntrim::jitter::tran_figures [waves $periods] $vdd 40] period_jitter_pct]
} -result 0.15807

test tran-3 {the settling period is left out: a long first period does not count} -body {
    set periods [lrepeat 42 $period]
    lset periods 0 [expr {$period * 1.5}]
    format %.5f [dict get [kuntrim::jitter::tran_figures [waves $periods] $vdd 40] period_jitter_pct]
} -result 0.00000

test tran-4 {a run with 41 periods, one short of the settling one and 40 measured, is refused} -body {
    kuntrim::jitter::tran_figures [waves [lrepeat 40 $period]] $vdd 40
} -returnCodes error -result {CLK makes 41 edges of its first kind, fewer than the 42 that 1 settling and 40 measured periods need}

test tran-5 {a ring 0.11 % off twice CLK fails the run} -body {
    kuntrim::jitter::tran_figures [waves [lrepeat 42 $period] ratio 2.0022] $vdd 40
} -returnCodes error -match glob -result {the ring runs at * times CLK, not twice within 0.1 %}

test tran-6 {a ring 0.09 % off twice CLK passes} -body {
    set figures [kuntrim::jitter::tran_figures [waves [lrepeat 42 $period] ratio 2.0018] $vdd 40]
    format %.3f [dict get $figures ring_error_pct]
} -result 0.090

test tran-7 {a ring at three times CLK fails the run on its edges} -body {
    kuntrim::jitter::tran_figures [waves [lrepeat 42 $period] ratio 3] $vdd 40
} -returnCodes error -match glob -result {the ring runs at * times CLK, not twice within 0.1 %}

test tran-8 {a garbled number is refused} -body {
    set text [waves [lrepeat 42 $period]]
    kuntrim::jitter::tran_figures [regsub {6\.000000} $text {6.0x0000}] $vdd 40
} -returnCodes error -match glob -result {line * of the transient data holds '*', not a number}

test tran-9 {data without the ring node's column is refused} -body {
    set lines [lmap line [split [string trim [waves [lrepeat 42 $period]]] \n] {lrange $line 0 3}]
    kuntrim::jitter::tran_figures [join $lines \n] $vdd 40
} -returnCodes error -result {line 1 of the transient data has 4 fields, not 6}

test tran-10 {a CLK that never crosses half the supply is refused} -body {
    set lines [lmap line [split [string trim [waves [lrepeat 42 $period]]] \n] {lreplace $line 1 1 0.0}]
    kuntrim::jitter::tran_figures [join $lines \n] $vdd 40
} -returnCodes error -result {CLK does not cross half the supply}

test tran-11 {one measured period is too few for a deviation} -body {
    kuntrim::jitter::tran_figures [waves [lrepeat 42 $period]] $vdd 1
} -returnCodes error -result {the jitter needs at least two measured periods, not '1'}

test slope-1 {the mean slope takes the magnitude of rising and falling crossings} -body {
    format %.3f [kuntrim::wave::slope {0 1 2 3 4 5} {0 1 2 0 0 3} 0.5 0 5]
} -result 2.000

test slope-2 {one crossing is too few} -body {
    kuntrim::wave::slope {0 1 2} {0 1 1} 0.5 0 2
} -returnCodes error -result {the ring node crosses half the supply 1 times in the measured periods}

# the noise density

proc spectrum {low high points density} {
    set lines {}
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$low + ($high - $low) * $index / ($points - 1.0)}]
        lappend lines [format " %.8e %.8e" $frequency [{*}$density $frequency]]
    }
    return [join $lines \n]\n
}

proc flat {frequency} {
    return 1e-12
}

# a density rising as sqrt(f), so its square rises linearly
proc rising {frequency} {
    return [expr {1e-12 * sqrt($frequency / 3e6)}]
}

test band-1 {a flat 1 pA/sqrt(Hz) gives 1e-24 A^2/Hz} -body {
    format %.6g [kuntrim::jitter::band_density [spectrum 3e6 18e6 26 flat] 3e6 18e6]
} -result 1e-24

test band-2 {a square rising linearly from 1 to 6 times gives 3.5 times} -body {
    format %.6g [kuntrim::jitter::band_density [spectrum 3e6 18e6 26 rising] 3e6 18e6]
} -result 3.5e-24

test band-3 {a spectrum that stops short of the band is refused} -body {
    kuntrim::jitter::band_density [spectrum 3e6 17e6 26 flat] 3e6 18e6
} -returnCodes error -result {the spectrum runs from 3e+06 to 1.7e+07 Hz, not over the band from 3e+06 to 1.8e+07 Hz}

test band-4 {a garbled density is refused} -body {
    kuntrim::jitter::band_density [string map {1.00000000e-12 1.0000z000e-12} [spectrum 3e6 18e6 26 flat]] 3e6 18e6
} -returnCodes error -match glob -result {line 1 of the transient data holds '1.0000z000e-12', not a number}

test band-5 {a missing spectrum file is refused} -body {
    kuntrim::jitter::band_density [kuntrim::ngspice::read_file [file join $scratch none.dat]] 3e6 18e6
} -returnCodes error -match glob -result {no file *none.dat}

test rms-1 {1e-24 A^2/Hz held for 5 ns is 10 nA rms} -body {
    format %.6g [kuntrim::jitter::source_rms 1e-24]
} -result 1e-08

test rms-2 {a density of zero is refused} -body {
    kuntrim::jitter::source_rms 0
} -returnCodes error -result {the noise density '0' A^2/Hz is not positive}

# The source's rms against its density: white current noise of one-sided
# density S into R parallel C gives S R / (4 C) of voltage variance, 2.5e-9
# V^2 (50 uV rms) for 1e-26 A^2/Hz, 1 Mohm and 1 pF.
test density-1 {the source's noise into 1 Mohm and 1 pF reads 50 uV rms within 5 %} -body {
    set folder [kuntrim::folder::fresh [file join $scratch density] bench]
    kuntrim::ngspice::prepare $folder $kit
    set rms [kuntrim::jitter::source_rms 1e-26]
    set deck "* noise source into R parallel C\n"
    append deck [format "inoise 0 n trrandom(2 %g 0 %.6g 0)\n" $kuntrim::jitter::noise_step $rms]
    append deck "rload n 0 1meg\ncload n 0 1p\n.control\nsetseed 3\n"
    append deck "tran 5n 400u 0 4n\nmeas tran noise_rms rms v(n) from=10u to=400u\n"
    append deck "let noise_v = noise_rms\nprint noise_v\n.endc\n.end\n"
    set values [kuntrim::ngspice::run $folder density $deck {noise_v}]
    near [dict get $values noise_v] 5e-5 2.5e-6
} -result 1

# ngspice 45 does not seed trnoise: the same deck twice with setseed gives
# two different records.
test trnoise-1 {two runs of one trnoise deck differ, so the bench uses trrandom} -body {
    set results {}
    foreach name {trnoise_first trnoise_second} {
        set folder [kuntrim::folder::fresh [file join $scratch $name] bench]
        kuntrim::ngspice::prepare $folder $kit
        set deck "* trnoise into R parallel C\n"
        append deck [format "inoise 0 n trnoise(%.6g %g 0 0)\n" [kuntrim::jitter::source_rms 1e-26] \
            $kuntrim::jitter::noise_step]
        append deck "rload n 0 1meg\ncload n 0 1p\n.control\nsetseed 3\n"
        append deck "tran 5n 100u 0 4n\nmeas tran noise_rms rms v(n) from=10u to=100u\n"
        append deck "let noise_v = noise_rms\nprint noise_v\n.endc\n.end\n"
        lappend results [dict get [kuntrim::ngspice::run $folder trnoise $deck {noise_v}] noise_v]
    }
    expr {[lindex $results 0] != [lindex $results 1]}
} -result 1

# one stage of the committed netlist at tt_27 with the bench's own decks

proc header {} {
    write header.spice [kuntrim::header::recorded]
}

# the bench at tt_27 with three measured periods, in a folder of its own
proc repeat_run {root scratch kit name header} {
    package require kuntrim
    set folder [kuntrim::folder::fresh [file join $scratch $name] bench]
    kuntrim::ngspice::prepare $folder $kit
    lassign [kuntrim::jitter::run $folder $header [file join $root build netlist trim_osc.spice] tt_27 \
        [file join $root spec trim_osc.tcl] [file join $root build lut] [file join $root sizes trim_osc.tcl] 3] figures
    return [dict get $figures period_jitter_pct]
}

# The noise follows the seed, so two runs print the same. The first runs in
# a child tclsh beside the second, so that on two cores they take the time
# of one. Tcl prints a double in its shortest exact form, so the child's
# figure compares exactly.
test repeat-1 {two runs of the bench's decks give the same jitter} -body {
    set header [header]
    set script [list lappend auto_path [file join $root kuntrim lib]]\n
    append script [list proc repeat_run [info args repeat_run] [info body repeat_run]]\n
    append script "puts \[[list repeat_run $root $scratch $kit first $header]\]\n"
    set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
    set second_failed [catch {repeat_run $root $scratch $kit second $header} second]
    set output [read $channel]
    set first_failed [catch {close $channel}]
    if {$second_failed} {
        error $second
    }
    if {$first_failed} {
        error "the first run failed: $output"
    }
    set first [lindex [split [string trim $output] \n] end]
    list [expr {$first == $second}] [expr {$first > 0}]
} -result {1 1}

# the bench as signoff runs it, on a netlist with a dac and nothing else

set dac_lines {
.subckt dac VDD VSS PB TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VN VP
XMDN VN VN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
.ends
}

test bench-1 {a run whose simulation fails fails the bench and writes no .spiceinit} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    regsub -all {/\S+(/ihp-sg13g2/libs\.tech/)} [viewFile reference_header_tt_27.spice $fixtures] \
        "$::env(PDK_ROOT)\\1" text
    set header [write run_header.spice $text\n]
    set netlist [write run_cells.spice $dac_lines]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt_27 SIGNOFF_SEED= PDK=ihp-sg13g2 [info nameofexecutable] \
        [file join $root benches jitter.tcl] 2>@1} message]
    list $code [string match "jitter bench at tt_27: ngspice failed on bias.sp*" $message] \
        [file exists [file join $folder .spiceinit]]
} -result {1 1 0}

test bench-2 {the bench outside signoff fails} -body {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $root benches jitter.tcl] 2>@1} message]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

# The bench's figure at tt_27 against a hand calculation from its own
# printed density S, charging current I, slope s and frequency f. Each of
# the 4N crossings of a CLK period integrates the noise charge of one stage
# delay t_d = 1 / (4 N f), S t_d / 2 in variance. Over the node's
# capacitance at the crossing, C = I / s, that is a voltage, and over the
# slope s a time, so sigma_T / T = sqrt(4 N S t_d / 2) / I / (4 N t_d).
proc recorded {} {
    kuntrim::ngspice::read_log [join [lsearch -all -inline -not -regexp \
        [split [viewFile tt_27_run.txt $::cases] \n] {^#}] \n] [kuntrim::jitter::figure_names]
}

proc hand {figures stages} {
    set density [expr {([dict get $figures noise_pa_per_rt_hz] * 1e-12) ** 2}]
    set current [expr {([dict get $figures charge_up_ua] + [dict get $figures charge_down_ua]) / 2.0 * 1e-6}]
    set slope [expr {[dict get $figures slope_v_per_us] * 1e6}]
    set delay [expr {1.0 / (4.0 * $stages * [dict get $figures f_mhz] * 1e6)}]
    set capacitance [expr {$current / $slope}]
    set crossing [expr {sqrt($density * $delay / 2.0) / $capacitance / $slope}]
    return [expr {sqrt(4.0 * $stages) * $crossing / (4.0 * $stages * $delay) * 100.0}]
}

test hand-1 {the jitter at tt_27 lies within 0.75 to 1.33 times the hand calculation} -body {
    set figures [recorded]
    set ratio [expr {[dict get $figures period_jitter_pct] / [hand $figures 3]}]
    list [format %.4f [hand $figures 3]] [expr {$ratio > 0.75 && $ratio < 1.33}]
} -result {0.0528 1}

test hand-2 {a jitter twice or half the figure falls outside that band} -body {
    set figures [recorded]
    set hand [hand $figures 3]
    set jitter [dict get $figures period_jitter_pct]
    list [expr {2.0 * $jitter / $hand < 1.33}] [expr {0.5 * $jitter / $hand > 0.75}]
} -result {0 0}

if {$saved_pdk eq ""} {
    unset ::env(PDK)
} else {
    set ::env(PDK) $saved_pdk
}
file delete -force $scratch
cleanupTests
