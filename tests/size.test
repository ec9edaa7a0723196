package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set kuntrim [list [info nameofexecutable] [file join $root kuntrim kuntrim.tcl]]
set spec_path [file join $root spec trim_osc.tcl]
set sizes_path [file join $root sizes trim_osc.tcl]
set lut [file join $root build lut]
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

set spec [kuntrim::spec::load $spec_path]
set sizes [kuntrim::size::load $sizes_path]

proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# the project's schematics in a scratch folder, one of them changed
proc schematics {name {cell ""} {changes {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $::root xschem *.sch] [file join $::root xschem *.sym]] {
        file copy $path $folder
    }
    if {$cell ne ""} {
        set path [file join $folder $cell.sch]
        set text [bytes $path]
        set changed [string map $changes $text]
        if {$changed eq $text} {
            error "schematics $name: the changes $changes do not apply to $cell"
        }
        set channel [open $path wb]
        puts -nonewline $channel $changed
        close $channel
    }
    return $folder
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the committed sizes file with whole lines replaced, each a
# regexp of one line and its replacement
proc sizes_edited {name args} {
    set text [bytes $::sizes_path]
    foreach {from to} $args {
        if {[regsub -line -- $from $text $to text] != 1} {
            error "sizes_edited $name: the sizes file has no one line like '$from'"
        }
    }
    return [write [file join $::scratch $name.tcl] $text]
}

# ok for an edited copy that loads, else its refusal with the copy's path as FILE
proc loaded {name args} {
    if {[catch {kuntrim::size::load [sizes_edited $name {*}$args]} message]} {
        return [string map [list build/tests/size/$name.tcl FILE] $message]
    }
    return ok
}

proc spec_edited {name from to} {
    set text [bytes $::spec_path]
    if {[regsub -line -- $from $text $to text] != 1} {
        error "spec_edited $name: the specification has no one line like '$from'"
    }
    return [write [file join $::scratch $name.tcl] $text]
}

# the schematics' bytes by file name
proc contents {folder} {
    set result {}
    foreach path [lsort [glob -directory $folder *.sch]] {
        dict set result [file tail $path] [bytes $path]
    }
    return $result
}

# the files whose bytes differ from those recorded
proc changed_files {before folder} {
    set changed {}
    dict for {name old} $before {
        set path [file join $folder $name]
        if {![file isfile $path] || [bytes $path] ne $old} {
            lappend changed $name
        }
    }
    return $changed
}

# kuntrim with its exit status and its output; a refusal before the sweeps
# prints its one line and no line of the sizing's progress
proc refusal {args} {
    set code [catch {exec {*}$::kuntrim {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    if {[regexp -line {^size: } $output]} {
        return [list swept $output]
    }
    return [list $code $output]
}

proc same_numbers {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-12)}
}

# sizes of the drawn devices that differ from the sizes file
proc differences {drawn cell expected prefix} {
    set found {}
    dict for {name size} $expected {
        if {![dict exists $drawn $prefix$name]} {
            lappend found "$cell: $prefix$name missing"
            continue
        }
        foreach key {w l ng} {
            if {![dict exists $size $key]} {
                continue
            }
            if {![dict exists $drawn $prefix$name $key]} {
                lappend found "$cell: $prefix$name has no $key"
            } elseif {![same_numbers [dict get $drawn $prefix$name $key] [dict get $size $key]]} {
                lappend found "$cell: $prefix$name $key [dict get $drawn $prefix$name $key], sized [dict get $size $key]"
            }
        }
    }
    foreach name [dict keys $drawn] {
        if {![dict exists $expected [string range $name [string length $prefix] end]]} {
            lappend found "$cell: $name is not sized"
        }
    }
    return $found
}

# divider and number forms

test size-1 {the fewest equal segments whose tap gives rho} {
    list [kuntrim::size::segments 0.25] [kuntrim::size::segments [expr {1 / 3.0}]] \
        [kuntrim::size::segments 0.3]
} {{4 1} {3 1} {10 3}}

test size-2 {a rho that no divider of twelve segments gives is refused} -body {
    kuntrim::size::segments 0.123
} -returnCodes error -result "rho 0.123 is no tap of 12 or fewer equal segments"

test size-3 {sizes are written in their shortest form} {
    lmap value {0.13 36.5 577.0 2.0000001 0.0} {kuntrim::size::text $value}
} {0.13 36.5 577 2 0}

# devices of a design

test size-4 {the base leg, the coarse bits and the PB diode are coarse fingers, one instance each} {
    set cells [kuntrim::size::cells $spec [dict get $spec design] 64 24]
    set dac [dict get $cells dac]
    list [lsearch -all -inline -regexp [dict keys $dac] {^M(BASE|C[0-9S])}] [dict get $dac {MBASE[7:0]}] \
        [dict get $dac {MC6[7:0]}] [lsearch -inline -glob [dict keys [dict get $cells bias_ref]] MPB*] \
        [dict get $cells bias_ref {MPB[2:0]}] [dict get $cells dac_unit MU]
} {{{MBASE[7:0]} MC3 {MC4[1:0]} {MC5[3:0]} {MC6[7:0]} MCS} {w 4 l 15 ng 1} {w 4 l 15 ng 1} {MPB[2:0]} {w 4 l 15 ng 1} {w 0.5 l 15 ng 1}}

test size-4a {a base leg or a PB diode of part of a coarse finger is refused} -body {
    list [catch {kuntrim::size::cells $spec [dict get $spec design] 68 24} one] $one \
        [catch {kuntrim::size::cells $spec [dict get $spec design] 64 20} two] $two
} -result {1 {the base leg of 68 units is not a whole number of coarse fingers of 8 units} 1 {the PB diode of 20 units is not a whole number of coarse fingers of 8 units}}

test size-4b {the splitter's devices: steering pairs and inverters of the low bits, the dump and the gate bias} {
    set dac [dict get [kuntrim::size::cells $spec [dict get $spec design] 64 24] dac]
    list [lsort [lsearch -all -inline -regexp [dict keys $dac] {^M(D|IP|IN)[0-9]$}]] \
        [dict get $dac MBP] [dict get $dac MBN] [dict get $dac MBM] [dict get $dac MDD]
} {{MD0 MD1 MD2 MIN0 MIN1 MIN2 MIP0 MIP1 MIP2} {w 0.5 l 15 ng 1} {w 1 l 4 ng 1} {w 1 l 4 ng 1} {w 0.5 l 4 ng 1}}

test size-5 {one switch a bit, one segment a quarter of rho's divider, one limiter each} {
    set cells [kuntrim::size::cells $spec [dict get $spec design] 64 24]
    list [lsort [lsearch -all -inline -glob [dict keys [dict get $cells dac]] MS*]] \
        [lsort [lsearch -all -inline -glob [dict keys [dict get $cells bias_ref]] RD*]] \
        [lsort [lsearch -all -inline -glob [dict keys [dict get $cells bias_ref]] MLIM*]]
} {{MS0 MS1 MS2 MS3 MS4 MS5 MS6} {RD1 RD2 RD3 RD4} {MLIM1 MLIM2 MLIM3 MLIM4}}

test size-15 {the clock path's devices take the sizes of their roles} {
    set cells [kuntrim::size::cells $spec [dict get $spec design] 64 24]
    list [dict size [dict get $cells tff]] [dict size [dict get $cells edge_restore]] \
        [dict get $cells tff MCLKP] [dict get $cells tff MT1N] [dict get $cells edge_restore MNL] \
        [dict get $cells edge_restore MSP2] [dict get $cells trim_osc MCLAMP]
} {30 10 {w 2 l 0.13 ng 1} {w 0.5 l 0.13 ng 1} {w 0.5 l 10 ng 1} {w 1 l 0.13 ng 1} {w 0.5 l 0.5 ng 1}}

test size-16 {every PMOS of the flip-flop takes a PMOS size and every NMOS an NMOS size} -body {
    set design [dict get $spec design]
    dict set design tff {logic_p {w 1.1 l 0.13} logic_n {w 0.6 l 0.13} output_p {w 2.2 l 0.13} output_n {w 1.3 l 0.13}}
    set sized [dict get [kuntrim::size::cells $spec $design 64 24] tff]
    set found {}
    dict for {name entry} [kuntrim::schematic::devices [file join $root xschem tff.sch]] {
        set kind [expr {[string match *pmos* [dict get $entry symbol]] ? "p" : "n"}]
        set width [dict get $sized $name w]
        if {($kind eq "p") != ($width in {1.1 2.2})} {
            lappend found "$name ($kind) w $width"
        }
    }
    join $found \n
} -result {}

# the OTA's mirror and second stage

test size-17 {the second stage runs at the mirror's current density} {
    set reference [dict get $spec design reference]
    set equal [kuntrim::size::gain_length $reference 25]
    dict set reference load {w 1 l 4}
    set half [kuntrim::size::gain_length $reference 25]
    list $equal $half
} {12.5 25.0}

test size-18 {the netlist takes every size of the cell} -body {
    set text ".subckt bias_ref VDD VSS EN PB\nXMLO X D1 VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1\n"
    append text "XMLOAD OUT BP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1\nXRZ X XZ VSS rhigh w=0.5u l=200u m=1 b=0\n.ends\n"
    kuntrim::size::resized $text bias_ref {MLO {w 0.5 l 25 ng 1} MLOAD {w 2 l 4 ng 1} RZ {w 0.5 l 210}}
} -result ".subckt bias_ref VDD VSS EN PB\nXMLO X D1 VSS VSS sg13_lv_nmos w=0.5u l=25u ng=1 m=1\nXMLOAD OUT BP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=1\nXRZ X XZ VSS rhigh w=0.5u l=210u m=1 b=0\n.ends\n"

test size-19 {a device that the netlist lacks is refused} -body {
    kuntrim::size::resized ".subckt bias_ref VDD VSS EN PB\nXMLD D1 D1 VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1\n.ends\n" \
        bias_ref {MLO {w 0.5 l 25 ng 1}}
} -returnCodes error -result {bias_ref holds no device XMLO}

test size-20 {a size that the netlist line lacks is refused} -body {
    kuntrim::size::resized ".subckt bias_ref VDD VSS EN PB\nXMLO X D1 VSS VSS sg13_lv_nmos w=0.5u l=10u m=1\n.ends\n" \
        bias_ref {MLO {w 0.5 l 25 ng 1}}
} -returnCodes error -result {XMLO of bias_ref has no ng}

test size-21 {the first length whose least headroom holds 50 mV, just past and just inside} {
    list [kuntrim::size::mirror_choice {10 14.8 20 41.0 25 49.99 30 58.0} 50] \
        [kuntrim::size::mirror_choice {10 14.8 20 41.0 25 50.0 30 58.0} 50] \
        [kuntrim::size::mirror_choice {10 14.8 20 41.0 25 49.99} 50]
} {30 25 {}}

test size-19a {a ranged name replaces every instance of its stem, at the sized count} -body {
    set text ".subckt dac VDD PB VN\nXMBASE\[1\] VN PB VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1\n"
    append text "XMBASE\[0\] VN PB VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1\nXMCS SP PB VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1\n.ends"
    kuntrim::size::resized $text dac {MBASE[2:0] {w 4 l 15 ng 1} MCS {w 4 l 15 ng 1}}
} -result ".subckt dac VDD PB VN\nXMBASE\[2\] VN PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\nXMBASE\[1\] VN PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\nXMBASE\[0\] VN PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\nXMCS SP PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\n.ends"

test size-19b {a ranged name of one instance becomes a plain one} -body {
    kuntrim::size::resized ".subckt bias_ref PB VDD\nXMPB\[1\] PB PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\nXMPB\[0\] PB PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\n.ends" \
        bias_ref {MPB {w 4 l 15 ng 1}}
} -result ".subckt bias_ref PB VDD\nXMPB PB PB VDD VDD sg13_lv_pmos w=4u l=15u ng=1 m=1\n.ends"

test size-22 {the headroom deck loads the crossing and lowers the supply to its share} -body {
    set deck [kuntrim::size::headroom_deck $spec ff_125 bcs 0.9]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} $deck] [regexp -line {^\.lib cornerRES\.lib res_bcs$} $deck] \
        [regexp -line {^\.temp 125$} $deck] [regexp -line {^alter vdd dc=1\.08$} $deck] \
        [regexp -all -line {^print nominal_mbias .* nominal_mload$} $deck] [regexp -all -line {^print low_mbias .* low_mload$} $deck]
} -result {1 1 1 1 1 1}

