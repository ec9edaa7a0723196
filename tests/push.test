package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases push]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests push]
file delete -force $scratch
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the two runs' figures as the transients give them
proc runs {low high} {
    dict create low [dict create f_mhz $low idd_ua 10.0] high [dict create f_mhz $high idd_ua 12.0]
}

# the figure

test figure-1 {1.46 MHz at 1.14 V and 1.54 MHz at 1.26 V push by +44.44 %/V} -body {
    format %.2f [dict get [kuntrim::push::figures [runs 1.46 1.54] 0.06] pushing_pct_per_v]
} -result 44.44

test figure-2 {the same two frequencies the other way round push by -44.44 %/V} -body {
    format %.2f [dict get [kuntrim::push::figures [runs 1.54 1.46] 0.06] pushing_pct_per_v]
} -result -44.44

# 0.0301 x 0.12 V x 1.5 MHz apart about 1.5 MHz
test figure-3 {a pushing just past +3 %/V prints as it is} -body {
    format %.3f [dict get [kuntrim::push::figures [runs 1.497291 1.502709] 0.06] pushing_pct_per_v]
} -result 3.010

test figure-4 {a pushing just past -3 %/V prints as it is} -body {
    format %.3f [dict get [kuntrim::push::figures [runs 1.502709 1.497291] 0.06] pushing_pct_per_v]
} -result -3.010

test figure-5 {a missing run at the high supply is refused} -body {
    set runs [runs 1.5 1.5]
    dict unset runs high
    kuntrim::push::figures $runs 0.06
} -returnCodes error -result {no transient at the high supply}

test figure-6 {a garbled frequency is refused} -body {
    kuntrim::push::figures [runs 1.5x 1.5] 0.06
} -returnCodes error -result {the low supply's run gives its frequency as '1.5x'}

test figure-7 {a frequency of zero is refused} -body {
    kuntrim::push::figures [runs 1.5 0] 0.06
} -returnCodes error -result {the high supply's run gives its frequency as '0'}

test figure-8 {an offset of zero is refused} -body {
    kuntrim::push::figures [runs 1.5 1.5] 0
} -returnCodes error -result {the supply offset '0' V is not positive}

# the deck

test deck-1 {the run at 1.14 V feeds VDD, EN and every high bit of code 44 from 1.14 V} -body {
    set deck [kuntrim::transient::deck header.spice cells.spice 44 3e-6 xmdn tran.dat 1.14]
    lsort [regexp -all -inline -line {^v\S+ \S+ 0 \S+$} $deck]
} -result {{vdd vdd 0 1.14} {ven en 0 1.14} {vtrim0 trim0 0 0} {vtrim1 trim1 0 0} {vtrim2 trim2 0 1.14} {vtrim3 trim3 0 1.14} {vtrim4 trim4 0 0} {vtrim5 trim5 0 1.14} {vtrim6 trim6 0 0}}

test deck-2 {the sweep's deck keeps the header's vdd} -body {
    set deck [kuntrim::transient::deck header.spice cells.spice 44 3e-6 xmdn tran.dat]
    lsort [regexp -all -inline -line {^v(?:dd|en|trim5) \S+ 0 \S+$} $deck]
} -result {{vdd vdd 0 {vdd}} {ven en 0 {vdd}} {vtrim5 trim5 0 {vdd}}}

# the bench as signoff runs it

proc bench_run {netlist_text} {
    set folder [file join $::scratch run]
    file mkdir $folder
    regsub -all {/\S+(/ihp-sg13g2/libs\.tech/)} [viewFile reference_header_tt_27.spice $::fixtures] \
        "$::env(PDK_ROOT)\\1" text
    set header [write header.spice $text\n]
    set netlist [write cells.spice $netlist_text]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt_27 SIGNOFF_SEED= PDK=ihp-sg13g2 [info nameofexecutable] \
        [file join $::root benches push.tcl] 2>@1} message]
    list $code $message [file exists [file join $folder .spiceinit]]
}

# a dac with its diode, and no trim_osc for the deck to place
set dac_lines {
.subckt dac VDD VSS PB TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VN VP
XMDN VN VN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
.ends
}

test bench-1 {a run whose simulation fails fails the bench and writes no .spiceinit} -body {
    lassign [bench_run $dac_lines] code message init
    list $code [string match "push bench at tt_27: ngspice failed on tran_low.sp*" $message] $init
} -result {1 1 0}

test bench-2 {the bench outside signoff fails} -body {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $root benches push.tcl] 2>@1} message]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

# The bench at tt_27 against the startup bench run at 1.14, 1.2 and 1.26 V,
# whose pushing over the frequency at 1.2 V is (1.50195 - 1.57005) / 0.12 V
# / 1.53459 MHz = -36.98 %/V.
proc recorded {name names} {
    kuntrim::ngspice::read_log [join [lsearch -all -inline -not -regexp \
        [split [viewFile $name $::cases] \n] {^#}] \n] $names
}

test plain-1 {the bench's pushing at tt_27 is that of three plain runs within 1 %/V} -body {
    set bench [recorded tt_27_run.txt [kuntrim::push::figure_names]]
    set plain [recorded tt_27_plain.txt {f_low_mhz f_typical_mhz f_high_mhz}]
    set hand [expr {([dict get $plain f_high_mhz] - [dict get $plain f_low_mhz]) / 0.12 \
        / [dict get $plain f_typical_mhz] * 100.0}]
    list [format %.2f $hand] [near [dict get $bench pushing_pct_per_v] $hand 1.0]
} -result {-36.98 1}

test plain-2 {the bench's two frequencies are the plain runs' within 0.05 %} -body {
    set bench [recorded tt_27_run.txt [kuntrim::push::figure_names]]
    set plain [recorded tt_27_plain.txt {f_low_mhz f_typical_mhz f_high_mhz}]
    list [near [dict get $bench f_low_mhz] [dict get $plain f_low_mhz] [expr {5e-4 * [dict get $plain f_low_mhz]}]] \
        [near [dict get $bench f_high_mhz] [dict get $plain f_high_mhz] [expr {5e-4 * [dict get $plain f_high_mhz]}]]
} -result {1 1}

# The file run alone, less this test, must remove its scratch folder, which
# it shares with this run, so the test comes last.
test scratch-1 {the file leaves no scratch folder behind} -body {
    catch {exec [info nameofexecutable] [file join $root tests all.tcl] -file push.test -skip scratch-1} output
    list [regexp -line {^all\.tcl:\s+Total\s} $output] [file exists $scratch]
} -result {1 0}

file delete -force $scratch
cleanupTests
