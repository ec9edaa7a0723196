package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

set cases [file join $root tests cases schematic]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests schematic]
file delete -force $scratch
file mkdir $scratch

set sizes {MP {w 36.5 l 0.13 ng 4} MN {w 0.5 l 2.5} R1 {w 0.5 l 577}}

# byte for byte, so a lost newline or carriage return shows
proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of a fixture schematic in the scratch folder, with text replaced
proc fixture {name {changes {}} {source bias_leg.sch}} {
    set text [bytes [file join $::cases $source]]
    set changed [string map $changes $text]
    if {$changes ne {} && $changed eq $text} {
        error "fixture $name: the changes $changes do not apply"
    }
    set path [file join $::scratch $name.sch]
    set channel [open $path wb]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc netlist {name changes} {
    set text [bytes [file join $::fixtures bias_leg.spice]]
    set changed [string map $changes $text]
    if {$changed eq $text} {
        error "netlist $name: the changes $changes do not apply"
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path wb]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# reading sizes from a schematic

test schematic-1 {the kit's devices of a schematic, in um} {
    kuntrim::schematic::devices [file join $cases bias_leg.sch]
} {MP {symbol sg13g2_pr/sg13_lv_pmos.sym w 3 l 2 ng 2} R1 {symbol sg13g2_pr/rppd.sym w 0.5 l 0.5} MN {symbol sg13g2_pr/sg13_lv_nmos.sym w 0.5 l 1.8 ng 1}}

test schematic-2 {a value that is not a number is refused, naming the file and the instance} -body {
    kuntrim::schematic::devices [fixture garbled {"l=1.8u w=0.5u" "l=1.8u w=abc"}]
} -returnCodes error -result "[file join $scratch garbled.sch]:30: MN has w='abc', which is not a number above 0"

test schematic-3 {a device without l= is refused} -body {
    kuntrim::schematic::devices [fixture no_length [list "l=2u\n" ""]]
} -returnCodes error -result "[file join $scratch no_length.sch]:12: MP has no l="

test schematic-4 {a device without name= is refused} -body {
    kuntrim::schematic::devices [fixture no_name [list "name=R1\n" ""]]
} -returnCodes error -result "[file join $scratch no_name.sch]:20: sg13g2_pr/rppd.sym has no name="

test schematic-5 {an attribute block cut short is refused} -body {
    set path [fixture cut {}]
    set text [bytes $path]
    set channel [open $path wb]
    puts -nonewline $channel [string range $text 0 [string first ng=2 $text]]
    close $channel
    kuntrim::schematic::devices $path
} -returnCodes error -result "[file join $scratch cut.sch]:12: a brace that is never closed"

test schematic-6 {a missing schematic is refused} -body {
    kuntrim::schematic::devices [file join $scratch none.sch]
} -returnCodes error -result "no schematic [file join $scratch none.sch]"

test schematic-7 {a second device of one name is refused} -body {
    kuntrim::schematic::devices [fixture twice {name=R1 name=MP}]
} -returnCodes error -result "[file join $scratch twice.sch]:20: a second device named MP"

test schematic-8 {a quoted attribute that holds w=, l= and ng= is one value} {
    dict get [kuntrim::schematic::devices [fixture quoted [list "name=MP\n" "name=MP\ninfo=\"w=9u l=9u; ng=9\"\n"]]] MP
} {symbol sg13g2_pr/sg13_lv_pmos.sym w 3 l 2 ng 2}

# writing sizes

test write-1 {sizes change only the bytes of w, l and ng} -body {
    set path [fixture written]
    list [kuntrim::schematic::write $path $sizes] \
        [string equal [bytes $path] [bytes [file join $cases sized bias_leg.sch]]]
} -result {{MP R1 MN} 1}

test write-2 {a value is written in um in its shortest form} -body {
    set path [fixture shortest]
    kuntrim::schematic::write $path [dict replace $sizes MP {w 1200.0 l 1e-2}]
    regexp {name=MP\n[^\}]*} [bytes $path] block
    regexp -all -inline -line {^[wl]=.*$} $block
} -result {l=0.01u w=1200u}

test write-3 {an unchanged write leaves the file and its mtime alone} -body {
    set path [fixture unchanged {} sized/bias_leg.sch]
    file mtime $path 1000000000
    set changed [kuntrim::schematic::write $path [dict replace $sizes R1 {w 5e-1 l 577.0}]]
    list $changed [file mtime $path] \
        [string equal [bytes $path] [bytes [file join $cases sized bias_leg.sch]]]
} -result {{} 1000000000 1}

test write-4 {a size the schematic lacks is refused, naming the size and the file} -body {
    set path [fixture extra]
    kuntrim::schematic::write $path [dict replace $sizes MFOO {w 1 l 1}] sizes/trim_osc.tcl bias_leg
} -returnCodes error -result "sizes/trim_osc.tcl sizes MFOO in bias_leg, which [file join $scratch extra.sch] does not have"

test write-5 {a device the sizes lack is refused, naming the file and the device} -body {
    set path [fixture unsized]
    kuntrim::schematic::write $path [dict remove $sizes MN] sizes/trim_osc.tcl bias_leg
} -returnCodes error -result "[file join $scratch unsized.sch] has MN in bias_leg, which sizes/trim_osc.tcl does not size"

test write-6 {an ng for a resistor is refused} -body {
    set path [fixture resistor_fingers]
    kuntrim::schematic::write $path [dict replace $sizes R1 {w 0.5 l 577 ng 2}] sizes/trim_osc.tcl bias_leg
} -returnCodes error -result "sizes/trim_osc.tcl gives ng to R1 in bias_leg, which has no ng= in [file join $scratch resistor_fingers.sch]"

test write-7 {a size that is not a number is refused} -body {
    set path [fixture size_word]
    kuntrim::schematic::write $path [dict replace $sizes MP {w wide l 0.13}] sizes/trim_osc.tcl bias_leg
} -returnCodes error -result {sizes/trim_osc.tcl sizes MP in bias_leg with w 'wide', which is not a number above 0}

test write-8 {the cell in messages is the schematic's name unless given} -body {
    set path [fixture bias_leg]
    kuntrim::schematic::write $path [dict remove $sizes MN]
} -returnCodes error -result "[file join $scratch bias_leg.sch] has MN in bias_leg, which kuntrim does not size"

# every refusal leaves the file as it was
foreach {number name changes script} {
    1 extra {} {dict set sizes MFOO {w 1 l 1}}
    2 unsized {} {dict unset sizes MN}
    3 fingers {} {dict set sizes R1 ng 2}
    4 word {} {dict set sizes MP w wide}
    5 garbled {"l=1.8u w=0.5u" "l=1.8u w=abc"} {}
} {
    test write-refused-$number "after a refused write ($name) the file is byte-identical" -body {
        set path [fixture refused_$name $changes]
        set before [bytes $path]
        file mtime $path 1000000000
        set given [apply [list sizes "$script; return \$sizes"] $sizes]
        set code [catch {kuntrim::schematic::write $path $given sizes/trim_osc.tcl bias_leg}]
        list $code [string equal [bytes $path] $before] [file mtime $path] \
            [glob -nocomplain -directory $scratch *.new]
    } -result {1 1 1000000000 {}}
}

test write-9 {a missing schematic is refused and not made} -body {
    set path [file join $scratch none.sch]
    list [catch {kuntrim::schematic::write $path $sizes} message] $message [file exists $path]
} -result [list 1 "no schematic [file join $scratch none.sch]" 0]

# names with a bus range

test bus-1 {a ranged name, its stem, count and the instances xschem netlists} {
    list [kuntrim::schematic::stem {MC6[7:0]}] [kuntrim::schematic::count {MC6[7:0]}] \
        [kuntrim::schematic::expand {MC4[1:0]}] [kuntrim::schematic::expand MCS] \
        [kuntrim::schematic::bus MPB 3] [kuntrim::schematic::bus MPB 1]
} {MC6 8 {{MC4[1]} {MC4[0]}} MCS {MPB[2:0]} MPB}

test bus-2 {a range that does not end at 0 and a garbled name are refused} -body {
    list [catch {kuntrim::schematic::stem {MC[7:1]}} one] $one [catch {kuntrim::schematic::stem {M C}} two] $two \
        [catch {kuntrim::schematic::bus MPB 0} three] $three
} -result {1 {MC[7:1] is not a range down to 0} 1 {'M C' is not an instance name} 1 {MPB: '0' instances is not a count}}

test bus-3 {a sized range renames the drawn one, and only its name changes} -body {
    set path [fixture ranged {name=MN name=MN[3:0]}]
    kuntrim::schematic::write $path [dict replace [dict remove $sizes MN] {MN[3:0]} {w 0.5 l 2.5}]
    set before [bytes $path]
    set changed [kuntrim::schematic::write $path [dict replace [dict remove $sizes MN] {MN[7:0]} {w 0.5 l 2.5}]]
    list $changed [string equal [string map {MN[7:0] MN[3:0]} [bytes $path]] $before] \
        [dict keys [kuntrim::schematic::devices $path]]
} -result {{{MN[7:0]}} 1 {MP R1 {MN[7:0]}}}

test bus-4 {one stem sized twice is refused} -body {
    set path [fixture ranged_twice]
    kuntrim::schematic::write $path [dict replace $sizes {MN[1:0]} {w 0.5 l 2.5}] sizes/trim_osc.tcl bias_leg
} -returnCodes error -result {sizes/trim_osc.tcl sizes MN in bias_leg twice}

test bus-5 {a schematic with a ranged and a plain device of one stem is refused} -body {
    set path [fixture stems_twice {name=MN name=MP[1:0]}]
    kuntrim::schematic::devices $path
} -returnCodes error -match glob -result {*: a second device named MP}

# reading sizes from a netlist

# tests/fixtures/bias_leg.spice was written from tests/cases/schematic/sized/bias_leg.sch by
#   cd tests/cases/schematic/sized && XSCHEM_USER_LIBRARY_PATH=../../../../xschem xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o ../../../fixtures -N bias_leg.spice bias_leg.sch
test netlist-1 {sizes of a netlist that xschem wrote} {
    kuntrim::schematic::netlist_sizes [file join $fixtures bias_leg.spice]
} {bias_leg {XMP {model sg13_lv_pmos w 36.5 l 0.13 ng 4} XR1 {model rppd w 0.5 l 577} XMN {model sg13_lv_nmos w 0.5 l 2.5 ng 1}} dac_unit {XMU {model sg13_lv_pmos w 0.5 l 15 ng 1}}}

test netlist-2 {continuation lines, e-notation and lines that are not devices} -body {
    set path [file join $scratch continued.spice]
    set channel [open $path w]
    puts $channel [join {
        {* one leg with continued lines}
        {.include /pdk/models/cornerMOSlv.lib}
        {.param wide=2u}
        {.subckt leg A B SUB}
        {XM1 A B SUB SUB sg13_lv_nmos}
        {+ w=1.5e-6 l = 0.13U}
        {* a comment inside the line}
        {+ ng=3 m=1}
        {XR2 A B SUB rppd w=2u l=1.2E-5 m=1 b=0 ; the long one}
        {x3 A B inner}
        {V1 A 0 dc 1.2}
        {.ends}
        {.control}
        {let w=1}
        {.endc}
        {.end}
    } \n]
    close $channel
    kuntrim::schematic::netlist_sizes $path
} -result {leg {XM1 {model sg13_lv_nmos w 1.5 l 0.13 ng 3} XR2 {model rppd w 2 l 12}}}

test netlist-3 {a kit device line without l is refused} -body {
    kuntrim::schematic::netlist_sizes [netlist no_length {" l=2.5u" ""}]
} -returnCodes error -result "[file join $scratch no_length.spice]:6: XMN has no l="

test netlist-4 {a garbled value is refused} -body {
    kuntrim::schematic::netlist_sizes [netlist garbled {w=36.5u w=36.5q}]
} -returnCodes error -result "[file join $scratch garbled.spice]:4: XMP has w='36.5q', which is not a number above 0"

test netlist-5 {a subcircuit without .ends is refused} -body {
    kuntrim::schematic::netlist_sizes [netlist open {"x1 VDD PB IOUT dac_unit\n.ends" "x1 VDD PB IOUT dac_unit"}]
} -returnCodes error -result "[file join $scratch open.spice]: .subckt bias_leg has no .ends"

test netlist-6 {a missing netlist is refused} -body {
    kuntrim::schematic::netlist_sizes [file join $scratch none.spice]
} -returnCodes error -result "no netlist [file join $scratch none.spice]"

# sizes written into the fixture are those of the netlist that xschem wrote from the result
test round-trip-1 {sizes go into a schematic and come back from its netlist} -body {
    set path [fixture round_trip]
    kuntrim::schematic::write $path $sizes
    set written [kuntrim::schematic::devices $path]
    set netlisted [dict get [kuntrim::schematic::netlist_sizes [file join $fixtures bias_leg.spice]] bias_leg]
    set rows {}
    foreach name [lsort [dict keys $sizes]] {
        set row [list $name]
        foreach key {w l ng} {
            foreach source [list [dict get $sizes $name] [dict get $written $name] [dict get $netlisted X$name]] {
                lappend row [expr {[dict exists $source $key] ? [dict get $source $key] : "-"}]
            }
        }
        lappend rows $row
    }
    join $rows \n
} -result {MN 0.5 0.5 0.5 2.5 2.5 2.5 - 1 1
MP 36.5 36.5 36.5 0.13 0.13 0.13 4 4 4
R1 0.5 0.5 0.5 577 577 577 - - -}

# instances of a cell's symbol

proc ring_schematic {name body} {
    set path [file join $::scratch $name.sch]
    set channel [open $path wb]
    puts -nonewline $channel "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\n$body"
    close $channel
    return $path
}

test instances-1 {the ring stages of the project's trim_osc schematic} {
    kuntrim::schematic::instances [file join $root xschem trim_osc.sch] cs_stage.sym
} {X1 X2 X3}

test instances-2 {a ranged instance stands for each instance that xschem netlists, and other symbols are left out} -body {
    kuntrim::schematic::instances [ring_schematic ranged_ring \
        "C {cs_stage.sym} 400 -240 0 0 {name=X1}\nC {lab_pin.sym} 120 -320 0 0 {name=l5 lab=VDD}\nC {cs_stage.sym} 600 -240 0 0 {name=XR\[3:0\]}\n"] cs_stage.sym
} -result {X1 {XR[3]} {XR[2]} {XR[1]} {XR[0]}}

test instances-3 {an instance without a name and two instances of one name are refused} -body {
    list [catch {kuntrim::schematic::instances [ring_schematic unnamed_ring "C {cs_stage.sym} 400 -240 0 0 {lab=X}\n"] cs_stage.sym} one] $one \
        [catch {kuntrim::schematic::instances [ring_schematic twice_ring \
            "C {cs_stage.sym} 400 -240 0 0 {name=X1}\nC {cs_stage.sym} 600 -240 0 0 {name=X1}\n"] cs_stage.sym} two] $two
} -result [list 1 "[file join $scratch unnamed_ring.sch]:4: cs_stage.sym has no name=" 1 "[file join $scratch twice_ring.sch]:5: a second instance named X1"]

test edit-1 {edit gives the old and the new text and writes nothing} -body {
    set path [fixture edited]
    set before [bytes $path]
    lassign [kuntrim::schematic::edit $path $sizes] old new changed
    list [expr {$old eq $before}] [expr {$new eq [bytes [file join $cases sized bias_leg.sch]]}] $changed \
        [expr {[bytes $path] eq $before}]
} -result {1 1 {MP R1 MN} 1}

file delete -force $scratch
cleanupTests
