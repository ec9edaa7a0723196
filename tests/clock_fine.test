package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set reference_path [file join $root tests cases clock fine_tt_27.txt]
set netlist [file join $root build netlist trim_osc.spice]
set toml [file join $root signoff trim_osc.toml]
set scratch [file join $root build tests clock_fine]
file delete -force $scratch
file mkdir $scratch

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc typical_code {} {
    dict get [kuntrim::size::load [file join $::root sizes trim_osc.tcl]] typical_code
}

# what a 4 ns run at tt_27 is made from, to hold to the reference
proc conditions {} {
    dict create \
        netlist_sha256 [kuntrim::ngspice::netlist_hash $::netlist] \
        corner tt_27 \
        code [typical_code] \
        bench_step_s $kuntrim::transient::step \
        option [kuntrim::header::option_line [kuntrim::header::recorded]]
}

# a reference of 1.5 MHz for the reader and the comparison
set sample_hash [string repeat 0123456789abcdef 4]
set sample "$kuntrim::clock_fine::banner
corner tt_27
code 44
step_s 1e-10
bench_step_s 4e-9
option .option seed=1 method=gear chgtol=1e-16 trtol=2
netlist_sha256 $sample_hash
ngspice ngspice-45 : Circuit level simulation program
f_mhz 1.5
ring_mhz 3.0
ring_error_pct 0.0001
idd_ua 9.2
bench_f_mhz 1.501
bench_difference_pct 0.0667
"
set sample_conditions [dict create netlist_sha256 $sample_hash corner tt_27 code 44 bench_step_s 4e-9 \
    option {.option seed=1 method=gear chgtol=1e-16 trtol=2}]

proc sample {args} {
    kuntrim::clock_fine::read_reference [write sample.txt [string map $args $::sample]]
}

# the header

test header-1 {the header carries the options of signoff/trim_osc.toml after the seed} -body {
    if {![regexp {\[spice\]\s*\noptions = "([^"]+)"} [viewFile trim_osc.toml [file dirname $toml]] -> options]} {
        error "signoff/trim_osc.toml gives no options in \[spice\]"
    }
    set header [kuntrim::header::recorded]
    expr {[kuntrim::header::option_line $header] eq ".option seed=1 $options"}
} -result 1