test size-23 {the drawn mirror is a listed length, and the second stage follows it} -body {
    set reference [dict get $spec design reference]
    set mirror [dict get $sizes cells bias_ref MLO l]
    list [expr {$mirror in [dict get $reference mirror_lengths]}] \
        [expr {[dict get $sizes cells bias_ref MLD l] == $mirror}] \
        [expr {[dict get $sizes cells bias_ref MGAIN l] == [kuntrim::size::gain_length $reference $mirror]}]
} -result {1 1 1}

# refusals against the schematics

test size-6 {a size that the schematic lacks is refused, naming the size and the schematic} -body {
    set folder [schematics lacking bias_ref {{name=MCLP} {name=MCLQ}}]
    set before [bytes [file join $folder dac.sch]]
    set code [catch {exec {*}$kuntrim size -lut $lut -sizes [file join $scratch lacking.tcl] \
        -xschem $folder $spec_path 2>@1} message]
    list $code [string match "*build/tests/size/lacking.tcl sizes MCLP in bias_ref, which [file join $folder bias_ref.sch] does not have*" $message] \
        [file exists [file join $scratch lacking.tcl]] [expr {[bytes [file join $folder dac.sch]] eq $before}]
} -result {1 1 0 1}

test size-7 {a schematic device that the sizes lack is refused, naming both} -body {
    set folder [schematics extra dac [list "C \{sg13g2_pr/sg13_lv_pmos.sym\} 160 100" \
        "C \{sg13g2_pr/sg13_lv_nmos.sym\} 400 40 0 0 \{name=MDQ w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X\}\nC \{sg13g2_pr/sg13_lv_pmos.sym\} 160 100"]]
    set code [catch {exec {*}$kuntrim size -lut $lut -sizes [file join $scratch extra.tcl] \
        -xschem $folder $spec_path 2>@1} message]
    list $code [string match "*[file join $folder dac.sch] has MDQ, which build/tests/size/extra.tcl does not size*" $message] \
        [file exists [file join $scratch extra.tcl]]
} -result {1 1 0}

