lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

namespace eval sweep_table {
    variable folder [file join $kuntrim::root build signoff trim_osc.sim.sweep spec sweep]
    variable output [file join $kuntrim::root doc plots sweep_codes.csv]
    variable corners {tt_27 ss_m40 ff_125}
    variable files {dc.dat command.log}
}

# corners missing a file
proc sweep_table::lacking {folder} {
    variable corners
    variable files
    set lacking {}
    foreach corner $corners {
        foreach name $files {
            if {![file isfile [file join $folder $corner $name]]} {
                lappend lacking $corner
                break
            }
        }
    }
    return $lacking
}

# reader errors named by file
proc sweep_table::load {path reader args} {
    if {[catch {{*}$reader [kuntrim::ngspice::read_file $path] {*}$args} result]} {
        error "[kuntrim::shown $path]: $result"
    }
    return $result
}

proc sweep_table::table {folder} {
    variable corners
    variable files
    set lacking [lacking $folder]
    if {[llength $lacking]} {
        set named [join [lrange $lacking 0 end-1] ", "]
        if {$named ne ""} {
            append named " and "
        }
        append named [lindex $lacking end]
        error "the run folders in [kuntrim::shown $folder] lack $named (each corner needs [join $files { and }])"
    }
    set names [kuntrim::sweep::figure_names $kuntrim::sweep::corner_codes]
    set lines [list "# written by scripts/sweep_table.tcl from the run folders in [kuntrim::shown $folder]" \
        "corner,code,idac_ua,f_line_mhz,f_transient_mhz"]
    foreach corner $corners {
        set path [file join $folder $corner]
        set dc [load [file join $path dc.dat] kuntrim::sweep::read_dc]
        set run [load [file join $path command.log] kuntrim::ngspice::read_log $names]
        set idac [dict get $dc idac]
        set span [expr {[lindex $idac 127] - [lindex $idac 0]}]
        if {!($span > 0)} {
            error [format "%s: IDAC does not rise from code 0 to code 127 (%.6g A to %.6g A)" \
                [kuntrim::shown [file join $path dc.dat]] [lindex $idac 0] [lindex $idac 127]]
        }
        set slope [expr {([dict get $run f_127_mhz] - [dict get $run f_0_mhz]) / $span}]
        for {set code 0} {$code < 128} {incr code} {
            set line [expr {[dict get $run f_0_mhz] + $slope * ([lindex $idac $code] - [lindex $idac 0])}]
            set transient ""
            if {[dict exists $run f_${code}_mhz]} {
                set transient [format %.6f [dict get $run f_${code}_mhz]]
            }
            lappend lines [format "%s,%d,%.6f,%.6f,%s" $corner $code [expr {[lindex $idac $code] * 1e6}] $line $transient]
        }
    }
    return [join $lines \n]\n
}

# The table is written only after all three corners are read, so that a
# short run leaves no part of one.
proc sweep_table::main {arguments} {
    variable folder
    variable output
    if {[llength $arguments] > 2} {
        error "usage: tclsh scripts/sweep_table.tcl ?FOLDER? ?OUTPUT?"
    }
    set from $folder
    set to $output
    if {[llength $arguments] > 0} {
        set from [file normalize [lindex $arguments 0]]
    }
    if {[llength $arguments] > 1} {
        set to [file normalize [lindex $arguments 1]]
    }
    kuntrim::ngspice::write_file $to [table $from]
    puts "wrote [kuntrim::shown $to]"
}

if {[info exists argv0] && [file tail $argv0] eq "sweep_table.tcl"} {
    if {[catch {sweep_table::main $argv} message]} {
        puts stderr "sweep_table: $message"
        exit 1
    }
}