test header-2 {the header loads the kit from PDK_ROOT} -body {
    set header [kuntrim::header::recorded]
    set paths [regexp -all -inline -line {^\.(?:lib|include) (\S+)} $header]
    set outside 0
    foreach {- path} $paths {
        if {![string match $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/* $path] || ![file isfile $path]} {
            incr outside
        }
    }
    list [expr {[llength $paths] / 2}] $outside
} -result {7 0}

test header-3 {other options in the signoff file give another .option line} -body {
    set path [write other.toml "\[library\]\noptions = \"x=1\"\n\n\[spice\]\noptions = \"method=trap\"\n\n\[\[bench\]\]\n"]
    set text [viewFile reference_header_tt_27.spice [file join $root tests fixtures]]
    kuntrim::header::option_line [kuntrim::header::with_options $text [kuntrim::header::spice_options $path]]
} -result {.option seed=1 method=trap}

test header-4 {a signoff file without spice options is refused} -body {
    kuntrim::header::spice_options [write none.toml "\[library\]\noptions = \"method=gear\"\n"]
} -returnCodes error -result {none.toml gives 0 options in [spice], not one}

# the reference's reader

test read-1 {the sample reads with every key} -body {
    set reference [sample]
    list [dict size $reference] [dict get $reference f_mhz] [dict get $reference option] \
        [dict get $reference ngspice]
} -result {13 1.5 {.option seed=1 method=gear chgtol=1e-16 trtol=2} {ngspice-45 : Circuit level simulation program}}

test read-2 {a missing key is refused} -body {
    sample "idd_ua 9.2\n" ""
} -returnCodes error -result {sample.txt: no idd_ua}

test read-3 {a garbled number is refused} -body {
    sample "f_mhz 1.5\n" "f_mhz 1.5x\n"
} -returnCodes error -result {sample.txt: line 9 gives f_mhz as '1.5x'}

test read-4 {a key given twice is refused} -body {
    sample "idd_ua 9.2\n" "idd_ua 9.2\nidd_ua 9.3\n"
} -returnCodes error -result {sample.txt: line 13 gives idd_ua a second time}

test read-5 {a short hash is refused} -body {
    sample $sample_hash [string range $sample_hash 1 end]
} -returnCodes error -match glob -result {sample.txt: line 7 gives netlist_sha256 as *}

test read-6 {a reference without the line of make clock-fine is refused} -body {
    sample $kuntrim::clock_fine::banner "# a reference written without make"
} -returnCodes error -result {sample.txt: line 1 is not the line of make clock-fine}

test read-7 {a missing reference is refused} -body {
    kuntrim::clock_fine::read_reference [file join $scratch no_such.txt]
} -returnCodes error -match glob -result {no reference */no_such.txt; make clock-fine writes it}

test read-8 {an infinite figure is refused} -body {
    sample "ring_mhz 3.0" "ring_mhz Inf"
} -returnCodes error -result {sample.txt: line 10 gives ring_mhz as 'Inf'}

# the comparison

test compare-1 {a run 0.19 % above the reference passes} -body {
    format %.4f [kuntrim::clock_fine::compare [sample] $sample_conditions [expr {1.5 * 1.0019}]]
} -result 0.1900

test compare-2 {a run 0.19 % below the reference passes} -body {
    format %.4f [kuntrim::clock_fine::compare [sample] $sample_conditions [expr {1.5 * 0.9981}]]
} -result -0.1900

test compare-3 {a run 0.21 % above the reference fails} -body {
    kuntrim::clock_fine::compare [sample] $sample_conditions [expr {1.5 * 1.0021}]
} -returnCodes error -result {CLK at 1.50315 MHz is 0.21 % off the reference's 1.5 MHz, more than 0.2 %}

test compare-4 {a run 0.21 % below the reference fails} -body {
    kuntrim::clock_fine::compare [sample] $sample_conditions [expr {1.5 * 0.9979}]
} -returnCodes error -result {CLK at 1.49685 MHz is -0.21 % off the reference's 1.5 MHz, more than 0.2 %}

test compare-5 {a reference of another netlist fails and names make clock-fine} -body {
    set other [string map {0123 4567} $sample_hash]
    kuntrim::clock_fine::compare [sample $sample_hash $other] $sample_conditions 1.5
} -returnCodes error -match glob -result {the run's netlist_sha256 '0123*' is not the reference's '4567*'; make clock-fine writes the reference again}

test compare-6 {a reference of another code fails} -body {
    kuntrim::clock_fine::compare [sample "code 44" "code 45"] $sample_conditions 1.5
} -returnCodes error -result {the run's code '44' is not the reference's '45'; make clock-fine writes the reference again}

test compare-7 {a reference made with other options fails} -body {
    kuntrim::clock_fine::compare [sample " trtol=2" ""] $sample_conditions 1.5
} -returnCodes error -match glob -result {the run's option * is not the reference's *; make clock-fine writes the reference again}

test hash-1 {the hash leaves out xschem's path comments and nothing else} -body {
    set text "** sch_path: /a/x.sch\n.subckt x a b\nr1 a b 1k\n.ends\n"
    set first [kuntrim::ngspice::netlist_hash [write first.spice $text]]
    set moved [kuntrim::ngspice::netlist_hash [write moved.spice [string map {/a/ /b/} $text]]]
    set changed [kuntrim::ngspice::netlist_hash [write changed.spice [string map {1k 2k} $text]]]
    list [expr {$first eq $moved}] [expr {$first eq $changed}]
} -result {1 0}

# the committed reference against a 4 ns run of the netlist

test netlist-1 {the netlist is the one the committed reference was made from} -body {
    set reference [kuntrim::clock_fine::read_reference $reference_path]
    kuntrim::clock_fine::compare $reference [conditions] [dict get $reference f_mhz]
} -result 0.0

test netlist-2 {the committed reference with another hash fails against the netlist} -body {
    set reference [kuntrim::clock_fine::read_reference $reference_path]
    dict set reference netlist_sha256 [string repeat 0 64]
    kuntrim::clock_fine::compare $reference [conditions] [dict get $reference f_mhz]
} -returnCodes error -match glob -result {the run's netlist_sha256 '*' is not the reference's '000*'; make clock-fine writes the reference again}

# one ngspice run of about two minutes, shared by the tests below
proc bench_figures {} {
    if {![info exists ::bench_run]} {
        set failed [catch {
            set header [kuntrim::header::recorded]
            kuntrim::transient::startup_run [file join $::scratch run] $header $::netlist [typical_code] $kuntrim::transient::step
        } result]
        set ::bench_run [list $failed $result]
    }
    lassign $::bench_run failed result
    if {$failed} {
        error $result
    }
    return [lindex $result 0]
}

test run-1 {CLK of a 4 ns run is within 0.2 % of the 0.1 ns reference} -body {
    set figures [bench_figures]
    set reference [kuntrim::clock_fine::read_reference $reference_path]
    set difference [kuntrim::clock_fine::compare $reference [conditions] [dict get $figures f_mhz]]
    expr {abs($difference) <= 0.2}
} -result 1

test run-2 {the ring of the 4 ns run is at twice CLK within 0.1 %} -body {
    expr {abs([dict get [bench_figures] ring_error_pct]) <= 0.1}
} -result 1

file delete -force $scratch
cleanupTests
