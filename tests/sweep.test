package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases sweep]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch

set vdd 1.2
set period [expr {1e-6 / 1.5}]

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a square wave, toggling at each edge from its initial state, at vdd/2 on
# a sample taken at an edge
proc level {edges time initial} {
    set state $initial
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

# CLK edges of a clock that starts at first with the given duty cycles. From
# low it rises first, from high it falls first.
proc clock_edges {first duties stop {initial 0}} {
    set edges {}
    set time $first
    set index 0
    while {$time + $::period < $stop} {
        set duty [lindex $duties [expr {min($index, [llength $duties] - 1)}]]
        if {$initial} {
            lappend edges $time [expr {$time + (1.0 - $duty / 100.0) * $::period}]
        } else {
            lappend edges $time [expr {$time + $duty / 100.0 * $::period}]
        }
        set time [expr {$time + $::period}]
        incr index
    }
    return $edges
}

# the restored ring, rising lead seconds ahead of every CLK edge at ratio 2
proc ring_edges {first ratio stop {lead 0.3e-9}} {
    set edges {}
    set half [expr {$::period / $ratio / 2.0}]
    for {set time [expr {$first - $lead}]} {$time < $stop} {set time [expr {$time + $half}]} {
        lappend edges $time
    }
    return $edges
}

# transient data as the sweep's deck writes it: CLK, CLKB, RCK, i(vdd),
# V(VN) and IDAC, on a 10 ns grid with every edge added
proc waves {clk rck args} {
    set options [dict merge {idd 9e-6 vn 0.3 idac 4e-6 initial 0 stop 4e-6} $args]
    set initial [dict get $options initial]
    set edges [lsort -real -unique [concat $clk $rck]]
    set times $edges
    for {set i 0} {$i <= [dict get $options stop] / 10e-9 + 0.5} {incr i} {
        set time [expr {$i * 10e-9}]
        set clash 0
        foreach edge $edges {
            if {abs($edge - $time) < 1e-12} {
                set clash 1
                break
            }
        }
        if {!$clash} {
            lappend times $time
        }
    }
    set lines {}
    foreach time [lsort -real -unique $times] {
        set v_clk [level $clk $time $initial]
        lappend lines [format " %.15e %.6f %.15e %.6f %.15e %.6f %.15e %.6e %.15e %.9f %.15e %.9e" \
            $time $v_clk $time [expr {$::vdd - $v_clk}] $time [level $rck $time 0] \
            $time [expr {-[dict get $options idd]}] $time [dict get $options vn] $time [dict get $options idac]]
    }
    return [join $lines \n]\n
}

proc nominal {args} {
    set options [dict merge {stop 4e-6 initial 0} $args]
    set stop [dict get $options stop]
    set initial [dict get $options initial]
    waves [clock_edges 0.1e-6 50 $stop $initial] [ring_edges 0.1e-6 2 $stop] {*}$args
}

# a clean run that ends at stop, its edges cut there
proc cut {stop} {
    set clk [lmap edge [clock_edges 0.1e-6 50 10e-6] {expr {$edge < $stop ? $edge : [continue]}}]
    set ring [lmap edge [ring_edges 0.1e-6 2 10e-6] {expr {$edge < $stop ? $edge : [continue]}}]
    waves $clk $ring stop $stop
}

proc figure {text name} {
    dict get [kuntrim::transient::figures $text $::vdd] $name
}

# the error code and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [lrange [dict get $options -errorcode] 0 1] $message
}

# the DAC's diode in the netlist

test diode-1 {the diode of VN is found in the drawn netlist} -body {
    kuntrim::circuit::diode [viewFile trim_osc.spice [file join $root build netlist]]
} -result xmdn

set dac_lines {
.subckt dac VDD VSS PB TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VN VP
XMDN VN VN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMCOPY VP VN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends
}

test diode-2 {a second device with drain and gate on VN is refused} -body {
    kuntrim::circuit::diode [string map {".ends" "XM2 VN VN VSS VSS sg13_lv_nmos w=1u l=2u\n.ends"} $dac_lines]
} -returnCodes error -result {the dac holds 2 devices with drain and gate on VN, not one}

test diode-3 {a dac without the diode is refused} -body {
    kuntrim::circuit::diode [string map {"XMDN VN VN" "XMDN VN VP"} $dac_lines]
} -returnCodes error -result {the dac holds 0 devices with drain and gate on VN, not one}

test diode-4 {a PMOS on VN is refused} -body {
    kuntrim::circuit::diode [string map {"VSS sg13_lv_nmos w=4u" "VSS sg13_lv_pmos w=4u"} $dac_lines]
} -returnCodes error -result {the device XMDN on VN is a sg13_lv_pmos, not an sg13_lv_nmos}