test size-8 {no schematic is written while another one is refused} -body {
    set folder [schematics partial bias_ref {{name=MCLP} {name=MCLQ}}]
    set cells [dict get $sizes cells]
    dict set cells cs_stage MCP w 2.5
    set before [bytes [file join $folder cs_stage.sch]]
    set target [file join $scratch partial.tcl]
    set code [catch {kuntrim::size::write_all [dict create cells $cells] $folder sizes/trim_osc.tcl $target \
        "sizes\n"} message]
    list $code [expr {[bytes [file join $folder cs_stage.sch]] eq $before}] [file exists $target]
} -result {1 1 0}

test size-9 {a sizes file without a cell, or not a dict, is refused} -body {
    set broken [file join $scratch broken.tcl]
    set channel [open $broken w]
    puts $channel [string map {"dac_unit \{" "dac_cell \{"} [bytes $sizes_path]]
    close $channel
    set garbled [file join $scratch garbled.tcl]
    set channel [open $garbled w]
    puts $channel "rho 0.25 cells \{"
    close $channel
    list [catch {kuntrim::size::load $broken} first] $first \
        [catch {kuntrim::size::load $garbled} second] $second \
        [catch {kuntrim::size::load [file join $scratch none.tcl]} third] $third
} -result [list 1 "sizes: build/tests/size/broken.tcl: key cells.dac_cell: not a cell of trim_osc that kuntrim sizes" \
    1 "sizes: build/tests/size/garbled.tcl: not a dict of keys and values" \
    1 "sizes: no file build/tests/size/none.tcl"]

