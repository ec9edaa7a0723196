package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set lut [file join $root build lut]
set spec_path [file join $root spec trim_osc.tcl]
set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

# The file's one spread, with its table, starts here and runs beside the
# tests below, so that on a second core its 40 s overlap theirs. spread-1 and
# spread-2 wait for it.
set spread_table [file join $root build tests spread_table.rst]
set spread_progress [file join $root build tests spread_progress.txt]
file mkdir [file dirname $spread_table]
file delete $spread_table $spread_progress
set spread_channel [open |[list {*}$kuntrim spread -table $spread_table $spec_path 2> $spread_progress] r]

# the spread's standard output, or its failure with its standard error
proc spread_output {} {
    if {![info exists ::spread_run]} {
        set output [read $::spread_channel]
        if {[catch {close $::spread_channel}]} {
            set progress [viewFile [file tail $::spread_progress] [file dirname $::spread_progress]]
            set ::spread_run [list 1 "kuntrim spread failed: $progress"]
        } else {
            set ::spread_run [list 0 $output]
        }
    }
    lassign $::spread_run failed result
    if {$failed} {
        error $result
    }
    return $result
}

# the drawn design of sizes/trim_osc.tcl, which every comparison with a simulation takes
proc model {corner res} {
    package require kuntrim
    if {![file exists [file join $::lut manifest]]} {
        error "no tables in $::lut; run make lut"
    }
    set spec [kuntrim::spec::load $::spec_path]
    set drawn [kuntrim::size::drawn $spec [kuntrim::size::load [file join $::root sizes trim_osc.tcl]]]
    return [kuntrim::delay::model $drawn $::lut $corner $res]
}

proc drawn_base {} {
    dict get [kuntrim::size::load [file join $::root sizes trim_osc.tcl]] base_units
}