test diode-5 {a netlist without the dac is refused} -body {
    kuntrim::circuit::diode "* nothing\n"
} -returnCodes error -result {the netlist holds 0 subcircuits dac, not one}

# The decoder's B-sources, evaluated here at every code, give each bit of
# TRIM as the code's binary digits, TRIM[6] the MSB.
test decoder-1 {the decoder sets TRIM to the code at all 128 codes} -body {
    set sources {}
    foreach line [split [string trim [kuntrim::sweep::decoder]] \n] {
        if {[regexp {^btrim(\d) trim\d 0 v = \{vdd\} \* (.*)$} $line -> bit formula]} {
            dict set sources $bit [string map {v(code) $code floor( floor(double} $formula]
        }
    }
    set wrong {}
    for {set code 0} {$code < 128} {incr code} {
        set read 0
        dict for {bit formula} $sources {
            set value [expr $formula]
            if {$value != 0 && $value != 1} {
                lappend wrong "$code: bit $bit is $value"
            }
            incr read [expr {int($value) << $bit}]
        }
        if {$read != $code} {
            lappend wrong "$code reads $read"
        }
    }
    list [dict size $sources] $wrong
} -result {7 {}}

test deck-1 {the DC deck sweeps bias_ref and the dac alone over the 128 codes} -body {
    set deck [kuntrim::sweep::dc_deck header.spice {trim_osc.spice} xmdn dc.dat]
    list [regexp -line {^dc vcode 0 127 1$} $deck] [regexp -line {^xref vdd 0 en pb bias_ref$} $deck] \
        [regexp -line {^xdac .* dac$} $deck] [regexp -line {^xdut } $deck] \
        [regexp -line {^wrdata dc\.dat @n\.xdac\.xmdn\.nsg13_lv_nmos\[ids\] v\(vn\) @n\.xref\.xmf\.nsg13_lv_nmos\[ids\]$} $deck] \
        [regexp -line {^\.include header\.spice$} $deck]
} -result {1 1 1 0 1 1}

test deck-2 {a transient starts from its operating point at its code with R1 held low} -body {
    set deck [kuntrim::transient::deck header.spice {trim_osc.spice} 5 1.5e-6 xmdn tran.dat]
    list [regexp -line {^\.ic v\(xdut\.r1\)=0$} $deck] [regexp -line {^ven en 0 \{vdd\}$} $deck] \
        [regexp -all -line {^vtrim[02] trim[02] 0 \{vdd\}$} $deck] [regexp -all -line {^vtrim[13456] trim\d 0 0$} $deck] \
        [regexp -line {^tran 4e-9 1\.5e-06 0 4e-9$} $deck] [regexp -all -line {^cclkb? clkb? 0 20f$} $deck] \
        [regexp -line {^\.option klu reltol=1e-4 rshunt=1e13$} $deck]
} -result {1 1 2 5 1 2 1}

# the DC sweep's data

proc dc_text {count args} {
    set options [dict merge {unit 40e-9 base 2.56e-6 iref 1.1e-6 moved {}} $args]
    set lines {}
    for {set code 0} {$code < $count} {incr code} {
        set iref [dict get $options iref]
        if {[dict exists $options moved $code]} {
            set iref [expr {$iref * (1.0 + [dict get $options moved $code] / 100.0)}]
        }
        lappend lines [format " %d %.10e %d %.10e %d %.10e" $code [expr {[dict get $options base] + $code * [dict get $options unit]}] \
            $code [expr {0.29 + $code * 3e-4}] $code $iref]
    }
    return [join $lines \n]\n
}

test dc-1 {a sweep of 128 codes is read} -body {
    set dc [kuntrim::sweep::read_dc [dc_text 128]]
    list [llength [dict get $dc idac]] [format %.4g [lindex [dict get $dc idac] 127]] [format %.4f [lindex [dict get $dc vn] 1]]
} -result {128 7.64e-06 0.2903}

test dc-2 {a sweep that stops at code 126 is refused} -body {
    kuntrim::sweep::read_dc [dc_text 127]
} -returnCodes error -result {the DC sweep holds 127 codes, not 128}

test dc-3 {a garbled number is refused} -body {
    kuntrim::sweep::read_dc [regsub {(\n) 5 (\S+) } [dc_text 128] {\1 5 2.7e-6z }]
} -returnCodes error -result {line 6 of the transient data holds '2.7e-6z', not a number}

test dc-4 {a sweep whose codes are out of step is refused} -body {
    kuntrim::sweep::read_dc [regsub { 3 (\S+) 3 (\S+) 3 } [dc_text 128] { 3.5 \1 3.5 \2 3.5 }]
} -returnCodes error -result {the DC sweep's point 3 is at code 3.5}

test dc-5 {IREF 0.04 % higher at one code passes} -body {
    llength [dict get [kuntrim::sweep::read_dc [dc_text 128 moved {82 0.04}]] iref]
} -result 128

test dc-6 {IREF 0.06 % higher at one code is refused} -body {
    kuntrim::sweep::read_dc [dc_text 128 moved {82 0.06}]
} -returnCodes error -result {IREF differs by 0.060 % between code 0 and code 82, more than 0.05 %}

test dc-7 {IREF 0.06 % lower at one code is refused, the other order} -body {
    kuntrim::sweep::read_dc [dc_text 128 moved {5 -0.06}]
} -returnCodes error -result {IREF differs by 0.060 % between code 5 and code 0, more than 0.05 %}

test dc-8 {a sweep without the IREF column is refused} -body {
    set lines {}
    foreach line [split [string trim [dc_text 128]] \n] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 3]]
    }
    kuntrim::sweep::read_dc [join $lines \n]
} -returnCodes error -result {line 1 of the transient data has 4 fields, not 6}

