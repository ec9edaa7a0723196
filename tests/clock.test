package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases clock]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests clock]
file delete -force $scratch
file mkdir $scratch

set vdd 1.2
set period [expr {1e-6 / 1.5}]

source [file join [file dirname [file normalize [info script]]] common.tcl]

# a square wave: low before its first edge, toggling at each edge, and at
# vdd/2 on a sample taken at an edge
proc level {edges time {initial 0}} {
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

# CLK edges from the first rise, one high and one low phase a period
proc clock_edges {first duties {stop 20e-6}} {
    set edges {}
    set time $first
    set index 0
    while {$time + $::period < $stop} {
        set duty [lindex $duties [expr {min($index, [llength $duties] - 1)}]]
        lappend edges $time [expr {$time + $duty / 100.0 * $::period}]
        set time [expr {$time + $::period}]
        incr index
    }
    return $edges
}

# The restored ring toggles ratio times a CLK period, lead seconds ahead of
# CLK's rising edge. A CLK whose duty is off 50 % needs a lead of more than
# the offset, so that each CLK edge still follows one rising edge of RCK.
proc ring_edges {first ratio {stop 20e-6} {lead 0.3e-9}} {
    set edges {}
    set half [expr {$::period / $ratio / 2.0}]
    for {set time [expr {$first - $lead}]} {$time < $stop} {set time [expr {$time + $half}]} {
        lappend edges $time
    }
    return $edges
}

# transient data as wrdata writes it: time and value of CLK, CLKB, the ring and i(vdd)
proc waves {clk rck args} {
    set options [dict merge {clkb "" idd 9e-6 idd_off 8e-9 clk_initial 0 stop 20e-6} $args]
    set clkb [dict get $options clkb]
    if {$clkb eq ""} {
        set clkb $clk
    }
    # grid points within a picosecond of an edge give way to it
    set edges [lsort -real -unique [concat $clk $rck $clkb]]
    set skip {}
    foreach edge $edges {
        set index [expr {round($edge / 10e-9)}]
        if {abs($index * 10e-9 - $edge) < 1e-12} {
            dict set skip $index 1
        }
    }
    set times $edges
    for {set i 0} {$i <= [dict get $options stop] / 10e-9 + 0.5} {incr i} {
        if {![dict exists $skip $i]} {
            lappend times [expr {$i * 10e-9}]
        }
    }
    set times [lsort -real -unique $times]
    set lines {}
    foreach time $times {
        set supply [expr {$time <= 2e-6 ? [dict get $options idd_off] : [dict get $options idd]}]
        set v_clk [level $clk $time [dict get $options clk_initial]]
        set v_clkb [expr {$::vdd - [level $clkb $time [dict get $options clk_initial]]}]
        lappend lines [format " %.15e %.6f %.15e %.6f %.15e %.6f %.15e %.6e" $time $v_clk $time $v_clkb \
            $time [level $rck $time] $time [expr {-$supply}]]
    }
    return [join $lines \n]\n
}

proc nominal {args} {
    set stop [expr {[dict exists $args stop] ? [dict get $args stop] : 20e-6}]
    waves [clock_edges 5e-6 50 $stop] [ring_edges 5e-6 2 $stop] {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figure {text name} {
    dict get [kuntrim::transient::startup_figures $text $::vdd] $name
}

# crossings and averages

test crossings-1 {rises and falls at vdd/2, interpolated between samples} {
    kuntrim::wave::crossings {0 1 2 3 4} {0 1 0 0.2 1} 0.5
} {{0.5 rise} {1.5 fall} {3.375 rise}}

test crossings-2 {a sample exactly at the level counts once} {
    kuntrim::wave::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5
} {{1.0 rise} {3.0 fall}}

test mean-1 {the mean of a ramp over part of the data, ends interpolated} {
    format %.6f [kuntrim::wave::mean {0 1 2 3} {0 2 4 6} 0.5 2.5]
} 3.000000

test mean-2 {a span outside the data is refused} -body {
    kuntrim::wave::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -result {the data from 0 to 2 s does not hold 1 to 3 s}

# figures of a clean run

test figures-1 {a 1.5 MHz clock at 50 % with the ring at twice its rate} -body {
    set figures [kuntrim::transient::startup_figures [nominal] $vdd]
    list [near [dict get $figures f_mhz] 1.5 1e-9] [near [dict get $figures ring_mhz] 3.0 1e-6] \
        [near [dict get $figures duty_pct] 50 1e-6] [near [dict get $figures idd_ua] 9.0 1e-9] \
        [near [dict get $figures idd_off_ua] 0.008 1e-9] [dict get $figures clk_off_v] \
        [dict get $figures clkb_off_v] [near [dict get $figures first_edge_us] 3.0 1e-9] \
        [near [dict get $figures first_phase_pct] 50 1e-6]
} -result {1 1 1 1 1 0.0 1.2 1 1}

test figures-2 {a 30 % duty reads 30 and not 70, so the edges are not swapped} -body {
    set text [waves [clock_edges 5e-6 30] [ring_edges 5e-6 2 20e-6 [expr {0.26 * $period}]]]
    format %.4f [figure $text duty_pct]
} -result 30.0000

# the worst duty cycle, in both orders

proc two_duties {first second} {
    set count [expr {[llength [clock_edges 5e-6 50]] / 2}]
    set duties [lrepeat [expr {$count - 3}] 50]
    lappend duties $first $second 50
    waves [clock_edges 5e-6 $duties] [ring_edges 5e-6 2 20e-6 [expr {0.1 * $::period}]]
}

test duty-1 {of 48 % and 53 % the bench reports 53 %} -body {
    format %.4f [figure [two_duties 48 53] duty_pct]
} -result 53.0000

test duty-2 {of 53 % and 48 % the bench reports 53 %} -body {
    format %.4f [figure [two_duties 53 48] duty_pct]
} -result 53.0000

test duty-3 {of 47 % and 52 % the bench reports 47 %} -body {
    format %.4f [figure [two_duties 47 52] duty_pct]
} -result 47.0000

test duty-4 {a period with two falls is refused} -body {
    kuntrim::wave::duties {0 1 2} {0.5 1.2 1.5}
} -returnCodes error -result {CLK falls 2 times in the period from 1 to 2 s}

test duty-5 {a period with no fall is refused} -body {
    kuntrim::wave::duties {0 1 2} {0.5}
} -returnCodes error -result {CLK falls 0 times in the period from 1 to 2 s}

# the agreement of the two periods

proc stretched {percent} {
    set edges [clock_edges 5e-6 50]
    # one more rising edge makes the last period longer by percent, with its
    # fall moved to half of it
    set last [lindex $edges end-1]
    set end [expr {$last + $::period * (1 + $percent / 100.0)}]
    set edges [lreplace $edges end end [expr {0.5 * ($last + $end)}] $end]
    waves $edges [ring_edges 5e-6 2] stop [expr {$end + 50e-9}]
}

test agree-1 {two periods 0.19 % apart pass} -body {
    format %.3f [figure [stretched 0.19] period_change_pct]
} -result 0.190

test agree-2 {two periods 0.21 % apart fail the run} -body {
    kuntrim::transient::startup_figures [stretched 0.21] $vdd
} -returnCodes error -result {the two measured periods differ by 0.21 %, more than 0.2 %}

# the ring against the divider

test ring-1 {a ring 0.09 % off twice CLK passes} -body {
    format %.3f [figure [waves [clock_edges 5e-6 50] [ring_edges 5e-6 [expr {2 * 1.0009}]]] ring_error_pct]
} -result 0.090

test ring-2 {a ring 0.11 % off twice CLK fails the run} -body {
    kuntrim::transient::startup_figures [waves [clock_edges 5e-6 50] [ring_edges 5e-6 [expr {2 * 1.0011}]]] $vdd
} -returnCodes error -result {the ring runs at 2.0022 times CLK, not twice within 0.1 %}

test ring-3 {a divider that counts to three fails the run} -body {
    kuntrim::transient::startup_figures [waves [clock_edges 5e-6 50] [ring_edges 5e-6 3]] $vdd
} -returnCodes error -result {the ring runs at 3 times CLK, not twice within 0.1 %}

# the off state and the first period

test off-1 {a CLK high and a CLKB low while EN is low show in their figures} -body {
    set figures [kuntrim::transient::startup_figures [waves [clock_edges 5e-6 50] [ring_edges 5e-6 2] clk_initial 1] $vdd]
    list [dict get $figures clk_off_v] [dict get $figures clkb_off_v]
} -result {1.2 0.0}

# CLK and CLKB moved while EN is low, each move a line number of the 10 ns
# grid and a value; line 200 is the sample at 2 us, when EN rises
proc off_moved {text clk clkb} {
    set lines [split [string trim $text \n] \n]
    foreach {field moves} [list 1 $clk 3 $clkb] {
        foreach {number value} $moves {
            set words [regexp -all -inline {\S+} [lindex $lines $number]]
            if {abs([lindex $words 0] - $number * 10e-9) > 1e-15} {
                error "line $number is at [lindex $words 0] s, off the grid"
            }
            lset words $field [format %.6f $value]
            lset lines $number " [join $words]"
        }
    }
    return [join $lines \n]\n
}

test off-2 {the highest CLK and the lowest CLKB while EN is low, in both orders} -body {
    set one [kuntrim::transient::startup_figures [off_moved [nominal] {50 0.08 150 0.03} {60 1.15 160 1.19}] $vdd]
    set two [kuntrim::transient::startup_figures [off_moved [nominal] {50 0.03 150 0.08} {60 1.19 160 1.15}] $vdd]
    list [dict get $one clk_off_v] [dict get $one clkb_off_v] [dict get $two clk_off_v] [dict get $two clkb_off_v]
} -result {0.08 1.15 0.08 1.15}

test off-3 {the sample before EN rises is in the off state, the one at its rise is not} -body {
    set figures [kuntrim::transient::startup_figures [off_moved [nominal] {199 0.05 200 0.3} {199 1.17 200 0.9}] $vdd]
    list [dict get $figures clk_off_v] [dict get $figures clkb_off_v]
} -result {0.05 1.17}

test first-1 {a short first low phase sets the figure} -body {
    set edges [clock_edges 5e-6 50]
    set rest [lrange $edges 2 end]
    set shifted [lmap edge $rest {expr {$edge - 0.4 * $period}}]
    set edges [concat [lrange $edges 0 1] $shifted]
    set ring [concat [expr {5e-6 - 0.3e-9}] [expr {5e-6 + 0.25 * $period}] [expr {5e-6 + 0.5 * $period - 0.3e-9}] \
        [expr {5e-6 + 0.55 * $period}] [ring_edges [lindex $shifted 0] 2]]
    format %.2f [figure [waves $edges $ring] first_phase_pct]
} -result 10.00

test first-2 {a CLK already high at EN counts its first high phase from EN} -body {
    set edges [concat 2.1e-6 [clock_edges 2.2e-6 50]]
    set figures [kuntrim::transient::startup_figures [waves $edges [concat 2.05e-6 2.15e-6 [ring_edges 2.2e-6 2]]] $vdd]
    list [format %.2f [dict get $figures first_edge_us]] [format %.2f [dict get $figures first_phase_pct]]
} -result {0.10 15.00}

# refusals

test refuse-1 {data without the supply column is refused} -body {
    set lines {}
    foreach line [split [string trim [nominal]] \n] {
        lappend lines [join [lrange [regexp -all -inline {\S+} $line] 0 5]]
    }
    kuntrim::transient::startup_figures [join $lines \n] $vdd
} -returnCodes error -result {line 1 of the transient data has 6 fields, not 8}

test refuse-2 {a garbled number is refused} -body {
    set text [nominal]
    set text [regsub {\n( \S+ )0\.000000} $text "\n\\10.0x0000"]
    kuntrim::transient::startup_figures $text $vdd
} -returnCodes error -match glob -result {line 2 of the transient data holds '0.0x0000', not a number}

test refuse-3 {empty data is refused} -body {
    kuntrim::transient::startup_figures "" $vdd
} -returnCodes error -result {the transient data holds 0 points}

test refuse-4 {a run that stops after four rising edges of CLK is refused} -body {
    kuntrim::transient::startup_figures [nominal stop 8e-6] $vdd
} -returnCodes error -result {CLK rises 4 times after EN rises, fewer than 5}

test refuse-5 {a run with five rising edges of CLK is measured} -body {
    format %.4f [figure [nominal stop 8.7e-6] f_mhz]
} -result 1.5000

test refuse-6 {a supply that delivers no current is refused} -body {
    kuntrim::transient::startup_figures [nominal idd -1e-6] $vdd
} -returnCodes error -result {the supply current -1e-06 A is not positive}

test refuse-7 {data that starts after EN rises is refused} -body {
    set lines {}
    foreach line [split [string trim [nominal]] \n] {
        if {[lindex $line 0] > 2.5e-6} {
            lappend lines $line
        }
    }
    kuntrim::transient::startup_figures [join $lines \n] $vdd
} -returnCodes error -match glob -result {the data holds 0 samples before EN rises}

# start-up: the first period from which every later one stays within 1 %

# rising edges of CLK whose periods are the settled one stretched by each
# error in %, then settled more periods
proc startup_rises {errors settled} {
    set time 4e-6
    set rises [list $time]
    foreach error [concat $errors [lrepeat $settled 0]] {
        set time [expr {$time + $::period * (1.0 + $error / 100.0)}]
        lappend rises $time
    }
    return $rises
}

test startup-1 {a period 1.01 % long has not started, the next at 0.99 % has} -body {
    set rises [startup_rises {5 1.01 0.99 0.5} 3]
    expr {[kuntrim::wave::startup $rises $period] == [lindex $rises 2]}
} -result 1

test startup-2 {a period 1.01 % short has not started either} -body {
    set rises [startup_rises {-5 -1.01 -0.99 -0.5} 3]
    expr {[kuntrim::wave::startup $rises $period] == [lindex $rises 2]}
} -result 1

test startup-3 {a period that leaves the band again moves the start after it} -body {
    set rises [startup_rises {5 0.9 1.2 0.5} 3]
    expr {[kuntrim::wave::startup $rises $period] == [lindex $rises 3]}
} -result 1

test startup-4 {a clock within 1 % only in the measured two periods is refused} -body {
    kuntrim::wave::startup [startup_rises {5 4 3 2} 2] $period
} -returnCodes error -result {CLK's periods come within 1 % of the settled one only in the measured two}

test startup-5 {a clock within 1 % one period before the measured two has started} -body {
    set rises [startup_rises {5 4 3 2} 3]
    expr {[kuntrim::wave::startup $rises $period] == [lindex $rises 4]}
} -result 1

test startup-6 {three rises are too few} -body {
    kuntrim::wave::startup [startup_rises {} 2] $period
} -returnCodes error -result {CLK rises 3 times after EN rises, too few for its start-up}

test startup-7 {a clock settled from its first rise starts there, 3 us after EN} -body {
    format %.6f [figure [nominal] startup_us]
} -result 3.000000

# the order of CLK's and RCK's edges

test order-1 {a CLK edge that follows two rising edges of RCK is refused} -body {
    set clk {{1.0 rise} {2.0 fall} {3.0 rise}}
    set rck {{0.9 rise} {1.4 fall} {1.6 rise} {1.7 fall} {1.9 rise} {2.5 fall} {2.9 rise}}
    kuntrim::wave::edge_order $clk $rck 0.5
} -returnCodes error -result {CLK's fall at 2 s follows 2 rising edges of RCK since 1 s, not one}

test order-2 {a first CLK edge before any rising edge of RCK is refused} -body {
    set clk {{1.0 rise} {2.0 fall}}
    set rck {{1.0 fall} {1.5 rise} {1.8 fall}}
    kuntrim::wave::edge_order $clk $rck 0.5
} -returnCodes error -result {CLK's rise at 1 s follows 0 rising edges of RCK since 0.5 s, not one}

test order-3 {each CLK edge after one rising edge of RCK passes, edges before start are left out} -body {
    set clk {{0.2 rise} {1.0 rise} {2.0 fall} {3.0 rise}}
    set rck {{0.1 rise} {0.9 rise} {1.4 fall} {1.9 rise} {2.5 fall} {2.9 rise}}
    kuntrim::wave::edge_order $clk $rck 0.5
} -result {}

# Runs of the startup deck at tt_27 written by make divider-case, thinned
# to the samples around each crossing. With trtol=7 the flip-flop toggled at
# the ring's first falling edge and ran inverted, and every other check of
# the bench passes it.
proc divider_run {name} {
    join [lsearch -all -inline -not -regexp [split [viewFile $name.txt $::cases] \n] {^#}] \n
}

test divider-1 {the run at trtol=7 fails: CLK rises before the ring first rises} -body {
    kuntrim::transient::startup_figures [divider_run divider_trtol7_tt_27] $vdd
} -returnCodes error -result {CLK's rise at 4.86353e-06 s follows 0 rising edges of RCK since 2e-06 s, not one}

test divider-2 {the run at trtol=2 passes, with CLK near 1.53 MHz and the ring at twice its rate} -body {
    set figures [kuntrim::transient::startup_figures [divider_run divider_trtol2_tt_27] $vdd]
    list [near [dict get $figures f_mhz] 1.535 0.01] [near [dict get $figures ring_error_pct] 0 0.1]
} -result {1 1}

# Read off the run at trtol=2: the CLK period from the rise at 11.259512 us
# to the one at 11.920499 us is 1.434 % longer than the last two periods'
# mean of 0.6516407 us, and the period from 11.920499 us to 12.577938 us
# 0.890 % longer, with every later one closer still. EN rose at 2 us.
test divider-4 {the start-up of the run at trtol=2 is the one read off its crossings} -body {
    format %.4f [dict get [kuntrim::transient::startup_figures [divider_run divider_trtol2_tt_27] $vdd] startup_us]
} -result 9.9205

test divider-3 {the two runs differ in their trtol alone} -body {
    set normal [split [viewFile divider_trtol2_tt_27_header.spice $cases] \n]
    set inverted [split [viewFile divider_trtol7_tt_27_header.spice $cases] \n]
    set differing {}
    foreach a [lrange $normal 1 end] b [lrange $inverted 1 end] {
        if {$a ne $b} {
            lappend differing [string map {trtol=2 TRTOL} $a] [string map {trtol=7 TRTOL} $b]
        }
    }
    list [llength $differing] [expr {[lindex $differing 0] eq [lindex $differing 1]}] \
        [expr {[lrange [split [viewFile divider_trtol2_tt_27.sp $cases] \n] 1 end]
            eq [lrange [split [viewFile divider_trtol7_tt_27.sp $cases] \n] 1 end]}]
} -result {2 1 1}

# equal time points, which ngspice writes at a breakpoint

test time-1 {a time point written twice is read, and the figures stay those of the data without it} -body {
    set text [nominal]
    set lines [split [string trim $text] \n]
    set index [lsearch -regexp $lines {^ 1\.000000000000000e-05 }]
    set doubled [join [linsert $lines $index [lindex $lines $index]] \n]
    set once [kuntrim::transient::startup_figures $text $vdd]
    set twice [kuntrim::transient::startup_figures $doubled $vdd]
    list [expr {[llength $lines] + 1 == [llength [split $doubled \n]]}] [expr {$once eq $twice}]
} -result {1 1}

test time-2 {a time that goes back is refused} -body {
    set lines [split [string trim [nominal]] \n]
    set index [lsearch -regexp $lines {^ 1\.000000000000000e-05 }]
    lset lines $index [string map {1.000000000000000e-05 0.999999999999999e-05} [lindex $lines $index]]
    set lines [linsert $lines $index+2 [lindex $lines $index]]
    kuntrim::transient::startup_figures [join $lines \n] $vdd
} -returnCodes error -match glob -result {line * of the transient data goes back in time}

test time-3 {the mean over two equal time points is the mean without them} -body {
    format %.6f [kuntrim::wave::mean {0 1 1 2 3} {0 2 2 4 6} 0.5 2.5]
} -result 3.000000

# the deck and the bench under signoff

set sizes [kuntrim::size::load [file join $root sizes trim_osc.tcl]]

test deck-1 {the deck sets the typical code, loads CLK and CLKB with 20 fF and starts with EN low} -body {
    set deck [kuntrim::transient::startup_deck header.spice {trim_osc.spice} 44 tran.dat]
    list [regexp -all -line {^vtrim[0-9] trim[0-9] 0 \{vdd\}$} $deck] \
        [regexp -line {^vtrim5 trim5 0 \{vdd\}$} $deck] [regexp -line {^vtrim6 trim6 0 0$} $deck] \
        [regexp -line {^cclk clk 0 20f$} $deck] [regexp -line {^cclkb clkb 0 20f$} $deck] \
        [regexp -line {^ven en 0 pwl\(0 0 2e-0?6 0 2\.001e-0?6 \{vdd\}\)$} $deck] \
        [regexp -line {^\.include header\.spice$} $deck] [regexp -line {^\.include trim_osc\.spice$} $deck]
} -result {3 1 1 1 1 1 1 1}

test deck-2 {a code outside 0..127 is refused} -body {
    kuntrim::transient::startup_deck header.spice {trim_osc.spice} 128 tran.dat
} -returnCodes error -result {code '128' is not in 0..127}

test bench-1 {the bench outside signoff fails} -body {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set code [catch {exec [info nameofexecutable] [file join $root benches startup.tcl] 2>@1} message]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test bench-2 {a run whose netlist lacks trim_osc fails the bench and writes no .spiceinit} -body {
    set folder [file join $scratch failed]
    file mkdir $folder
    regsub -all {/\S+(/ihp-sg13g2/libs\.tech/)} [viewFile reference_header_tt_27.spice $fixtures] \
        "$::env(PDK_ROOT)\\1" text
    set header [write header.spice $text\n]
    set netlist [write empty.spice "* no cells\n"]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_CORNER=tt_27 PDK=ihp-sg13g2 [info nameofexecutable] [file join $root benches startup.tcl] 2>@1} message]
    list $code [string match "*startup bench at tt_27: ngspice*" $message] \
        [file exists [file join $folder .spiceinit]]
} -result {1 1 0}

test predict-1 {the prediction reads the drawn sizes: a larger base leg raises it} -body {
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set lut [file join $root build lut]
    set drawn [kuntrim::startup::predicted $spec $lut $sizes tt_27 typ]
    set wider $sizes
    dict set wider base_units [expr {[dict get $sizes base_units] + 8}]

    # one more coarse finger in the base leg's bus, as the sizes draw it
    set dac [dict get $sizes cells dac]
    set name [lsearch -inline -regexp [dict keys $dac] {^MBASE\[\d+:0\]$}]
    regexp {^MBASE\[(\d+):0\]$} $name -> high
    dict set dac "MBASE\[[expr {$high + 1}]:0\]" [dict get $dac $name]
    dict unset dac $name
    dict set wider cells dac $dac
    set raised [kuntrim::startup::predicted $spec $lut $wider tt_27 typ]
    expr {$raised > $drawn * 1.03}
} -result 1

# one point of the tt_27 run against figures read and summed outside the bench

proc run_figures {} {
    set text [viewFile tt_27_run.txt $::cases]
    kuntrim::ngspice::read_log $text [kuntrim::startup::figure_names]
}

# Read off tt_27_period.txt, each crossing of 0.6 V interpolated between its
# two samples: the rise at 19.103535596 us + 0.85643 x 3.849 ps, the fall at
# 19.429317359 us + 0.47789 x 1.204 ps and the rise at 19.755166354 us +
# 0.79855 x 3.853 ps, so 0.32578 us high in 0.65163 us.
set read_crossings {19.1035388924e-6 19.4293179344e-6 19.7551694308e-6}
set read_duty 49.99444

test period-1 {the crossings of one period at tt_27 are the ones read off its samples} -body {
    set lines [lsearch -all -inline -not -regexp [split [viewFile tt_27_period.txt $cases] \n] {^#}]
    lassign [kuntrim::ngspice::read_data [join $lines \n] $kuntrim::transient::startup_signals] times columns
    set found [kuntrim::wave::crossings $times [dict get $columns clk] [expr {$vdd / 2.0}]]
    set result {}
    foreach crossing $found expected $read_crossings {
        lappend result [lindex $crossing 1] [near [lindex $crossing 0] $expected 1e-15]
    }
    set result
} -result {rise 1 fall 1 rise 1}

test period-2 {the bench's duty cycle at tt_27 is the one read off its samples within 0.002 %} -body {
    set duty [dict get [run_figures] duty_pct]
    list [near $duty $read_duty 0.002] [near [expr {100.0 - $duty}] $read_duty 0.002]
} -result {1 0}

# IREF, the divider, the OTA's three branches, IDAC at the typical code and
# its copy into VP from the operating point of tests/cases/reference, the
# three ring nodes charged once a ring period, and the two 20 fF loads once a
# CLK period. The crowbar currents of the ring, the edge restorer and the
# flip-flop are left out, so the transient's supply current must exceed the
# sum, by less than a quarter.
test branches-1 {the bench's supply current at tt_27 against the branch currents of one operating point} -body {
    set op [kuntrim::ngspice::read_log [viewFile op_run.txt [file join $root tests cases reference]] \
        [kuntrim::reference::op_names]]
    set run [run_figures]
    set code [dict get $sizes typical_code]
    set unit [expr {([dict get $op idac_127] - [dict get $op idac_0]) / 127.0}]
    set idac [expr {([dict get $sizes base_units] + $code) * $unit}]
    set copy [dict get $sizes cells dac MCOPY]
    set diode [dict get $sizes cells dac MDN]
    set ratio [expr {double([dict get $copy w]) / [dict get $copy l] / ([dict get $diode w] / double([dict get $diode l]))}]
    set static 0.0
    foreach name {iref divider bias tail load} {
        set static [expr {$static + [dict get $op $name]}]
    }
    set static [expr {$static + $idac * (1.0 + $ratio)}]

    # the splitter's share in the dump, and the coarse finger of its gate bias twice
    set static [expr {$static + (8 - $code % 8 + 16) * $unit}]

    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set model [kuntrim::delay::model [kuntrim::size::drawn $spec $sizes] [file join $root build lut] tt_27 typ]
    set node [dict get [kuntrim::delay::at_code $model $code] c_node]
    set ring [expr {[dict get $spec design stages] * $node * $vdd * [dict get $run ring_mhz] * 1e6}]
    set loads [expr {2 * 20e-15 * $vdd * [dict get $run f_mhz] * 1e6}]

    set sum [expr {($static + $ring + $loads) * 1e6}]
    set share [expr {[dict get $run idd_ua] / $sum}]
    if {$share < 1.0 || $share > 1.25} {
        return [format "bench %.4f uA, sum of branches %.4f uA" [dict get $run idd_ua] $sum]
    }
    return ok
} -result ok

file delete -force $scratch
cleanupTests
