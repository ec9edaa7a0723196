namespace eval kuntrim::ngspice {
    variable pending {}
    variable running 0
    variable results {}
    variable failures {}

    # ngspice can leave batch mode with status 0 after any of these.
    variable errors {
        {(?n)^[ \t]*(Error|ERROR|Fatal|FATAL)\y(?![ \t]*=).*$}
        {(?n)^Error[: ].*$}
        {(?n)^.*\yerror:.*$}
        {(?n)^.*[Ee]rror on line.*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*[Ss]imulation interrupted.*$}
        {(?n)^.*interrupted due to error.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*no such command.*$}
        {(?n)^.*[Nn]o such vector.*$}
        {(?n)^.*is not a valid .* line, ignored.*$}
        {(?n)^Undefined parameter.*$}
        {(?n)^.*Unable to open.*$}
        {(?n)^Too (few|many) parameters for subcircuit.*$}
        {(?n)^.*doAnalyses: .*$}
        {(?n)^.*failed!.*$}
    }

    # Without line buffering, notes on stderr land inside the lines of print.
    variable command {cd "$1" && exec stdbuf -oL ngspice -b "$2" >"$3" 2>&1}
}

# kit .spiceinit on one thread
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

# the kit's .spiceinit reads PDK
proc kuntrim::ngspice::with_kit {kit script} {
    set had [info exists ::env(PDK)]
    if {$had} {
        set saved $::env(PDK)
    }
    set ::env(PDK) $kit
    try {
        uplevel 1 $script
    } finally {
        if {$had} {
            set ::env(PDK) $saved
        } else {
            unset ::env(PDK)
        }
    }
}

proc kuntrim::ngspice::available {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
}