# the least step, picked in both orders

test least-1 {the least of unequal steps, late in the sweep} -body {
    kuntrim::sweep::least_step {0 1 2 3 3.5 4.5} 2.0
} -result {3 1000.0}

test least-2 {the least of unequal steps, early in the sweep} -body {
    kuntrim::sweep::least_step {0 0.5 1.5 2.5 3.5 4.5} 2.0
} -result {0 1000.0}

test least-3 {a negative step is the least} -body {
    lassign [kuntrim::sweep::least_step {0 1 2 1.8 2.8} 1.0] code step
    list $code [format %.1f $step]
} -result {2 -200.0}

test least-4 {with a falling slope the largest step of IDAC is the least step of frequency} -body {
    kuntrim::sweep::least_step {0 1 3 4} -1.0
} -result {1 -2000.0}

test least-5 {one code is no step} -body {
    kuntrim::sweep::least_step {0} 1.0
} -returnCodes error -result {the sweep holds 1 codes, too few for a step}

# figures of one transient

test tran-1 {a 1.5 MHz clock at 50 % with the ring at twice its rate} -body {
    set figures [kuntrim::transient::figures [nominal] $vdd]
    list [near [dict get $figures f_mhz] 1.5 1e-9] [near [dict get $figures ring_mhz] 3.0 1e-6] \
        [near [dict get $figures duty_pct] 50 1e-6] [near [dict get $figures idd_ua] 9.0 1e-9] \
        [dict get $figures vn] [dict get $figures idac]
} -result {1 1 1 1 0.300000000 4.000000000e-06}

test tran-2 {a 45 % duty reads 45 and not 55, measured on rising edges} -body {
    set text [waves [clock_edges 0.2e-6 45 4e-6] [ring_edges 0.2e-6 2 4e-6 [expr {0.08 * $period}]]]
    format %.4f [figure $text duty_pct]
} -result 45.0000

test tran-3 {a CLK that starts high is measured between its falls, and 45 % still reads 45} -body {
    set text [waves [clock_edges 0.2e-6 45 4e-6 1] [ring_edges 0.2e-6 2 4e-6 [expr {0.08 * $period}]] initial 1]
    list [format %.4f [figure $text duty_pct]] [format %.4f [figure $text f_mhz]]
} -result {45.0000 1.5000}

# two duty cycles of the measured periods, in both orders
proc two_duties {first second} {
    set count [llength [clock_edges 0.1e-6 50 4e-6]]
    set duties [lrepeat [expr {$count / 2 - 3}] 50]
    lappend duties $first $second 50
    waves [clock_edges 0.1e-6 $duties 4e-6] [ring_edges 0.1e-6 2 4e-6 [expr {0.1 * $::period}]]
}

test duties-1 {a period between falls with two rises is refused} -body {
    kuntrim::wave::duties {0 1 2} {0.5 1.2 1.5} fall
} -returnCodes error -result {CLK rises 2 times in the period from 1 to 2 s}

test tran-4 {of 48 % and 53 % the run reports 53 %} -body {
    format %.4f [figure [two_duties 48 53] duty_pct]
} -result 53.0000

test tran-5 {of 53 % and 48 % the run reports 53 %} -body {
    format %.4f [figure [two_duties 53 48] duty_pct]
} -result 53.0000

# the last period stretched by percent, its fall at half of it
proc stretched {percent} {
    set edges [clock_edges 0.1e-6 50 4e-6]
    set last [lindex $edges end-1]
    set end [expr {$last + $::period * (1 + $percent / 100.0)}]
    set edges [lreplace $edges end end [expr {0.5 * ($last + $end)}] $end]
    waves $edges [ring_edges 0.1e-6 2 4e-6] stop [expr {$end + 50e-9}]
}