# a copy of the sizes file with its base leg changed by whole coarse fingers
proc sizes_with_base {base} {
    set text [viewFile trim_osc.tcl [file join $::root sizes]]
    if {[regsub -line {^base_units +\d+$} $text "base_units    $base" text] != 1} {
        error "the sizes file has no base_units line"
    }
    set fingers [expr {$base / 8}]
    if {[regsub -line {^( +)MBASE\[[0-9]+:0\] } $text "\\1MBASE\[[expr {$fingers - 1}]:0\] " text] != 1} {
        error "the sizes file has no MBASE line"
    }
    set path [file join $::root build tests sizes_base_$base.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc f_mhz {output} {
    if {![regexp -line {^code +\d+ +idac_ua \S+ +f_mhz (\S+) } $output -> value]} {
        error "no frequency in '$output'"
    }
    return $value
}

# ring frequency of the ring bench on the schematic, signoff sim's output
proc bench_mhz {corner} {
    set text [viewFile ring_schematic_run.txt [file join $::root tests cases]]
    if {![regexp -line "^ring $corner: .*ring_mhz=(\[0-9.eE+-\]+)," $text -> value]} {
        error "ring_schematic_run.txt lacks ring_mhz of $corner"
    }
    return $value
}

proc ring_bench {corner} {
    kuntrim::delay::at_current [model $corner typ] 3.84e-6
}

proc percent {value reference} {
    expr {($value / $reference - 1.0) * 100.0}
}

# reference current against rho VDD / R of the review's figures

test iref-1 {0.3 V across rppd 0.5/577 um at 27 C gives 1.023 uA with res_typ} {
    format %.3f [expr {[dict get [model tt_27 typ] iref] * 1e6}]
} 1.023

test iref-2 {and 1.137 uA with res_bcs} {
    format %.3f [expr {[dict get [model tt_27 bcs] iref] * 1e6}]
} 1.137

# the ring bench predicted with a fixed 3.84 uA, against its schematic runs

foreach corner {tt_27 ss_m40 ff_125} {
    test ring-$corner "the predicted ring at $corner lies within 5 % of the bench" -body {
        set predicted [expr {[dict get [ring_bench $corner] f_ring] / 1e6}]
        set error [percent $predicted [bench_mhz $corner]]
        if {abs($error) > 5.0} {
            error [format "predicted %.4f MHz, bench %.4f MHz, %+.2f %%" $predicted [bench_mhz $corner] $error]
        }
    } -result {}
}

# the hand calculation of doc/first_sizes.rst on the drawn load: 9 fF of gates
# and drains and 22 fF per um2 of the 2 um wide pair, so at 2.14 um 103.2 fF,
# which 0.96 uA over 0.6 V charges at a ring of 2.58 MHz
test ring-hand {the predicted ring at tt_27 lies within 10 % of the hand calculation} -body {
    set load [dict get [kuntrim::size::load [file join $::root sizes trim_osc.tcl]] cells cs_stage MCP]
    set node [expr {9e-15 + 22e-15 * [dict get $load w] * [dict get $load l]}]
    set hand [expr {0.96e-6 / (2 * 3 * $node * 0.6)}]
    set error [percent [dict get [ring_bench tt_27] f_ring] $hand]
    expr {abs($error) < 10.0 ? "" : [format "%+.2f %% against %.4f MHz" $error [expr {$hand / 1e6}]]}
} -result {}

# the first-order formula with the lookup's load, trip and current leaves out
# the switching delay, so it runs faster than the full equations
foreach corner {tt_27 ss_m40 ff_125} {
    test first-order-$corner "the first-order ring at $corner is 0 to 20 % faster" -body {
        set result [ring_bench $corner]
        set by_hand [expr {[dict get $result i_stage] / (2 * 3 * [dict get $result c_node] * [dict get $result vt])}]
        set excess [percent $by_hand [dict get $result f_ring]]
        list [expr {abs($by_hand / [dict get $result f_first] - 1) < 1e-9}] [expr {$excess > 0 && $excess < 20}]
    } -result {1 1}
}

# the NMOS diode at VN, its copy and the PMOS diode at VP
proc mirrors {design} {
    set lines ""
    foreach {name drain gate source body type} {
        vn_diode vn vn 0 0 nmos vp_copy vp vn 0 0 nmos vp_diode vp vp vdd vdd pmos
    } {
        append lines "x$name $drain $gate $source $body sg13_lv_$type w=[dict get $design $name w]u"
        append lines " l=[dict get $design $name l]u ng=1 m=1\n"
    }
    return $lines
}

# the DAC's bias chain of the drawn design in one operating point: rho VDD
# across rppd, IREF copied by an ideal source into a PB diode of coarse
# fingers, and the drawn dac at the code, whose VN diode takes IDAC
proc chain_op {corner res code} {
    set spec [kuntrim::size::drawn [kuntrim::spec::load $::spec_path] \
        [kuntrim::size::load [file join $::root sizes trim_osc.tcl]]]
    set design [dict get $spec design]
    set conditions [kuntrim::spec::corner $spec $corner]
    set vdd [dict get $conditions vdd]
    set coarse [dict get $design coarse]
    set fingers [expr {[dict get $design pb_units] / [dict get $design coarse_units]}]
    set netlist [file join $::root build netlist dac.spice]
    if {![file isfile $netlist]} {
        error "no $netlist; run make netlist"
    }
    set deck "* bias chain at $corner, res_$res, code $code\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]\n"
    append deck ".lib cornerRES.lib res_$res\n"
    append deck ".temp [dict get $conditions temp]\n"
    append deck ".param vdd=$vdd\n.include dac.spice\n"
    append deck "vdd vdd 0 $vdd\n"
    append deck "vref ref 0 [expr {[dict get $design rho] * $vdd}]\n"
    append deck "vsense ref r 0\n"
    append deck "xr r 0 0 rppd w=[dict get $design rppd w]e-6 l=[dict get $design rppd l]e-6\n"
    append deck "fcopy pb 0 vsense 1\n"
    for {set finger 0} {$finger < $fingers} {incr finger} {
        append deck "xpb$finger pb pb vdd vdd sg13_lv_pmos w=[dict get $coarse w]u l=[dict get $coarse l]u ng=1 m=1\n"
    }
    append deck [kuntrim::circuit::trim_sources $code]
    append deck "xdac vdd 0 pb trim6 trim5 trim4 trim3 trim2 trim1 trim0 vn vp dac\n"
    append deck ".control\nop\n"
    append deck "let iref = i(vsense)\nlet idac = @n.xdac.xmdn.nsg13_lv_nmos\[ids\]\n"
    append deck "let vn = v(vn)\nlet vp = v(vp)\n"
    append deck "print iref idac vn vp\n.endc\n.end\n"

    set folder [file join $::root build tests chain_$corner-$res-$code]
    set figures [kuntrim::ngspice::run_one $folder ihp-sg13g2 chain $deck {iref idac vn vp} $netlist]
    file delete -force $folder
    return $figures
}

foreach {corner res code} {tt_27 typ 0 tt_27 typ 127 ff_125 wcs 0 ss_m40 bcs 127} {
    test chain-$corner-$res-$code "IREF, IDAC, VN and VP at $corner, res_$res, code $code against an operating point" -body {
        set direct [chain_op $corner $res $code]
        set model [model $corner $res]
        set predicted [kuntrim::delay::at_code $model $code]
        set misses {}
        foreach {name value bound} [list iref [dict get $model iref] 0.1 idac [dict get $predicted idac] 1.0 \
                vn [dict get $predicted vn] 0.5 vp [dict get $predicted vp] 0.5] {
            set error [percent $value [dict get $direct $name]]
            if {abs($error) > $bound} {
                lappend misses [format "%s %.5g against %.5g (%+.2f %%)" $name $value [dict get $direct $name] $error]
            }
        }
        join $misses {; }
    } -result {}
}

# the ring of three cs_stage netlists biased from a fixed IDAC, as in the ring
# bench, in a transient of its own; the ring frequency over ten periods
proc ring_run {corner current} {
    package require kuntrim
    set netlist [file join $::root build netlist cs_stage.spice]
    if {![file isfile $netlist]} {
        error "no $netlist; run make netlist"
    }
    set spec [kuntrim::spec::load $::spec_path]
    set design [dict get $spec design]
    set conditions [kuntrim::spec::corner $spec $corner]
    set deck "* ring of cs_stage at $corner from [format %.4e $current] A\n"
    append deck ".lib cornerMOSlv.lib mos_[dict get $conditions process]\n"
    append deck ".temp [dict get $conditions temp]\n"
    append deck ".include cs_stage.spice\n"
    append deck "vdd vdd 0 [dict get $conditions vdd]\n"
    append deck "ibias vdd vn [format %.6e $current]\n"
    append deck [mirrors $design]
    append deck "x1 vdd 0 vp vn a b cs_stage\nx2 vdd 0 vp vn b c cs_stage\nx3 vdd 0 vp vn c a cs_stage\n"
    append deck ".ic v(a)=0\n.option method=gear\n"
    append deck ".control\ntran 4n 20u 0 4n\n"
    append deck "meas tran t_first when v(a)=[expr {[dict get $conditions vdd] / 2.0}] rise=5\n"
    append deck "meas tran t_last when v(a)=[expr {[dict get $conditions vdd] / 2.0}] rise=15\n"
    append deck "let ring_mhz = 10/(t_last-t_first)/1e6\nprint ring_mhz\n.endc\n.end\n"

    set folder [file join $::root build tests ring_$corner-[format %.0f [expr {$current * 1e9}]]]
    set mhz [dict get [kuntrim::ngspice::run_one $folder ihp-sg13g2 ring $deck ring_mhz $netlist] ring_mhz]
    file delete -force $folder
    return $mhz
}

# the ring at the IDAC that the equations give for a code and crossing,
# simulated, against the equations' own ring frequency
proc code_check {corner res code} {
    set predicted [kuntrim::delay::at_code [model $corner $res] $code]
    set simulated [ring_run $corner [dict get $predicted idac]]
    return [list [expr {[dict get $predicted f_ring] / 1e6}] $simulated]
}

foreach {corner res code} {tt_27 typ 0 tt_27 typ 127} {
    test ring-code-$corner-$code "the ring at code $code at $corner, res_$res, within 5 % of a transient" -body {
        lassign [code_check $corner $res $code] predicted simulated
        set error [percent $predicted $simulated]
        expr {abs($error) < 5.0 ? "" : [format "predicted %.4f MHz, simulated %.4f MHz, %+.2f %%" \
            $predicted $simulated $error]}
    } -result {}
}

# S of the spread table, from the two crossings that set it, against the ring
# simulated at the IDAC of the fixed code there
test spread-2 {the spread between its two binding crossings within 3 % of transients} -body {
    set spec [kuntrim::spec::load $spec_path]
    set code [dict get $spec design fixed_code]
    lassign [code_check ss_27 bcs $code] fast_predicted fast_simulated
    lassign [code_check ff_125 wcs $code] slow_predicted slow_simulated
    set predicted [expr {$fast_predicted / $slow_predicted}]
    set simulated [expr {$fast_simulated / $slow_simulated}]
    set error [percent $predicted $simulated]
    expr {abs($error) < 3.0 ? "" : [format "S predicted %.4f, simulated %.4f, %+.2f %%" $predicted $simulated $error]}
} -result {}

# codes of one crossing

test code-1 {frequency rises through the carry from 63 to 64 and up to the highest code} -body {
    set model [model tt_27 typ]
    set previous 0
    foreach code {0 63 64 127} {
        set f [dict get [kuntrim::delay::at_code $model $code] f]
        if {$f <= $previous} {
            error "code $code at $f Hz is not above the code before"
        }
        set previous $f
    }
} -result {}

test code-2 {IDAC at code 127 over code 0 is (B + 127) / B of the drawn base leg} {
    set model [model tt_27 typ]
    set low [dict get [kuntrim::delay::at_code $model 0] idac]
    set high [dict get [kuntrim::delay::at_code $model 127] idac]
    expr {abs($high / $low / (([drawn_base] + 127) / double([drawn_base])) - 1) < 0.01}
} 1

test code-3 {kuntrim frequency names the drawn design and prints one line for one code} -body {
    exec {*}$kuntrim frequency $spec_path tt_27 typ 64
} -match regexp -result {^# drawn design of sizes/trim_osc.tcl: B [0-9]+, PB diode [0-9]+ units, load [0-9.]+ um
code  64  idac_ua [0-9.]+  f_mhz [0-9.]+  vt [0-9.]+$}

# the prediction follows the sizes file, not the starting design
test predict-1 {a coarse finger more in a copy's base leg raises the frequency at the typical code} -body {
    set base [drawn_base]
    set drawn [f_mhz [exec {*}$kuntrim frequency $spec_path tt_27 typ 44]]
    set copy [sizes_with_base [expr {$base + 8}]]
    set raised [f_mhz [exec {*}$kuntrim frequency -sizes $copy $spec_path tt_27 typ 44]]
    file delete $copy
    set hand [expr {($base + 8 + 44) / double($base + 44)}]
    set ratio [expr {$raised / $drawn}]
    expr {$ratio > 1.0 && abs($ratio / $hand - 1) < 0.01 ? "" : [format "ratio %.5f, IDAC ratio %.5f" $ratio $hand]}
} -result {}

test predict-2 {the starting design is taken only when asked for} -body {
    set drawn [exec {*}$kuntrim frequency $spec_path tt_27 typ 44]
    set start [exec {*}$kuntrim frequency -start $spec_path tt_27 typ 44]
    list [string match "# starting design*" $start] [expr {[f_mhz $start] != [f_mhz $drawn]}]
} -result {1 1}

test predict-3 {a sizes file that does not exist is refused} -body {
    exec {*}$kuntrim frequency -sizes [file join $root build tests no_sizes.tcl] $spec_path tt_27 typ 44
} -returnCodes error -match glob -result {*no sizes file*no_sizes.tcl*}

test predict-4 {kuntrim ring names the design that it evaluates} -body {
    lindex [split [exec {*}$kuntrim ring $spec_path tt_27] \n] 0
} -match glob -result {# drawn design of sizes/trim_osc.tcl: B *}

test code-4 {a code past the range is refused} -body {
    exec {*}$kuntrim frequency $spec_path tt_27 typ 128
} -returnCodes error -match glob -result {*CODE '128' is not in 0..127*}

# the 40-sample mismatch run of characterize against the hand calculation of
# doc/first_sizes.rst, 1.22 % at a gm/ID of 11.37 /V; 40 samples leave a
# standard error of about 11 %, so the bound is 25 %
test unit-mismatch-1 {the unit's spread lies within 25 % of the hand calculation} -body {
    set text [viewFile unit_mismatch.tbl $lut]
    if {![regexp -line {^unit_sigma_pct (\S+)$} $text -> sigma]} {
        error "unit_mismatch.tbl lacks unit_sigma_pct"
    }
    expr {abs($sigma / 1.22 - 1) < 0.25 ? "" : "sigma $sigma % against 1.22 %"}
} -result {}

# the committed spread table against a fresh one

test spread-1 {doc/spread_table.rst equals the table of a fresh run} -body {
    spread_output
    set committed [lrange [split [viewFile spread_table.rst [file join $root doc]] \n] 1 end]
    set current [lrange [split [viewFile spread_table.rst [file dirname $spread_table]] \n] 1 end]
    if {$committed ne $current} {
        error "doc/spread_table.rst is stale; run make spread-table"
    }
} -result {}

test spread-2 {kuntrim spread writes its progress to stderr and its tables alone to stdout} -body {
    set out [spread_output]
    list [llength [regexp -all -inline -line {^spread: .*$} $out]] [llength [regexp -all -inline -line {^crossing .*$} $out]]
} -result {0 2}

# a specification of another stage count than the drawn ring

proc spec_stages {count} {
    set text [viewFile trim_osc.tcl [file join $::root spec]]
    if {[regsub -line {^    stages     3$} $text "    stages     $count" text] != 1} {
        error "the specification has no stages line"
    }
    set path [file join $::root build tests delay_stages spec_stages_$count.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test stages-1 {kuntrim frequency refuses five stages against the drawn three, naming the key} -body {
    exec {*}$kuntrim frequency [spec_stages 5] tt_27 typ 64
} -returnCodes error -result {kuntrim: spec: key design.stages: 5, but the drawn ring has 3 stages}

test stages-2 {kuntrim ring refuses them too} -body {
    exec {*}$kuntrim ring [spec_stages 5] tt_27
} -returnCodes error -result {kuntrim: spec: key design.stages: 5, but the drawn ring has 3 stages}

test stages-3 {kuntrim spread refuses them before the spread of the starting design prints its progress} -body {
    set code [catch {exec {*}$kuntrim spread [spec_stages 5] 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    list $code $message
} -result {1 {kuntrim: spec: key design.stages: 5, but the drawn ring has 3 stages}}

test stages-4 {the starting design of five stages runs at three fifths of the one of three} -body {
    set five [f_mhz [exec {*}$kuntrim frequency -start [spec_stages 5] tt_27 typ 64]]
    set three [f_mhz [exec {*}$kuntrim frequency -start $spec_path tt_27 typ 64]]
    expr {abs($five / $three - 0.6) < 1e-4 ? "" : "$five MHz against $three MHz"}
} -result {}

test stages-5 {kuntrim spread refuses a sizes file that does not exist} -body {
    exec {*}$kuntrim spread -sizes [file join $root build tests delay_stages none.tcl] $spec_path
} -returnCodes error -result "kuntrim: no sizes file [file join $root build tests delay_stages none.tcl]"

# a spread that no selected test waited for is stopped
if {![info exists spread_run]} {
    catch {exec kill {*}[pid $spread_channel]}
    catch {close $spread_channel}
}
file delete -force [file join $root build tests delay_stages] $spread_table $spread_progress
cleanupTests