# the committed views hold the committed sizes

test size-10 {every schematic device carries its size from sizes/trim_osc.tcl} -body {
    set found {}
    dict for {cell expected} [dict get $sizes cells] {
        set drawn [kuntrim::schematic::devices [file join $root xschem $cell.sch]]
        set drawn [dict map {name entry} $drawn {dict remove $entry symbol}]
        lappend found {*}[differences $drawn $cell $expected ""]
    }
    join $found \n
} -result {}

test size-11 {every netlist device carries its size from sizes/trim_osc.tcl} -body {
    set found {}
    dict for {cell expected} [dict get $sizes cells] {
        set path [file join $root build netlist $cell.spice]
        if {![file isfile $path]} {
            error "no $path; run make netlist"
        }
        set drawn [dict get [kuntrim::schematic::netlist_sizes $path] $cell]
        set drawn [dict filter $drawn script {name entry} {expr {[dict get $entry model] ne ""}}]
        set drawn [dict map {name entry} $drawn {dict remove $entry model}]
        set instances {}
        dict for {name size} $expected {
            foreach instance [kuntrim::schematic::expand $name] {
                dict set instances $instance $size
            }
        }
        lappend found {*}[differences $drawn $cell $instances X]
    }
    join $found \n
} -result {}

test size-12 {a netlist with one length off is caught} -body {
    set path [file join $root build netlist cs_stage.spice]
    set drawn [dict get [kuntrim::schematic::netlist_sizes $path] cs_stage]
    set drawn [dict map {name entry} $drawn {dict remove $entry model}]
    dict set drawn XMCP l 1.9
    differences $drawn cs_stage [dict get $sizes cells cs_stage] X
} -result {{cs_stage: XMCP l 1.9, sized 2.14}}

# the sizing itself

test size-13 {a fresh kuntrim size leaves the sizes file and the schematics as committed} -body {
    set folder [schematics fresh]
    set fresh [file join $scratch fresh.tcl]
    exec {*}$kuntrim size -jobs 2 -lut $lut -sizes $fresh -xschem $folder -runs [file join $scratch runs] $spec_path 2>@1
    set found {}
    if {[bytes $fresh] ne [bytes $sizes_path]} {
        lappend found sizes/trim_osc.tcl
    }
    foreach path [glob [file join $root xschem *.sch]] {
        if {[bytes $path] ne [bytes [file join $folder [file tail $path]]]} {
            lappend found [file tail $path]
        }
    }
    join $found " "
} -result {}

# the splitter and the carry

test size-24 {of two splitter biases the one of more headroom, in both orders} {
    set low {bias {w 1 l 15} headroom_mv 1.1 device XMCS crossing a}
    set high {bias {w 0.5 l 15} headroom_mv 96.3 device XMCS crossing b}
    list [dict get [kuntrim::size::splitter_choice [list $low $high]] bias] \
        [dict get [kuntrim::size::splitter_choice [list $high $low]] bias]
} {{w 0.5 l 15} {w 0.5 l 15}}

test size-25 {no splitter bias to choose from is refused} -body {
    kuntrim::size::splitter_choice {}
} -returnCodes error -result {no splitter bias to choose from}

# Worked out: a coarse finger of 0.36 % at 8 units is 0.0288 units. Fifteen of
# them and seven eighths of one give 0.0288^2 x (15 + 0.765625) = 0.013077
# units^2, and unit fingers of 1.18 % add (0.935414 x 0.0118)^2 = 0.000122,
# so the carry's sigma is sqrt(0.013198) = 0.114883 units.
test size-26 {the carry's sigma that the sizing takes, from the fingers' sigmas, against the sum worked out above} {
    format %.5f [kuntrim::delay::carry_sigma 63 64 0.36 1.18]
} 0.11488

test size-27 {a carry of 3.99 sigmas is refused and one of 4.01 passes} -body {
    list [catch {kuntrim::size::carry_holds [expr {1 / 3.99}] 4} message] $message \
        [catch {kuntrim::size::carry_holds [expr {1 / 4.01}] 4}]
} -result {1 {the carry from 63 to 64 keeps 3.99 sigmas of 0.2506 units, under 4; grow the coarse and unit fingers} 0}

test size-28 {a garbled sigma is refused} -body {
    kuntrim::size::carry_holds nan 4
} -returnCodes error -result {the carry's sigma 'nan' is not a positive number}

test size-29 {the splitter deck loads the crossing, both codes and the lower supply} -body {
    set deck [kuntrim::size::splitter_deck $spec ss_m40 wcs 0.9]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $deck] [regexp -line {^\.lib cornerRES\.lib res_wcs$} $deck] \
        [regexp -line {^\.temp -40$} $deck] [regexp -line {^alter vdd dc=1\.08$} $deck] \
        [regexp -all -line {^print (nominal|low)_(0|127)_xmcs (nominal|low)_(0|127)_xf0 (nominal|low)_(0|127)_xf3$} $deck]
} -result {1 1 1 1 4}