test agree-1 {two periods 0.19 % apart pass} -body {
    format %.3f [figure [stretched 0.19] period_change_pct]
} -result 0.190

test agree-2 {two periods 0.21 % apart fail the run} -body {
    kuntrim::transient::figures [stretched 0.21] $vdd
} -returnCodes error -result {the two measured periods differ by 0.21 %, more than 0.2 %}

test ring-1 {a ring 0.09 % off twice CLK passes} -body {
    format %.3f [figure [waves [clock_edges 0.1e-6 50 4e-6] [ring_edges 0.1e-6 [expr {2 * 1.0009}] 4e-6]] ring_error_pct]
} -result 0.090

test ring-2 {a ring 0.11 % off twice CLK fails the run} -body {
    kuntrim::transient::figures [waves [clock_edges 0.1e-6 50 4e-6] [ring_edges 0.1e-6 [expr {2 * 1.0011}] 4e-6]] $vdd
} -returnCodes error -result {the ring runs at 2.0022 times CLK, not twice within 0.1 %}

test ring-3 {a divider that counts to three fails the run} -body {
    kuntrim::transient::figures [waves [clock_edges 0.1e-6 50 4e-6] [ring_edges 0.1e-6 3 4e-6]] $vdd
} -returnCodes error -result {the ring runs at 3 times CLK, not twice within 0.1 %}

test ring-4 {a divider that toggles on both edges of the ring fails the run} -body {
    kuntrim::transient::figures [waves [clock_edges 0.1e-6 50 4e-6] [ring_edges 0.1e-6 1 4e-6]] $vdd
} -returnCodes error -result {the ring runs at 1 times CLK, not twice within 0.1 %}

test order-1 {a first CLK edge before any rising edge of RCK fails the run} -body {
    set ring [ring_edges 0.1e-6 2 4e-6]
    kuntrim::transient::figures [waves [clock_edges 0.1e-6 50 4e-6] [lrange $ring 2 end]] $vdd
} -returnCodes error -match glob -result {CLK's rise at 1e-07 s follows 0 rising edges of RCK since 0 s, not one}

# A divider that toggles on RCK's fall, seen from an operating point: each
# CLK edge still follows one rising edge, half a ring period late.
test lag-1 {CLK edges 0.3 ring periods after RCK's rises pass} -body {
    set text [waves [clock_edges 0.2e-6 50 4e-6] [ring_edges 0.2e-6 2 4e-6 [expr {0.15 * $period}]]]
    format %.2f [expr {[figure $text lag_ns] / ($period / 2.0 * 1e9)}]
} -result 0.30

test lag-2 {CLK edges half a ring period after RCK's rises fail the run} -body {
    set text [waves [clock_edges 0.2e-6 50 4e-6] [ring_edges 0.2e-6 2 4e-6 [expr {0.25 * $period + 0.3e-9}]]]
    kuntrim::transient::figures $text $vdd
} -returnCodes error -match glob -result {CLK's rise at * s comes 0.501 ring periods after RCK rises, more than 0.4}

test lag-3 {the longest lag of unequal lags, in both orders} -body {
    set ring {0.0 1.0 2.0 3.0}
    list [format %.2f [kuntrim::wave::lag {{0.1 rise} {1.3 fall} {2.1 rise}} $ring 0 3 1.0]] \
        [format %.2f [kuntrim::wave::lag {{0.3 rise} {1.1 fall} {2.1 rise}} $ring 0 3 1.0]]
} -result {0.30 0.30}

# runs that end too early ask for the time they need

test short-1 {three rising edges of CLK are too few, and the run asks for three periods past its first} -body {
    set text [cut 1.5e-6]
    catch {kuntrim::transient::figures $text $vdd} message options
    lassign [dict get $options -errorcode] - kind needed
    list $kind [near $needed [expr {0.1e-6 + 3.3 * $period}] 1e-12] $message
} -result {SHORT 1 {CLK makes 3 edges of its first kind, fewer than one settling and two measured periods need}}

test short-2 {a CLK that never moves, with a ring that does, asks from the ring's period} -body {
    set text [waves {} [ring_edges 0.1e-6 2 4e-6]]
    catch {kuntrim::transient::figures $text $vdd} message options
    lassign [dict get $options -errorcode] - kind needed
    list $kind [near $needed [expr {0.1e-6 - 0.3e-9 + 3.3 * $period}] 1e-12]
} -result {SHORT 1}

test short-3 {a run where nothing moves asks for no time} -body {
    catch {kuntrim::transient::figures [waves {} {}] $vdd} message options
    list [dict get $options -errorcode] $message
} -result {{KUNTRIM SHORT {}} {CLK has 0 edges and RCK rises 0 times, too few to measure}}

test short-5 {measured periods that start less than a period into the run ask for one period more} -body {
    set clk [list 0.05e-6 0.2e-6 0.3833e-6 0.7167e-6 1.05e-6 1.3833e-6 1.7167e-6]
    set text [waves $clk [ring_edges 0.05e-6 2 1.9e-6] stop 1.9e-6]
    catch {kuntrim::transient::figures $text $vdd} message options
    lassign [dict get $options -errorcode] - kind needed
    list $kind [near $needed [expr {1.9e-6 + 0.66670e-6}] 1e-11] $message
} -result {SHORT 1 {the measured periods start 0.3833 us after the run, less than one period of 0.6667 us}}

test short-4 {four rising edges of CLK from its first are enough} -body {
    format %.4f [figure [cut [expr {0.1e-6 + 3.01 * $period}]] f_mhz]
} -result 1.5000

# refusals of the data

test refuse-1 {data without the IDAC column is refused} -body {
    set lines {}
    foreach line [split [string trim [nominal]] \n] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 9]]
    }
    kuntrim::transient::figures [join $lines \n] $vdd
} -returnCodes error -result {line 1 of the transient data has 10 fields, not 12}

