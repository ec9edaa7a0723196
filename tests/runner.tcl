namespace eval runner {
    # started first, since each takes a minute or more of one core
    variable slow {size.test clock_fine.test jitter.test delay.test dac_mismatch.test}

    variable running 0
    variable queue {}
    variable outputs {}
    variable texts
}

# the slow files first in their own order, then the rest by name
proc runner::order {files} {
    variable slow
    set first {}
    foreach name $slow {
        if {$name in $files} {
            lappend first $name
        }
    }
    set rest [lsort [lmap name $files {expr {$name in $first ? [continue] : $name}}]]
    return [concat $first $rest]
}

# counts of the last Total line of a file's run
proc runner::totals {text} {
    set found [regexp -all -inline -line \
        {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $text]
    if {[llength $found] == 0} {
        error "the run prints no line of totals"
    }
    lassign [lrange $found end-4 end] - total passed skipped failed
    if {$passed + $skipped + $failed != $total} {
        error "the totals do not add up: $total against $passed + $skipped + $failed"
    }
    return [dict create total $total passed $passed skipped $skipped failed $failed]
}

# A file fails when its child exits non-zero, when a test fails, or when
# the child prints no totals.
proc runner::verdict {name text status} {
    if {[catch {totals $text} counts]} {
        return [list [dict create total 0 passed 0 skipped 0 failed 0] "$name: $counts"]
    }
    if {$status != 0 && [dict get $counts failed] == 0} {
        return [list $counts "$name: exited with status $status"]
    }
    if {[dict get $counts failed] > 0} {
        return [list $counts "$name: [dict get $counts failed] failed"]
    }
    return [list $counts ""]
}

proc runner::start {script options} {
    variable running
    variable queue
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue name]
    set channel [open |[list [info nameofexecutable] $script -file $name {*}$options 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runner::finished $channel $name $script $options]
    incr running
}

# a child's output is printed whole when it ends
proc runner::finished {channel name script options} {
    variable running
    variable outputs
    variable texts
    append texts($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    puts -nonewline $texts($name)
    flush stdout
    dict set outputs $name [list $texts($name) $status]
    incr running -1
    start $script $options
}

# every file in a child of its own, jobs at once; the exit status
proc runner::run {script files jobs options} {
    variable running
    variable outputs
    variable queue
    variable texts
    set queue [order $files]
    set outputs {}
    array unset texts
    for {set job 0} {$job < $jobs} {incr job} {
        start $script $options
    }
    while {$running > 0} {
        vwait runner::running
    }

    set sum [dict create total 0 passed 0 skipped 0 failed 0]
    set failures {}
    foreach name [order $files] {
        lassign [dict get $outputs $name] text status
        lassign [verdict $name $text $status] counts failure
        dict for {key value} $counts {
            dict incr sum $key $value
        }
        if {$failure ne ""} {
            lappend failures $failure
        }
    }
    puts [format "all files:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
        [dict get $sum total] [dict get $sum passed] [dict get $sum skipped] [dict get $sum failed]]
    puts "Ran [llength $files] test files, $jobs at once."
    if {[llength $failures]} {
        puts "Files that failed: [join $failures {; }]"
        return 1
    }
    return 0
}
