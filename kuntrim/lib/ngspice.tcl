# ngspice runs: one folder a worker, one thread a run

namespace eval kuntrim::ngspice {
    variable pending {}
    variable running 0
    variable results {}
    variable failures {}
}

# a worker's folder with the kit's .spiceinit on one thread, and the files
# that its decks include
proc kuntrim::ngspice::prepare {folder kit {files {}}} {
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "the kit $kit has no .spiceinit at $init"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    foreach path $files {
        file copy -force $path $folder
    }
}

# tasks: a list of name and deck text. Every deck runs in one of the
# workers' folders; the result maps each name to its folder.
proc kuntrim::ngspice::run_all {base kit jobs tasks {report ""} {files {}}} {
    variable pending
    variable running
    variable results
    variable failures

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set jobs [kuntrim::spec::count jobs $jobs 1]
    set pending $tasks
    set results {}
    set failures {}
    set running 0
    set had [info exists ::env(PDK)]
    if {$had} {
        set saved $::env(PDK)
    }
    set ::env(PDK) $kit
    try {
        set count [expr {min($jobs, [llength $tasks] / 2)}]
        for {set worker 1} {$worker <= $count} {incr worker} {
            set folder [file join $base worker$worker]
            prepare $folder $kit $files
            start $folder $report
        }
        while {$running > 0} {
            vwait [namespace current]::running
        }
    } finally {
        if {$had} {
            set ::env(PDK) $saved
        } else {
            unset ::env(PDK)
        }
    }
    if {[llength $failures]} {
        error "ngspice failed: [join $failures {; }]"
    }
    return $results
}

proc kuntrim::ngspice::start {folder report} {
    variable pending
    variable running
    if {[llength $pending] == 0} {
        return
    }
    set pending [lassign $pending name deck]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    file delete [file join $folder $name.log]
    set pipe [open |[list sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>&1} sh $folder $name.sp $name.log] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::finished $pipe $folder $name $report]
    incr running
}

proc kuntrim::ngspice::finished {pipe folder name report} {
    variable running
    variable results
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set log [file join $folder $name.log]
    if {[catch {close $pipe} message]} {
        lappend failures "$name exited with an error, see $log"
    } elseif {[ngspice_error $log] ne ""} {
        lappend failures "$name: [ngspice_error $log], see $log"
    } else {
        dict set results $name $folder
        if {$report ne ""} {
            {*}$report $name
        }
    }
    start $folder $report
    incr running -1
}

# one deck in a folder of its own under base, its printed figures back
proc kuntrim::ngspice::run_one {base kit name deck names {files {}}} {
    kuntrim::folder::fresh $base ngspice
    set folder [dict get [run_all $base $kit 1 [list $name $deck] "" $files] $name]
    return [figures [log_text $folder $name] $names]
}

proc kuntrim::ngspice::log_text {folder name} {
    set channel [open [file join $folder $name.log]]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice may leave batch mode with status 0 after an error in a control block
proc kuntrim::ngspice::ngspice_error {log} {
    if {![file isfile $log]} {
        return "no log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^Error[: ].*$} {(?n)^.*[Ee]rror on line.*$} {(?n)^.*Simulation interrupted.*$}
            {(?n)^.*[Nn]o such vector.*$} {(?n)^.*doAnalyses: .*$} {(?n)^.*[Tt]imestep too small.*$}} {
        if {[regexp $pattern $text line]} {
            return [string trim $line]
        }
    }
    return ""
}

# the figures a deck prints as "name = number"
proc kuntrim::ngspice::figures {text names} {
    set figures {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "the log lacks $name"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "unreadable $name '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}