test size-14 {the unit at the typical crossing is IREF over the PB fingers within 2 %} -body {
    set model [kuntrim::delay::model [kuntrim::size::with_design $spec [dict get $sizes base_units] \
        [dict get $sizes pb_units] [dict get $sizes cells cs_stage MCP l]] $lut tt_27 typ]
    set unit [dict get [kuntrim::delay::at_code $model [dict get $sizes typical_code]] unit]
    set hand [expr {[dict get $spec design rho] * 1.2 / [dict get $model r] / [dict get $sizes pb_units]}]
    set error [expr {($unit / $hand - 1.0) * 100.0}]
    if {abs($error) > 2.0} {
        return [format "unit %.3f nA, hand %.3f nA, %+.2f %%" [expr {$unit * 1e9}] [expr {$hand * 1e9}] $error]
    }
    return ok
} -result ok

# every output is checked before the sizing runs

test size-30 {a sizes file under a file is refused before the sweeps, naming -sizes, and no schematic changes} -body {
    set folder [schematics blocked cs_stage [list "name=MCP\nl=2.14u\nw=2u" "name=MCP\nl=2.14u\nw=2.5u"]]
    set before [contents $folder]
    write [file join $scratch blocker] "a file\n"
    lassign [refusal size -jobs 2 -lut $lut -sizes [file join $scratch blocker sizes.tcl] -xschem $folder \
        -runs [file join $scratch blocked_runs] $spec_path] code output
    list $code [string trim $output] [changed_files $before $folder] [file exists [file join $scratch blocked_runs]]
} -result {1 {kuntrim: -sizes build/tests/size/blocker/sizes.tcl: build/tests/size/blocker is not a folder} {} 0}

test size-30a {a sizes path that is a folder is refused before the sweeps} -body {
    file mkdir [file join $scratch sizes_folder]
    lassign [refusal size -jobs 2 -lut $lut -sizes [file join $scratch sizes_folder] -xschem [schematics folder_sizes] \
        -runs [file join $scratch folder_runs] $spec_path] code output
    list $code [string trim $output]
} -result {1 {kuntrim: -sizes build/tests/size/sizes_folder: not a file}}

test size-30b {a runs folder under a file is refused before the sweeps} -body {
    write [file join $scratch runs_blocker] "a file\n"
    lassign [refusal size -jobs 2 -lut $lut -sizes [file join $scratch runs_blocked.tcl] -xschem [schematics runs_blocked] \
        -runs [file join $scratch runs_blocker runs] $spec_path] code output
    list $code [string trim $output] [file exists [file join $scratch runs_blocked.tcl]]
} -result {1 {kuntrim: -runs build/tests/size/runs_blocker/runs: build/tests/size/runs_blocker is not a folder} 0}

test size-30c {a schematic folder that is a file, and a missing dac netlist, are refused before the sweeps} -body {
    lassign [refusal size -jobs 2 -lut $lut -sizes [file join $scratch xschem_file.tcl] -xschem [file join $scratch blocker] \
        -runs [file join $scratch xschem_runs] $spec_path] first_code first
    lassign [refusal size -jobs 2 -lut $lut -sizes [file join $scratch no_dac.tcl] -xschem [schematics no_dac] \
        -dac [file join $scratch none.spice] -runs [file join $scratch no_dac_runs] $spec_path] second_code second
    list $first_code [string trim $first] $second_code [string trim $second]
} -result {1 {kuntrim: -xschem build/tests/size/blocker: not a folder} 1 {kuntrim: -dac build/tests/size/none.spice: no such file}}

test size-30d {new files and folders pass the check of an output, and a path through a file or of the other kind does not} -body {
    write [file join $scratch plain] "a file\n"
    file mkdir [file join $scratch a_folder]
    set results {}
    foreach {path kind} [list new/deeper/sizes.tcl file new/runs folder plain file a_folder folder \
            plain/sizes.tcl file plain/runs folder a_folder file plain folder] {
        if {[catch {kuntrim::size::check_output -out [file join $scratch $path] $kind} message]} {
            lappend results [string map [list "build/tests/size/" ""] $message]
        } else {
            lappend results ok
        }
    }
    join $results \n
} -result {ok
ok
ok
ok
-out plain/sizes.tcl: plain is not a folder
-out plain/runs: plain is not a folder
-out a_folder: not a file
-out plain: not a folder}

# the sizes file and the schematics are written together or not at all

proc late_sizes {} {
    set cells [dict get $::sizes cells]
    dict set cells cs_stage MCP w 2.5
    dict set cells dac MDN w 5
    dict replace $::sizes cells $cells typical_code 45
}

test size-31 {a schematic whose temporary can't be made leaves the sizes file and every schematic as they were} -body {
    set folder [schematics late]
    set target [write [file join $scratch late.tcl] [bytes $sizes_path]]
    set blocker [write [kuntrim::size::temporary [file join $folder dac.sch]] "not kuntrim's\n"]
    set before [contents $folder]
    set sized [late_sizes]
    set code [catch {kuntrim::size::write_all $sized $folder build/tests/size/late.tcl $target \
        [kuntrim::size::format_sizes $sized spec/trim_osc.tcl]} message]
    list $code [string match "cannot write *late/dac.sch: *" $message] [changed_files $before $folder] \
        [expr {[bytes $target] eq [bytes $sizes_path]}] [bytes $blocker] \
        [expr {[glob -nocomplain -directory $folder *.new] eq [list $blocker]}] [glob -nocomplain -directory $scratch *.new]
} -result {1 1 {} 1 {not kuntrim's
} 1 {}}