test refuse-2 {a garbled number is refused} -body {
    kuntrim::transient::figures [regsub {\n( \S+ )0\.000000} [nominal] "\n\\10.0x0000"] $vdd
} -returnCodes error -result {line 2 of the transient data holds '0.0x0000', not a number}

test refuse-3 {empty data is refused} -body {
    kuntrim::transient::figures "" $vdd
} -returnCodes error -result {the transient data holds 0 points}

test refuse-4 {a supply that delivers no current is refused} -body {
    kuntrim::transient::figures [nominal idd -1e-6] $vdd
} -returnCodes error -result {the supply current -1e-06 A is not positive}

# one more run when the first ends too early, and no third

set stops {}
proc fake_simulate {texts folder name deck args} {
    regexp -line {^tran \S+ (\S+) } $deck -> stop
    lappend ::stops $stop
    set text [lindex $texts [expr {min([llength $::stops], [llength $texts]) - 1}]]
    kuntrim::ngspice::write_file [file join $folder $name.dat] $text
    return {}
}

proc with_runs {texts script} {
    set ::stops {}
    rename kuntrim::ngspice::simulate real_simulate
    proc kuntrim::ngspice::simulate {folder name deck args} "fake_simulate [list $texts] \$folder \$name \$deck"
    try {
        uplevel 1 $script
    } finally {
        rename kuntrim::ngspice::simulate {}
        rename real_simulate kuntrim::ngspice::simulate
    }
}

test retry-1 {a run that ends early runs once more, as long as its edges ask} -body {
    with_runs [list [cut 1.5e-6] [nominal]] {
        set figures [kuntrim::transient::run $scratch tran_0 header.spice {} 0 1.5e6 $vdd xmdn]
    }
    list [llength $stops] [format %.4g [lindex $stops 0]] [near [lindex $stops 1] [expr {0.1e-6 + 3.3 * $period}] 1e-11] \
        [format %.4f [dict get $figures f_mhz]] [dict get $figures runs]
} -result {2 2.267e-06 1 1.5000 2}

test retry-2 {a second run that ends early fails} -body {
    with_runs [list [cut 1.5e-6] [cut 1.6e-6]] {
        kuntrim::transient::run $scratch tran_0 header.spice {} 0 1.5e6 $vdd xmdn
    }
} -returnCodes error -match glob -result {tran_0.sp at code 0, 2.3* s: CLK makes 3 edges*}

test retry-3 {a run that ends early with nothing moving fails at once} -body {
    with_runs [list [waves {} {}] [nominal]] {
        catch {kuntrim::transient::run $scratch tran_0 header.spice {} 0 1.5e6 $vdd xmdn} message
    }
    list [llength $stops] $message
} -result {1 {tran_0.sp at code 0, 2.267e-06 s: CLK has 0 edges and RCK rises 0 times, too few to measure}}

test retry-4 {a run that fails its checks is not run again} -body {
    with_runs [list [stretched 0.21] [nominal]] {
        catch {kuntrim::transient::run $scratch tran_0 header.spice {} 0 1.5e6 $vdd xmdn} message
    }
    list [llength $stops] $message
} -result {1 {tran_0.sp at code 0: the two measured periods differ by 0.21 %, more than 0.2 %}}

# the transients against the DC sweep

proc run_at {code args} {
    set dc [kuntrim::sweep::read_dc [dc_text 128]]
    set run [dict merge [dict create f_mhz 1.0 idd_ua 10.0 duty_pct 50.0 \
        vn [lindex [dict get $dc vn] $code] idac [lindex [dict get $dc idac] $code]] $args]
    return $run
}

