# run folders: a command empties only a folder that a run of kuntrim made

namespace eval kuntrim::folder {
    variable marker .kuntrim-run
}

proc kuntrim::folder::entries {path} {
    return [lsearch -all -inline -not -regexp [glob -nocomplain -directory $path -tails * .*] {^\.\.?$}]
}

# whether a folder may be emptied: it is empty, or a run of kuntrim made it
proc kuntrim::folder::ours {path} {
    variable marker
    if {![file isdirectory $path]} {
        return 0
    }
    return [expr {[llength [entries $path]] == 0 || [file isfile [file join $path $marker]]}]
}

# An empty folder for a run, marked as made by kuntrim. A folder that holds
# anything but the mark of an earlier run is refused and left as it is.
proc kuntrim::folder::fresh {path} {
    variable marker
    if {$path eq ""} {
        error "no run folder given"
    }
    if {[file exists $path]} {
        if {![file isdirectory $path]} {
            error "the run folder $path is not a folder"
        }
        if {![ours $path]} {
            error "the run folder $path holds files that no kuntrim run wrote there;\
                give a new or an empty folder"
        }
        file delete -force $path
    }
    file mkdir $path
    set channel [open [file join $path $marker] w]
    puts $channel "run folder of kuntrim, emptied by the next run"
    close $channel
    return $path
}
