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

foreach tool $needed {
    test tools-$tool "make stops and names $tool when it is missing" -body {
        set folder [path_without $tool]
        catch {exec env PATH=$folder $make -s -C $root 2>@1} output
        set output
    } -match glob -result "*needs $tool,*"
}

test tools-all {make passes the check where every tool is there} -body {
    exec $make -s -C $root tools 2>@1
} -result {}

cleanupTests
