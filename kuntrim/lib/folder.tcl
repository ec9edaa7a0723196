namespace eval kuntrim::folder {
    variable marker .kuntrim-run

    # what each kind writes
    variable kinds {
        characterize {manifest manifest.part *.tbl *.tbl.part runs}
        size {bias_ref.spice dac.spice runs}
        ngspice {worker[0-9]*}
        bench {.spiceinit *.spice *.sp *.log *.dat}
        unit-mismatch {.spiceinit dac_unit.spice unit_mismatch.sp unit_mismatch.log}
        dac-mismatch {.spiceinit bias_ref.spice dac.spice dac_mismatch.sp dac_mismatch.log}
    }
}

proc kuntrim::folder::entries {path} {
    return [lsort [lsearch -all -inline -not -regexp [glob -nocomplain -directory $path -tails * .*] {^\.\.?$}]]
}

proc kuntrim::folder::patterns {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "kuntrim knows no kind of run folder '$kind', only [join [dict keys $kinds] {, }]"
    }
    return [dict get $kinds $kind]
}

# kind named by the marker
proc kuntrim::folder::kind {path} {
    variable marker
    variable kinds
    if {[catch {open [file join $path $marker]} channel]} {
        return ""
    }
    set text [read $channel 200]
    close $channel
    if {![regexp {^kind (\S+)\n?$} $text -> kind] || ![dict exists $kinds $kind]} {
        return ""
    }
    return $kind
}

# first entry foreign to the kind
proc kuntrim::folder::foreign {path kind} {
    variable marker
    set allowed [patterns $kind]
    foreach entry [entries $path] {
        if {$entry eq $marker} {
            continue
        }
        set known 0
        foreach pattern $allowed {
            if {[string match $pattern $entry]} {
                set known 1
                break
            }
        }
        if {!$known} {
            return $entry
        }
    }
    return ""
}

# reason to refuse, or ""
proc kuntrim::folder::refusal {path kind} {
    variable marker
    patterns $kind
    if {![file exists $path]} {
        return ""
    }
    if {![file isdirectory $path]} {
        return "is not a folder"
    }
    set found [entries $path]
    if {[llength $found] == 0} {
        return ""
    }
    if {$marker ni $found} {
        return "holds files that no kuntrim run wrote, among them [lindex $found 0]"
    }
    set named [kind $path]
    if {$named eq ""} {
        return "holds a $marker that names no kind of run"
    }
    if {$named ne $kind} {
        return "was made by kuntrim $named, not by $kind"
    }
    set entry [foreign $path $kind]
    if {$entry ne ""} {
        return "holds $entry, which kuntrim $kind does not write"
    }
    return ""
}

proc kuntrim::folder::ours {path kind} {
    return [expr {[refusal $path $kind] eq ""}]
}

# empty folder with marker
proc kuntrim::folder::fresh {path kind} {
    variable marker
    if {$path eq ""} {
        error "no run folder given"
    }
    set reason [refusal $path $kind]
    if {$reason ne ""} {
        error "the run folder $path $reason; give a new or an empty folder"
    }
    file delete -force $path
    file mkdir $path
    set channel [open [file join $path $marker] w]
    puts $channel "kind $kind"
    close $channel
    return $path
}

# script in a fresh locked folder
proc kuntrim::folder::hold {path kind script} {
    if {$path eq ""} {
        error "no run folder given"
    }
    set target [file normalize $path]
    set reason [refusal $target $kind]
    if {$reason ne ""} {
        error "the run folder $path $reason; give a new or an empty folder"
    }
    file mkdir [file dirname $target]
    set lock [lock $target $kind]
    try {
        fresh $path $kind
        uplevel 1 $script
    } finally {
        unlock $lock
    }
}

# A pid is used again after its process ends, so a lock names its owner by
# pid, start tick and host.
proc kuntrim::folder::started {pid} {
    if {[catch {open /proc/$pid/stat} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ")" $text] end]]]
    set ticks [lindex $fields 20]
    if {![string is digit -strict $ticks]} {
        return ""
    }
    return $ticks
}

proc kuntrim::folder::identity {kind} {
    return [dict create pid [pid] start [started [pid]] host [info hostname] kind $kind]
}

# lock owner, "" when unreadable
proc kuntrim::folder::owner {path} {
    variable kinds
    if {[catch {open $path} channel]} {
        return ""
    }
    set text [string trim [read $channel 1000]]
    close $channel
    if {[catch {dict size $text}] || [lsort [dict keys $text]] ne {host kind pid start}} {
        return ""
    }
    if {![string is digit -strict [dict get $text pid]] || [dict get $text pid] < 1
            || ![dict exists $kinds [dict get $text kind]]} {
        return ""
    }
    return $text
}

# 1 running, 0 ended, "" unknown
proc kuntrim::folder::running {owner} {
    if {[dict get $owner host] ne [info hostname]} {
        return ""
    }
    set pid [dict get $owner pid]
    if {[file isdirectory /proc/self]} {
        if {![file isdirectory /proc/$pid]} {
            return 0
        }
        set start [started $pid]
        if {$start eq "" || [dict get $owner start] eq ""} {
            return ""
        }
        return [expr {$start eq [dict get $owner start]}]
    }
    if {[catch {exec kill -0 $pid}]} {
        return 0
    }
    return ""
}

# stale locks are taken over
proc kuntrim::folder::lock {target kind} {
    patterns $kind
    set path $target.lock
    for {set attempt 0} {$attempt < 5} {incr attempt} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel [identity $kind]
            close $channel
            return $path
        }
        if {![file exists $path]} {
            error "can't create the lock $path: $channel"
        }
        set owner [owner $path]
        if {$owner eq ""} {
            error "the lock $path names no run of kuntrim $kind;\
                remove $path if no kuntrim $kind runs on $target"
        }
        set holder [dict get $owner kind]
        set clear "remove $path if no kuntrim $holder runs on $target"
        set state [running $owner]
        if {$state eq "1"} {
            error "kuntrim $holder with pid [dict get $owner pid] on [dict get $owner host] holds $path;\
                wait for it to end, or $clear"
        }
        if {$state eq ""} {
            error "the lock $path names pid [dict get $owner pid] on [dict get $owner host],\
                which this host can't tell is running; $clear"
        }

        # The lock is moved aside first, so that two runs can't both take it.
        set aside $path.[pid]
        if {[catch {file rename $path $aside}]} {
            continue
        }
        if {[owner $aside] ne $owner} {
            catch {file rename $aside $path}
            continue
        }
        file delete $aside
        puts "$kind: took over $path from pid [dict get $owner pid], which no longer runs"
        flush stdout
    }
    error "can't take the lock $path"
}

proc kuntrim::folder::unlock {path} {
    set owner [owner $path]
    if {$owner ne "" && [dict remove $owner kind] eq [dict remove [identity ""] kind]} {
        file delete $path
    }
}
