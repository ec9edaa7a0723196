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
    set code [catch {kuntrim::size::write_schematics [dict create cells $cells] $folder sizes/trim_osc.tcl} message]
    list $code [expr {[bytes [file join $folder cs_stage.sch]] eq $before}]
} -result {1 1}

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
} -result [list 1 "sizes: [file join $scratch broken.tcl] has no cell dac_unit" \
    1 "sizes: [file join $scratch garbled.tcl] is not a dict" \
    1 "sizes: no file [file join $scratch none.tcl]"]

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
    exec {*}$kuntrim size -lut $lut -sizes $fresh -xschem $folder -runs [file join $scratch runs] $spec_path 2>@1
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
    format %.5f [kuntrim::dac_mismatch::hand_sigma 63 64 0.36 1.18]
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

cleanupTests