test same-1 {V(VN) 0.04 mV off the DC sweep passes, 0.06 mV fails} -body {
    set dc [kuntrim::sweep::read_dc [dc_text 128]]
    set vn [lindex [dict get $dc vn] 5]
    list [catch {kuntrim::sweep::same_circuit [run_at 5 vn [expr {$vn + 4e-5}]] $dc 5}] \
        [catch {kuntrim::sweep::same_circuit [run_at 5 vn [expr {$vn - 6e-5}]] $dc 5} message] $message
} -result {0 1 {V(VN) at code 5 is 0.291440 V in the transient and 0.291500 V in the DC sweep}}

test same-2 {IDAC 0.009 % off the DC sweep passes, 0.011 % fails} -body {
    set dc [kuntrim::sweep::read_dc [dc_text 128]]
    set idac [lindex [dict get $dc idac] 127]
    list [catch {kuntrim::sweep::same_circuit [run_at 127 idac [expr {$idac * 1.00009}]] $dc 127}] \
        [catch {kuntrim::sweep::same_circuit [run_at 127 idac [expr {$idac * 0.99989}]] $dc 127}]
} -result {0 1}

# a point's figures from the DC sweep and its transients

proc point {runs} {
    kuntrim::sweep::point_figures [kuntrim::sweep::read_dc [dc_text 128]] $runs
}

test point-1 {the DC steps times the slope between codes 0 and 127} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0] 127 [run_at 127 f_mhz 2.27]]] figures notes
    list [format %.4f [dict get $figures min_step_khz]] [format %.4g [dict get $figures slope_khz_per_na]] \
        [string match {the least step is from code * to *} [lindex $notes 0]] [dict exists $figures carry_khz]
} -result {10.0000 0.25 1 0}

test point-2 {the lowest and the highest frequency, in both orders} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0] 63 [run_at 63 f_mhz 0.9] 64 [run_at 64 f_mhz 3.0] \
        127 [run_at 127 f_mhz 2.27]]] one
    lassign [point [dict create 0 [run_at 0 f_mhz 0.9] 63 [run_at 63 f_mhz 1.0] 64 [run_at 64 f_mhz 2.27] \
        127 [run_at 127 f_mhz 3.0]]] two
    list [dict get $one f_lowest_mhz] [dict get $one f_highest_mhz] [dict get $two f_lowest_mhz] [dict get $two f_highest_mhz]
} -result {0.9 3.0 0.9 3.0}

test point-3 {the highest supply current, in both orders} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0 idd_ua 8.0] 127 [run_at 127 f_mhz 2.0 idd_ua 17.0]]] one
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0 idd_ua 17.0] 127 [run_at 127 f_mhz 2.0 idd_ua 8.0]]] two
    list [dict get $one idd_max_ua] [dict get $two idd_max_ua]
} -result {17.0 17.0}

test point-4 {the duty cycle farthest from 50 %, in both orders} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0 duty_pct 48.0] 127 [run_at 127 f_mhz 2.0 duty_pct 53.0]]] one
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0 duty_pct 53.0] 127 [run_at 127 f_mhz 2.0 duty_pct 48.0]]] two
    list [dict get $one duty_pct] [dict get $two duty_pct]
} -result {53.0 53.0}

test point-5 {the carry from 63 to 64 in the transients and in the DC sweep} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0] 63 [run_at 63 f_mhz 1.63] 64 [run_at 64 f_mhz 1.6401] \
        127 [run_at 127 f_mhz 2.27]]] figures
    list [format %.2f [dict get $figures carry_khz]] [format %.2f [dict get $figures carry_dc_khz]]
} -result {10.10 10.00}

test point-10 {a transient that ran twice is named in a note} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 1.0 runs 1] 127 [run_at 127 f_mhz 2.0 runs 2]]] figures notes
    lindex $notes end
} -result {the transients at code 127 ended too early and ran once more}

test point-6 {a point without code 127 is refused} -body {
    point [dict create 0 [run_at 0]]
} -returnCodes error -result {no transient at code 127}

test point-7 {a transient of another circuit than the DC sweep is refused} -body {
    point [dict create 0 [run_at 0] 127 [run_at 127 f_mhz 2.0 vn 0.2]]
} -returnCodes error -result {V(VN) at code 127 is 0.200000 V in the transient and 0.328100 V in the DC sweep}

test point-8 {an IDAC that does not rise is refused} -body {
    set dc [kuntrim::sweep::read_dc [dc_text 128 unit -1e-9]]
    set runs {}
    foreach code {0 127} {
        dict set runs $code [dict create f_mhz 1.0 idd_ua 10.0 duty_pct 50.0 vn [lindex [dict get $dc vn] $code] \
            idac [lindex [dict get $dc idac] $code]]
    }
    kuntrim::sweep::point_figures $dc $runs
} -returnCodes error -result {IDAC does not rise from code 0 to code 127 (2.56e-06 A to 2.433e-06 A)}