test size-31a {a target that turns out to be a folder puts back the files renamed before it} -body {
    set target [write [file join $scratch renamed.tcl] "old sizes\n"]
    file mkdir [file join $scratch target_folder]
    set code [catch {kuntrim::size::commit [list $target "new sizes\n" [file join $scratch target_folder] "text\n"]} message]
    list $code $message [bytes $target] [file isdirectory [file join $scratch target_folder]] \
        [glob -nocomplain -directory $scratch *.new]
} -result {1 {cannot write build/tests/size/target_folder: it is a folder} {old sizes
} 1 {}}

test size-31b {the sizes file and the changed schematics are written, the others left alone} -body {
    set folder [schematics together]
    set target [write [file join $scratch together.tcl] [bytes $sizes_path]]
    set before [contents $folder]
    set sized [late_sizes]
    set text [kuntrim::size::format_sizes $sized spec/trim_osc.tcl]
    set written [kuntrim::size::write_all $sized $folder build/tests/size/together.tcl $target $text]
    list [lmap path $written {file tail $path}] [changed_files $before $folder] [expr {[bytes $target] eq $text}] \
        [dict get [kuntrim::size::load $target] typical_code] [glob -nocomplain -directory $folder *.new] \
        [kuntrim::size::write_all $sized $folder build/tests/size/together.tcl $target $text]
} -result {{cs_stage.sch dac.sch together.tcl} {cs_stage.sch dac.sch} 1 45 {} {}}

test size-31c {a sizes file in a new folder is written, and the folder goes again when a later write fails} -body {
    set first [file join $scratch made a b sizes.tcl]
    set blocked [write [file join $scratch blocked.txt] "old\n"]
    write [kuntrim::size::temporary $blocked] "held\n"
    set code [catch {kuntrim::size::commit [list $first "sizes\n" $blocked "new\n"]}]
    set made [file exists [file join $scratch made]]
    kuntrim::size::commit [list $first "sizes\n"]
    list $code $made [bytes $first] [bytes $blocked]
} -result {1 0 {sizes
} {old
}}

# the drawn ring's stages

test size-32 {a specification of five stages against the drawn ring of three is refused before the sweeps} -body {
    set path [spec_edited stages_five {^    stages     3$} "    stages     5"]
    lassign [refusal size -jobs 2 -lut $lut -sizes [file join $scratch stages_five_sizes.tcl] -xschem [schematics stages_five] \
        -runs [file join $scratch stages_five_runs] $path] code output
    list $code [string trim $output]
} -result {1 {kuntrim: spec: key design.stages: 5, but build/tests/size/stages_five/trim_osc.sch draws a ring of 3 stages}}

test size-32a {the committed sizes file holds the stages of the drawn ring} -body {
    list [dict get $sizes stages] [kuntrim::size::ring_stages [file join $root xschem]] [dict get $spec design stages]
} -result {3 3 3}

test size-32b {the drawn design refuses a dict whose stages differ from the sizes file, either way} -body {
    set five $spec
    dict set five design stages 5
    set drawn_five [dict replace $sizes stages 5]
    list [catch {kuntrim::size::drawn $five $sizes} one] $one [catch {kuntrim::size::drawn $spec $drawn_five} two] $two \
        [dict get [kuntrim::size::drawn $spec $sizes] design stages] [dict get [kuntrim::size::drawn $five $drawn_five] design stages]
} -result {1 {spec: key design.stages: 5, but the drawn ring has 3 stages} 1 {spec: key design.stages: 3, but the drawn ring has 5 stages} 3 5}

test size-32c {every bench's prediction refuses five stages against the drawn three} -body {
    set five [kuntrim::spec::load [spec_edited stages_bench {^    stages     3$} "    stages     5"]]
    list [catch {kuntrim::transient::predicted $five $lut $sizes tt_27 typ 44} one] $one \
        [catch {kuntrim::startup::predicted $five $lut $sizes tt_27 typ} two] $two
} -result {1 {spec: key design.stages: 5, but the drawn ring has 3 stages} 1 {spec: key design.stages: 5, but the drawn ring has 3 stages}}

# the sizes file's keys, each just past its limit and just inside

