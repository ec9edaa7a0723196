package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set make [auto_execok make]
set needed {tclsh ngspice xschem magic netgen klayout openvaf signoff}

# a PATH of links to every needed tool but one, beside the shell's own commands
proc path_without {tool} {
    set folder [makeDirectory path_without_$tool]
    foreach name [list {*}$::needed bash sh env cat grep test echo] {
        if {$name eq $tool} continue
        set target [lindex [auto_execok $name] 0]
        if {$target eq ""} {
            error "$name is not on PATH, so the test can't stand in for it"
        }
        file delete [file join $folder $name]
        file link -symbolic [file join $folder $name] $target
    }
    return $folder
}

# each tool against a target that runs it; make test checks every tool first
foreach {tool target} {tclsh netlist xschem netlist magic layout ngspice lut netgen test klayout test
        openvaf test signoff test} {
    test tools-$tool "make $target stops and names $tool when it is missing" -body {
        set folder [path_without $tool]
        list [catch {exec env PATH=$folder $make -s -C $root $target 2>@1} output] $output
    } -match glob -result "1 {*needs $tool,*}"
}

# a PATH of the shell's commands and only the named tools
proc path_with {name tools} {
    set folder [makeDirectory path_with_$name]
    foreach tool [list {*}$tools bash sh env cat grep test echo mkdir] {
        set target [lindex [auto_execok $tool] 0]
        file delete [file join $folder $tool]
        file link -symbolic [file join $folder $tool] $target
    }
    return $folder
}

test tools-netlist {make netlist runs with tclsh and xschem alone} -body {
    exec env PATH=[path_with netlist {tclsh xschem}] $make -s -C $root netlist 2>@1
} -result {}

test tools-layout {make layout runs with tclsh and magic alone} -body {
    exec env PATH=[path_with layout {tclsh magic}] $make -s -C $root layout 2>@1
} -result {}

# a project of the Makefile and one schematic, whose first PMOS names a
# symbol that the kit lacks, as under another kit's xschemrc
proc missing_symbol {} {
    set folder [file join $::root build tests missing_symbol]
    file delete -force $folder
    file mkdir [file join $folder xschem]
    file copy [file join $::root Makefile] $folder
    foreach name {cs_stage.sch cs_stage.sym} {
        file copy [file join $::root xschem $name] [file join $folder xschem]
    }
    set path [file join $folder xschem cs_stage.sch]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub {C \{sg13g2_pr/sg13_lv_pmos\.sym\}} $text {C {sg13g2_pr/nosuch_pmos.sym}} text]} {
        error "cs_stage.sch draws no sg13_lv_pmos"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test netlist-1 {a schematic with a missing symbol fails its netlist and leaves none} -body {
    set folder [missing_symbol]
    set code [catch {exec $make -s -C $folder build/netlist/cs_stage.spice 2>@1} output]
    list $code [string match "*nosuch_pmos*IS MISSING*" $output] \
        [file exists [file join $folder build netlist cs_stage.spice]]
} -result {1 1 0}

test netlist-2 {a second make after the failure fails again} -body {
    set folder [file join $root build tests missing_symbol]
    catch {exec $make -s -C $folder build/netlist/cs_stage.spice 2>@1}
    list [catch {exec $make -s -C $folder build/netlist/cs_stage.spice 2>@1}] \
        [file exists [file join $folder build netlist cs_stage.spice]]
} -result {1 0}

# a project of the Makefile, the layout scripts, the kuntrim package and a
# sizes file with one line replaced
proc sizes_project {name from to} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder [file join $folder sizes]
    foreach path {Makefile layout kuntrim} {
        file copy [file join $::root $path] $folder
    }
    set channel [open [file join $::root sizes trim_osc.tcl]]
    set text [read $channel]
    close $channel
    if {[regsub -line $from $text $to text] != 1} {
        error "the sizes file has no line like '$from'"
    }
    set channel [open [file join $folder sizes trim_osc.tcl] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test layout-1 {make layout refuses a garbled sizes file, naming the key, and leaves no GDS} -body {
    set folder [sizes_project layout_garbled {^        MPS .*$} {        MPS    {w 3 l 2x ng 1}}]
    set code [catch {exec env PATH=[path_with layout {tclsh magic}] $make -s -C $folder build/gds/cs_stage.gds 2>@1} output]
    list $code [string match "*key cells.cs_stage.MPS.l*" $output] \
        [file exists [file join $folder build gds cs_stage.gds]]
} -result {1 1 0}

test layout-2 {make layout reads a width with a leading zero as decimal, as the benches do} -body {
    set folder [sizes_project layout_zero {^        MPS .*$} {        MPS    {w 03 l 2 ng 1}}]
    exec env PATH=[path_with layout {tclsh magic}] $make -s -C $folder build/gds/cs_stage.gds 2>@1
    set channel [open [file join $folder build mag cs_stage.mag]]
    set text [read $channel]
    close $channel
    set channel [open [file join $root build mag cs_stage.mag]]
    set drawn [read $channel]
    close $channel
    regsub -all -line {^timestamp .*$} $text {} text
    regsub -all -line {^timestamp .*$} $drawn {} drawn
    expr {$text eq $drawn}
} -result 1

# run folders of the make targets

test folder-1 {make unit-mismatch refuses a folder of other files and leaves them} -body {
    set folder [file join $root build tests own_files]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder results.txt] w]
    puts $channel kept
    close $channel
    set code [catch {exec $make -s -C $root unit-mismatch MISMATCH_DIR=$folder 2>@1} output]
    list $code [string match "*holds files that no kuntrim run wrote*" $output] \
        [lsort [glob -nocomplain -tails -directory $folder * .*]]
} -result {1 1 {. .. results.txt}}

test tools-all {make passes the check where every tool is there} -body {
    exec $make -s -C $root tools 2>@1
} -result {}

file delete -force [file join $root build tests missing_symbol] [file join $root build tests own_files] \
    [file join $root build tests layout_garbled] [file join $root build tests layout_zero]
cleanupTests