test point-9 {a falling frequency makes the step negative} -body {
    lassign [point [dict create 0 [run_at 0 f_mhz 2.0] 127 [run_at 127 f_mhz 1.0]]] figures
    expr {[dict get $figures min_step_khz] < 0}
} -result 1

test codes-1 {a corner runs four codes, a sample two, and a garbled seed is refused} -body {
    list [kuntrim::sweep::codes ""] [kuntrim::sweep::codes 7] [catch {kuntrim::sweep::codes 7x} message] $message
} -result {{0 63 64 127} {0 127} 1 {SIGNOFF_SEED '7x' is not a whole number}}

# the two resistor sections

proc res_runs {low_bcs low_wcs high_bcs high_wcs} {
    dict create bcs [dict create 0 [dict create f_mhz $low_bcs idd_ua 8.0] 127 [dict create f_mhz $high_bcs idd_ua 17.0]] \
        wcs [dict create 0 [dict create f_mhz $low_wcs idd_ua 7.0] 127 [dict create f_mhz $high_wcs idd_ua 15.0]]
}

test res-1 {the higher code-0 and the lower code-127 frequency, in both orders} -body {
    lassign [kuntrim::range_res::figures [res_runs 1.0 0.8 2.5 2.9]] one
    lassign [kuntrim::range_res::figures [res_runs 0.8 1.0 2.9 2.5]] two
    list [dict get $one f_lowest_res_mhz] [dict get $one f_highest_res_mhz] \
        [dict get $two f_lowest_res_mhz] [dict get $two f_highest_res_mhz] [dict get $one idd_res_max_ua]
} -result {1.0 2.5 1.0 2.5 17.0}

# the four runs with the given supply currents, bcs then wcs, code 0 then 127
proc res_currents {currents} {
    set runs {}
    foreach {section code} {bcs 0 bcs 127 wcs 0 wcs 127} current $currents {
        dict set runs $section $code [dict create f_mhz [expr {$code ? 2.5 : 1.0}] idd_ua $current]
    }
    return $runs
}

test res-3 {the highest supply current at each of the four runs in turn, and the note naming it} -body {
    set result {}
    foreach currents {{17.5 17.0 16.0 15.0} {15.0 17.5 17.0 16.0} {16.0 15.0 17.5 17.0} {17.0 16.0 15.0 17.5}} {
        lassign [kuntrim::range_res::figures [res_currents $currents]] figures notes
        lappend result [dict get $figures idd_res_max_ua] [lindex $notes 1]
    }
    set result
} -result {17.5 {the highest supply current is at code 0 with res_bcs}\
    17.5 {the highest supply current is at code 127 with res_bcs}\
    17.5 {the highest supply current is at code 0 with res_wcs}\
    17.5 {the highest supply current is at code 127 with res_wcs}}

test res-4 {the notes name the sections of the fastest code 0 and the slowest code 127, in both orders} -body {
    lassign [kuntrim::range_res::figures [res_runs 1.0 0.8 2.5 2.9]] - one
    lassign [kuntrim::range_res::figures [res_runs 0.8 1.0 2.9 2.5]] - two
    list [lindex $one 0] [lindex $two 0]
} -result {{code 0 runs fastest with res_bcs, code 127 slowest with res_bcs}\
    {code 0 runs fastest with res_wcs, code 127 slowest with res_wcs}}

test res-2 {a missing section is refused} -body {
    set runs [res_runs 1.0 0.8 2.5 2.9]
    dict unset runs wcs 127
    kuntrim::range_res::figures $runs
} -returnCodes error -result {no transient at code 127 with res_wcs}

# the benches as signoff runs them

proc bench_run {bench netlist_text} {
    set folder [file join $::scratch $bench]
    file mkdir $folder
    regsub -all {/\S+(/ihp-sg13g2/libs\.tech/)} [viewFile reference_header_tt_27.spice $::fixtures] \
        "$::env(PDK_ROOT)\\1" text
    set header [write header.spice $text\n]
    set netlist [write $bench.spice $netlist_text]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt_27 SIGNOFF_SEED= PDK=ihp-sg13g2 [info nameofexecutable] \
        [file join $::root benches $bench.tcl] 2>@1} message]
    list $code $message [file exists [file join $folder .spiceinit]]
}

test bench-1 {a sweep whose simulation fails fails the bench and writes no .spiceinit} -body {
    lassign [bench_run sweep $dac_lines] code message init
    list $code [string match "sweep bench at tt_27: ngspice failed on dc.sp*" $message] $init
} -result {1 1 0}