foreach {number name edits expected} {
    1 code_128 {{^typical_code .*$} {typical_code  128}} {sizes: FILE: key typical_code: 128 is outside 0..127}
    2 code_127 {{^typical_code .*$} {typical_code  127}} ok
    3 code_minus {{^typical_code .*$} {typical_code  -1}} {sizes: FILE: key typical_code: -1 is outside 0..127}
    4 code_0 {{^typical_code .*$} {typical_code  0}} ok
    5 code_200 {{^typical_code .*$} {typical_code  200}} {sizes: FILE: key typical_code: 200 is outside 0..127}
    6 code_word {{^typical_code .*$} {typical_code  44x}} {sizes: FILE: key typical_code: expected a decimal integer, got '44x'}
    7 code_six_bits {{^typical_code .*$} {typical_code  64} {^        MS6 .*\n} {}} {sizes: FILE: key typical_code: 64 is outside 0..63}
    8 code_six_bits_last {{^typical_code .*$} {typical_code  63} {^        MS6 .*\n} {}} ok
    9 base_0 {{^base_units .*$} {base_units    0}} {sizes: FILE: key base_units: 0 is not a positive multiple of the coarse finger's 8 units}
    10 base_8 {{^base_units .*$} {base_units    8}} ok
    11 base_65 {{^base_units .*$} {base_units    65}} {sizes: FILE: key base_units: 65 is not a positive multiple of the coarse finger's 8 units}
    12 base_exponent {{^base_units .*$} {base_units    6.4e1}} {sizes: FILE: key base_units: expected a decimal integer, got '6.4e1'}
    13 base_minus {{^base_units .*$} {base_units    -8}} {sizes: FILE: key base_units: -8 is not a positive multiple of the coarse finger's 8 units}
    14 pb_0 {{^pb_units .*$} {pb_units      0}} {sizes: FILE: key pb_units: 0 is not a positive multiple of the coarse finger's 8 units}
    15 pb_8 {{^pb_units .*$} {pb_units      8}} ok
    16 pb_25 {{^pb_units .*$} {pb_units      25}} {sizes: FILE: key pb_units: 25 is not a positive multiple of the coarse finger's 8 units}
    17 rho_past {{^rho .*$} {rho           1.0001}} {sizes: FILE: key rho: expected a decimal number in 0..1, got '1.0001'}
    18 rho_below {{^rho .*$} {rho           -0.0001}} {sizes: FILE: key rho: expected a decimal number in 0..1, got '-0.0001'}
    19 rho_inside {{^rho .*$} {rho           0.9999} {^segments .*$} {segments      {total 10000 bottom 9999}}} ok
    20 rho_nan {{^rho .*$} {rho           NaN}} {sizes: FILE: key rho: expected a decimal number in 0..1, got 'NaN'}
    21 rho_tap {{^rho .*$} {rho           0.3}} {sizes: FILE: key segments: 1 of 4 segments tap 0.25, not rho 0.3}
    22 bottom_all {{^rho .*$} {rho           1} {^segments .*$} {segments      {total 4 bottom 4}}} {sizes: FILE: key segments.bottom: 4 is outside 1..3}
    23 bottom_none {{^rho .*$} {rho           0} {^segments .*$} {segments      {total 4 bottom 0}}} {sizes: FILE: key segments.bottom: 0 is outside 1..3}
    24 bottom_last {{^rho .*$} {rho           0.75} {^segments .*$} {segments      {total 4 bottom 3}}} ok
    25 total_1 {{^segments .*$} {segments      {total 1 bottom 1}}} {sizes: FILE: key segments.total: 1 is below 2}
    26 segments_extra {{^segments .*$} {segments      {total 4 bottom 1 top 3}}} {sizes: FILE: key segments.top: not one of total and bottom}
    27 segments_garbled {{^segments .*$} {segments      {total 4 bottom}}} {sizes: FILE: key segments: expected a dict of total and bottom, got 'total 4 bottom'}
    28 segments_twice {{^segments .*$} {segments      {total 4 total 8 bottom 1}}} {sizes: FILE: key segments.total: given twice}
    29 stages_4 {{^stages .*$} {stages        4}} {sizes: FILE: key stages: 4 is even, and a ring needs an odd number of stages}
    30 stages_1 {{^stages .*$} {stages        1}} {sizes: FILE: key stages: 1 is outside 3..15}
    31 stages_15 {{^stages .*$} {stages        15}} ok
    32 stages_17 {{^stages .*$} {stages        17}} {sizes: FILE: key stages: 17 is outside 3..15}
    33 stages_none {{^stages .*\n} {}} {sizes: FILE: key stages: missing}
    34 width_0 {{^        MCP .*$} {        MCP    {w 0 l 2.14 ng 1}}} {sizes: FILE: key cells.cs_stage.MCP.w: expected a finite number above 0, got '0'}
    35 width_least {{^        MCP .*$} {        MCP    {w 0.001 l 2.14 ng 1}}} ok
    36 length_huge {{^        MCP .*$} {        MCP    {w 2 l 1e400 ng 1}}} {sizes: FILE: key cells.cs_stage.MCP.l: expected a finite number above 0, got '1e400'}
    37 length_minus {{^        MCP .*$} {        MCP    {w 2 l -2.14 ng 1}}} {sizes: FILE: key cells.cs_stage.MCP.l: expected a finite number above 0, got '-2.14'}
    38 length_hex {{^        MCP .*$} {        MCP    {w 2 l 0x2 ng 1}}} {sizes: FILE: key cells.cs_stage.MCP.l: expected a finite number above 0, got '0x2'}
    39 fingers_0 {{^        MCP .*$} {        MCP    {w 2 l 2.14 ng 0}}} {sizes: FILE: key cells.cs_stage.MCP.ng: expected a whole number above 0, got '0'}
    40 fingers_1 {{^        MCP .*$} {        MCP    {w 2 l 2.14 ng 01}}} ok
    41 fingers_half {{^        MCP .*$} {        MCP    {w 2 l 2.14 ng 1.5}}} {sizes: FILE: key cells.cs_stage.MCP.ng: expected a whole number above 0, got '1.5'}
    42 device_key {{^        MCP .*$} {        MCP    {w 2 l 2.14 ng 1 m 2}}} {sizes: FILE: key cells.cs_stage.MCP.m: not one of w, l and ng}
    43 device_no_length {{^        MCP .*$} {        MCP    {w 2 ng 1}}} {sizes: FILE: key cells.cs_stage.MCP.l: missing}
    44 device_key_twice {{^        MCP .*$} {        MCP    {w 2 w 3 l 2.14 ng 1}}} {sizes: FILE: key cells.cs_stage.MCP.w: given twice}
    45 device_garbled {{^        MCP .*$} {        MCP    {w 2 l}}} {sizes: FILE: key cells.cs_stage.MCP: expected a dict of w, l and ng, got 'w 2 l'}
    46 device_twice {{^        MCP .*$} "        MCP    {w 2 l 2.14 ng 1}\n        MCP    {w 3 l 2.14 ng 1}"} {sizes: FILE: key cells.cs_stage.MCP: given twice}
    47 stem_twice {{^        MCS .*$} "        MCS    {w 4 l 15 ng 1}\n        MBASE  {w 4 l 15 ng 1}"} {sizes: FILE: key cells.dac.MBASE: given twice}
    48 device_name {{^        MCP .*$} {        {M CP} {w 2 l 2.14 ng 1}}} {sizes: FILE: key cells.cs_stage.M CP: 'M CP' is not an instance name}
    49 key_unknown {{^rho .*$} "rho           0.25\nrh0           0.25"} {sizes: FILE: key rh0: not a key of the sizes file}
    50 key_twice {{^typical_code .*$} "typical_code  44\ntypical_code  45"} {sizes: FILE: key typical_code: given twice}
    51 cell_unknown {{^    tff \{$} "    flop \{"} {sizes: FILE: key cells.flop: not a cell of trim_osc that kuntrim sizes}
    52 cell_twice {{^    trim_osc \{$} "    tff \{\n    \}\n    trim_osc \{"} {sizes: FILE: key cells.tff: given twice}
    53 no_switch {{^        MS0 .*\n} {}} {sizes: FILE: key cells.dac: has no switch MS0}
} {
    test size-load-$number "sizes file: $name" -body {
        loaded $name {*}$edits
    } -result $expected
}

test size-load-54 {a sizes file without a cell is refused, naming the cell} -body {
    set text [regsub {\n    trim_osc \{\n.*?\n    \}\n} [bytes $sizes_path] "\n"]
    set path [write [file join $scratch without_cell.tcl] $text]
    list [catch {kuntrim::size::load $path} message] $message
} -result {1 {sizes: build/tests/size/without_cell.tcl: key cells.trim_osc: missing}}

test size-load-55 {numbers come back in decimal form, so 044 is code 44 and not octal 36, in every use} -body {
    set path [sizes_edited octal {^typical_code .*$} {typical_code  044} {^pb_units .*$} {pb_units      024} \
        {^        MCP .*$} {        MCP    {w 02 l 02.14 ng 01}}]
    set octal [kuntrim::size::load $path]
    list [dict get $octal typical_code] [dict get $octal pb_units] [dict get $octal cells cs_stage MCP] \
        [expr {[kuntrim::circuit::trim_sources [dict get $octal typical_code]] eq [kuntrim::circuit::trim_sources 44]}] \
        [expr {[kuntrim::startup::predicted $spec $lut $octal tt_27 typ] == [kuntrim::startup::predicted $spec $lut $sizes tt_27 typ]}]
} -result {44 24 {w 2 l 2.14 ng 1} 1 1}

test size-load-56 {a prediction of a base leg of no units is refused, naming the file and the key} -body {
    set path [sizes_edited base_none {^base_units .*$} {base_units    0}]
    exec {*}$kuntrim frequency -sizes $path $spec_path tt_27 typ 44
} -returnCodes error -result {kuntrim: sizes: build/tests/size/base_none.tcl: key base_units: 0 is not a positive multiple of the coarse finger's 8 units}

# the drawn design against the dict: the base leg and the PB diode are whole coarse fingers

foreach {number name edits expected} {
    1 base_72 {{^base_units .*$} {base_units    72}} {sizes: FILE: key base_units: 72, but the 8 MBASE fingers of dac at coarse_units 8 make 64}
    2 base_56 {{^base_units .*$} {base_units    56}} {sizes: FILE: key base_units: 56, but the 8 MBASE fingers of dac at coarse_units 8 make 64}
    3 base_72_drawn {{^base_units .*$} {base_units    72} {^        MBASE\[7:0\] } {        MBASE[8:0] }} ok
    4 pb_32 {{^pb_units .*$} {pb_units      32}} {sizes: FILE: key pb_units: 32, but the 3 MPB fingers of bias_ref at coarse_units 8 make 24}
    5 pb_16 {{^pb_units .*$} {pb_units      16}} {sizes: FILE: key pb_units: 16, but the 3 MPB fingers of bias_ref at coarse_units 8 make 24}
    6 pb_16_drawn {{^pb_units .*$} {pb_units      16} {^        MPB\[2:0\] } {        MPB[1:0] }} ok
} {
    test size-drawn-$number "drawn design: $name" -body {
        set path [sizes_edited $name {*}$edits]
        if {[catch {kuntrim::size::drawn $spec [kuntrim::size::load $path] $path} message]} {
            return [string map [list build/tests/size/$name.tcl FILE] $message]
        }
        return ok
    } -result $expected
}

file delete -force $scratch
cleanupTests