# name and deck pairs, folder by name
proc kuntrim::ngspice::run_all {base kit jobs tasks {report ""} {files {}}} {
    variable pending
    variable running
    variable results
    variable failures

    available
    set jobs [kuntrim::spec::count jobs $jobs 1]
    set pending $tasks
    set results {}
    set failures {}
    set running 0
    with_kit $kit {
        set count [expr {min($jobs, [llength $tasks] / 2)}]
        for {set worker 1} {$worker <= $count} {incr worker} {
            set folder [file join $base worker$worker]
            prepare $folder $kit $files
            start $folder $report
        }
        while {$running > 0} {
            vwait [namespace current]::running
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
    variable command
    if {[llength $pending] == 0} {
        return
    }
    set pending [lassign $pending name deck]
    write_file [file join $folder $name.sp] $deck
    file delete [file join $folder $name.log]
    set pipe [open |[list sh -c $command sh $folder $name.sp $name.log] r]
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
    if {[catch {close $pipe}]} {
        lappend failures "$name exited with an error, see $log"
    } elseif {![file isfile $log]} {
        lappend failures "$name wrote no log"
    } elseif {[catch {check_log [read_file $log]} message]} {
        lappend failures "$name: $message, see $log"
    } else {
        dict set results $name $folder
        if {$report ne ""} {
            {*}$report $name
        }
    }
    start $folder $report
    incr running -1
}

# log text, limit in seconds
proc kuntrim::ngspice::simulate {folder name deck {limit ""}} {
    variable command
    available
    write_file [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    file delete $log
    set line [list sh -c $command sh $folder $name.sp $name.log]
    if {$limit ne ""} {
        set line [list timeout $limit {*}$line]
    }
    set failed [catch {exec {*}$line} message options]
    if {![file isfile $log]} {
        error "ngspice wrote no log for $name.sp: $message"
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {$limit ne "" && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "ngspice ran longer than $limit s; see $log"
        }
        error "ngspice failed on $name.sp ([lindex [split [string trim $message] \n] end]); see $log"
    }
    set text [read_file $log]
    if {[catch {check_log $text} message]} {
        error "$name.sp: $message; see $log"
    }
    return $text
}

proc kuntrim::ngspice::run {folder name deck names} {
    set text [simulate $folder $name $deck]
    if {[catch {read_log $text $names} values]} {
        error "$name.sp: $values; see [file join $folder $name.log]"
    }
    return $values
}

# One deck outside signoff with a copy of its header as header.spice, in
# a folder of its own that stays locked while it runs; the data file's text.
proc kuntrim::ngspice::outside {folder kit header name deck data {files {}}} {
    kuntrim::folder::hold $folder bench {
        prepare $folder $kit $files
        write_file [file join $folder header.spice] $header
        with_kit $kit {
            simulate $folder $name $deck
        }
        set text [read_file [file join $folder $data]]
    }
    return $text
}

proc kuntrim::ngspice::run_one {base kit name deck names {files {}}} {
    kuntrim::folder::fresh $base ngspice
    set folder [file join $base worker1]
    prepare $folder $kit $files
    with_kit $kit {
        set values [run $folder $name $deck $names]
    }
    return $values
}

proc kuntrim::ngspice::log_text {folder name} {
    return [read_file [file join $folder $name.log]]
}

proc kuntrim::ngspice::check_log {text} {
    variable errors
    foreach pattern $errors {
        if {[regexp $pattern $text line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# "name = number" lines, each once
proc kuntrim::ngspice::read_log {text names} {
    check_log $text
    set values {}
    foreach name $names {
        set found [regexp -all -inline -nocase -line "^\[ \t\]*$name\[ \t\]*=\[ \t\]*(\\S*)(.*)\$" $text]
        if {[llength $found] == 0} {
            error "the log lacks $name"
        }
        if {[llength $found] > 3} {
            error "the log prints $name [expr {[llength $found] / 3}] times"
        }
        lassign $found - value rest
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf || [string trim $rest] ne ""} {
            error "the log gives $name as '[string trim "$value$rest"]', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# wrdata columns by signal
proc kuntrim::ngspice::read_data {text signals} {
    set times {}
    set columns {}
    foreach signal $signals {
        dict set columns $signal {}
    }
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * [llength $signals]} {
            error "line $number of the transient data has [llength $words] fields, not [expr {2 * [llength $signals]}]"
        }
        foreach word $words {
            if {![string is double -strict $word] || $word != $word} {
                error "line $number of the transient data holds '$word', not a number"
            }
        }
        set time [lindex $words 0]
        foreach signal $signals {time value} $words {
            if {$time != [lindex $words 0]} {
                error "line $number of the transient data has two times"
            }
            dict lappend columns $signal $value
        }

        # ngspice writes a breakpoint's time twice
        if {[llength $times] && $time < [lindex $times end]} {
            error "line $number of the transient data goes back in time"
        }
        lappend times $time
    }
    if {[llength $times] < 2} {
        error "the transient data holds [llength $times] points"
    }
    return [list $times $columns]
}

proc kuntrim::ngspice::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kuntrim::ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# figures in the order of names
proc kuntrim::ngspice::ordered {figures names} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the bench has no figure $name"
        }
        lappend result $name [dict get $figures $name]
    }
    if {[dict size $figures] != [llength $names]} {
        error "the bench made figures that it does not print: [dict keys $figures]"
    }
    return $result
}

# xschem writes each schematic's absolute path into the netlist, so those
# lines are left out of the hash.
proc kuntrim::ngspice::netlist_hash {path} {
    package require sha256
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    regsub -all -line {^\*\* s(ch|ym)_path: .*(\n|$)} $text {} text
    return [sha2::sha256 -hex -- $text]
}

proc kuntrim::ngspice::version {} {
    available
    set text [exec ngspice --version]
    if {![regexp -line {^\*\*[ \t]*(ngspice-\S+.*?)[ \t]*$} $text -> line]} {
        error "ngspice --version names no version"
    }
    return $line
}

# rusage seconds under a label
proc kuntrim::ngspice::seconds {log label} {
    set found [regexp -all -inline -line "^[string map {( \\( ) \\)} $label] = (\\S+)\\s*\$" $log]
    if {[llength $found] == 0} {
        error "the log lacks the [string tolower $label 0 0]"
    }
    if {[llength $found] > 2} {
        error "the log gives the [string tolower $label 0 0] [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
        error "unreadable [string tolower $label 0 0] '$value'"
    }
    return $value
}