test bench-2 {a range_res run whose simulation fails fails the bench} -body {
    lassign [bench_run range_res $dac_lines] code message init
    list $code [string match "range_res bench at tt_27: ngspice failed on tran_0_bcs.sp*" $message] $init
} -result {1 1 0}

test bench-3 {the sweep outside signoff fails} -body {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $root benches sweep.tcl] 2>@1} message]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

# one point of the tt_27 run against figures computed outside the bench

proc recorded {name} {
    join [lsearch -all -inline -not -regexp [split [viewFile $name $::cases] \n] {^#}] \n
}

proc run_figures {} {
    set names [kuntrim::sweep::figure_names $kuntrim::sweep::corner_codes]
    kuntrim::ngspice::read_log [recorded tt_27_run.txt] $names
}

# The DC sweep's step from 63 to 64 times the slope must give the step that
# the transients at codes 63 and 64 show, within 2 %, so a factor of two or a
# slope of the wrong sign fails. The run read 15.791 kHz against 15.855 kHz.
test carry-1 {the carry from 63 to 64 of the DC sweep and the slope against the two transients at tt_27} -body {
    set run [run_figures]
    set dc [kuntrim::sweep::read_dc [recorded tt_27_dc.dat]]
    set idac [dict get $dc idac]
    set slope [expr {([dict get $run f_127_mhz] - [dict get $run f_0_mhz]) / ([lindex $idac 127] - [lindex $idac 0])}]
    set step [expr {([lindex $idac 64] - [lindex $idac 63]) * $slope * 1e3}]
    set transient [expr {([dict get $run f_64_mhz] - [dict get $run f_63_mhz]) * 1e3}]
    list [near [expr {$step / $transient}] 1.0 0.02] [near $step [dict get $run carry_dc_khz] 0.01] \
        [near $transient [dict get $run carry_khz] 0.01]
} -result {1 1 1}

test carry-2 {the run's least step is the least of the recorded DC sweep times its slope} -body {
    set run [run_figures]
    set dc [kuntrim::sweep::read_dc [recorded tt_27_dc.dat]]
    set idac [dict get $dc idac]
    set slope [expr {([dict get $run f_127_mhz] - [dict get $run f_0_mhz]) / ([lindex $idac 127] - [lindex $idac 0])}]
    lassign [kuntrim::sweep::least_step $idac $slope] code step
    list $code [near $step [dict get $run min_step_khz] 0.001]
} -result {3 1}

# Read off tt_27_period.txt, the transient at code 127, whose CLK fell first
# and was measured between its falls. Each crossing of 0.6 V lies between
# its two samples: falls at 388.90950832 ns + 0.91648 x 1.2311 ps,
# 747.03674220 ns + 0.08689 x 1.2670 ps and 1105.1613743 ns + 0.91440 x
# 1.2306 ps, rises at 568.01126395 ns + 0.30284 x 3.7890 ps and
# 926.13842419 ns + 0.39533 x 3.8383 ps. The second period is high from
# 926.13994 ns to 1105.16250 ns of 358.12565 ns, 49.98876 %, and the first
# 49.98920 %, so the run reports 49.98876 %.
set read_crossings {388.91063659e-9 568.01241143e-9 747.03685228e-9 926.13994159e-9 1105.1624996e-9}
set read_duty 49.98876

test period-1 {the crossings of the last two periods at code 127 are the ones read off the samples} -body {
    lassign [kuntrim::ngspice::read_data [recorded tt_27_period.txt] $kuntrim::transient::signals] times columns
    set result {}
    foreach crossing [kuntrim::wave::crossings $times [dict get $columns clk] 0.6] expected $read_crossings {
        lappend result [lindex $crossing 1] [near [lindex $crossing 0] $expected 1e-16]
    }
    set result
} -result {fall 1 rise 1 fall 1 rise 1 fall 1}

test period-2 {the run's duty cycle at tt_27 is the one read off the samples within 0.002 %} -body {
    set duty [dict get [run_figures] duty_pct]
    list [near $duty $read_duty 0.002] [near [expr {100.0 - $duty}] $read_duty 0.002]
} -result {1 0}

test period-3 {the bench's procedures on the samples give the hand reading} -body {
    lassign [kuntrim::ngspice::read_data [recorded tt_27_period.txt] $kuntrim::transient::signals] times columns
    set clk [kuntrim::wave::crossings $times [dict get $columns clk] 0.6]
    set duties [kuntrim::wave::duties [kuntrim::wave::edges $clk fall 0] [kuntrim::wave::edges $clk rise 0] fall]
    format %.5f [kuntrim::wave::worst_duty $duties]
} -result 49.98876

file delete -force $scratch
cleanupTests
