namespace eval kuntrim::schematic {
    variable kinds {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rhigh rsil cap_cmim}
    variable powers {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
}

proc kuntrim::schematic::bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc kuntrim::schematic::line_at {text offset} {
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}

# spice numbers in um

# metres to um, or ""
proc kuntrim::schematic::micrometres {text} {
    variable powers
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?(meg|mil|[tgkmunpf])?$} \
            $text -> mantissa exponent scale]} {
        return ""
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    set scale [string tolower $scale]

    # decimal text, so 0.5e-6 gives 0.5
    if {$scale eq "mil"} {
        set value [expr {double("${mantissa}e$exponent") * 25.4}]
    } else {
        set power [expr {$scale eq "" ? 0 : [dict get $powers $scale]}]
        set value [expr {double("${mantissa}e[expr {$exponent + $power + 6}]")}]
    }
    if {!($value > 0) || $value == Inf} {
        return ""
    }
    return [plain $value]
}

# shortest round-trip decimal, no exponent
proc kuntrim::schematic::plain {value} {
    set text [expr {double($value)}]
    if {![regexp {^(-?)([0-9]+)(?:\.([0-9]*))?(?:e([+-]?[0-9]+))?$} $text -> sign whole fraction exponent]} {
        error "cannot write $value as a decimal"
    }
    set digits $whole$fraction
    set point [expr {[string length $whole] + ($exponent eq "" ? 0 : [scan $exponent %d])}]
    set digits [string trimright $digits 0]
    set trimmed [string trimleft $digits 0]
    incr point [expr {[string length $trimmed] - [string length $digits]}]
    set digits $trimmed
    if {$digits eq ""} {
        return 0
    }
    set count [string length $digits]
    if {$point <= 0} {
        return ${sign}0.[string repeat 0 [expr {-$point}]]$digits
    }
    if {$point >= $count} {
        return $sign$digits[string repeat 0 [expr {$point - $count}]]
    }
    return $sign[string range $digits 0 $point-1].[string range $digits $point end]
}

# caller's size in um
proc kuntrim::schematic::size_value {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !($number > 0) || $number == Inf} {
        return ""
    }
    return [micrometres [plain $number]u]
}

proc kuntrim::schematic::fingers {text} {
    if {![regexp {^[1-9][0-9]*$} $text]} {
        return ""
    }
    return $text
}

# w, l or ng value, or ""
proc kuntrim::schematic::reading {key text} {
    if {$key eq "ng"} {
        return [fingers $text]
    }
    return [micrometres $text]
}

proc kuntrim::schematic::expected {key} {
    if {$key eq "ng"} {
        return "a whole number above 0"
    }
    return "a number above 0"
}

# reading the schematic

# brace block end, with xschem's escapes
proc kuntrim::schematic::block_end {text offset path} {
    if {![regexp -start [expr {$offset + 1}] -indices {\A(?:[^\\\}]|\\.)*\}} $text found]} {
        error "$path:[line_at $text $offset]: a brace that is never closed"
    }
    return [lindex $found 1]
}

# line end past brace blocks
proc kuntrim::schematic::record_end {text offset path} {
    while {[regexp -start $offset -indices {[\n\{]} $text found]} {
        set offset [lindex $found 0]
        if {[string index $text $offset] eq "\n"} {
            return [expr {$offset + 1}]
        }
        set offset [expr {[block_end $text $offset $path] + 1}]
    }
    return [string length $text]
}

# As in xschem, space, tab, newline and ; separate attributes, and a quote
# or a backslash keeps a separator inside a value.
proc kuntrim::schematic::attributes {text first last} {
    # unescaped characters and their spans
    set characters {}
    set starts {}
    set ends {}
    for {set index $first} {$index <= $last} {incr index} {
        set character [string index $text $index]
        if {$character eq "\r"} {
            continue
        }
        set start $index
        if {$character eq "\\"} {
            incr index
            set character [string index $text $index]
        }
        lappend characters $character
        lappend starts $start
        lappend ends $index
    }
    lappend characters ""
    lappend starts [expr {$last + 1}]
    lappend ends [expr {$last + 1}]

    set result {}
    set state begin
    set quote 0
    set escape 0
    set key ""
    set previous ""
    foreach character $characters start $starts end $ends {
        set space [expr {$character in {" " "\t" "\n" ";" ""}}]
        if {$state in {begin key_end} && !$space && $character ne "="} {
            if {$state eq "key_end"} {
                lappend result [list $key "" {}]
            }
            set state key
            set key ""
        } elseif {$state eq "key" && $space && !$quote && !$escape} {
            set state key_end
        } elseif {$state in {key key_end} && $character eq "="} {
            set state separator
        } elseif {$state eq "separator" && !$space} {
            set state value
            set value ""
            set value_start $start
        } elseif {$state eq "value" && $space && !$quote && !$escape} {
            lappend result [list $key $value [list $value_start $previous]]
            set state begin
        }
        if {$character eq "\"" && !$escape} {
            set quote [expr {!$quote}]
        }
        if {$state eq "key"} {
            append key $character
        } elseif {$state eq "value" && ($escape || $character ni {"\\" "\""})} {
            append value $character
        }
        set escape [expr {$character eq "\\" && !$escape}]
        set previous $end
    }
    if {$state in {key_end separator}} {
        lappend result [list $key "" {}]
    } elseif {$state eq "value"} {
        error "a quote that is never closed"
    }
    return $result
}

proc kuntrim::schematic::unescape {text} {
    return [regsub -all {\\(.)} $text {\1}]
}

# components in file order
proc kuntrim::schematic::components {path} {
    if {![file isfile $path]} {
        error "no schematic $path"
    }
    set text [bytes $path]
    set components {}
    set embedded 0
    set offset 0
    while {[regexp -start $offset -indices {\S} $text found]} {
        set offset [lindex $found 0]
        set tag [string index $text $offset]
        if {$tag eq "\["} {
            incr embedded
        } elseif {$tag eq "\]"} {
            incr embedded -1
        }
        if {$tag ne "C" || $embedded > 0} {
            set offset [record_end $text [expr {$offset + 1}] $path]
            continue
        }

        # C {symbol} x y rotation flip {attributes}
        set line [line_at $text $offset]
        if {![regexp -start [expr {$offset + 1}] -indices {\A\s*\{} $text found]} {
            error "$path:$line: a component without its symbol"
        }
        set open [lindex $found 1]
        set close [block_end $text $open $path]
        set symbol [encoding convertfrom utf-8 [unescape [string range $text $open+1 $close-1]]]
        set placement {\s+[-+0-9.eE]+\s+[-+0-9.eE]+\s+[0-9]+\s+[0-9]+\s+\{}
        if {![regexp -start [expr {$close + 1}] -indices \\A$placement $text found]} {
            error "$path:$line: $symbol lacks its place or its attributes"
        }
        set open [lindex $found 1]
        set close [block_end $text $open $path]
        set offset [record_end $text [expr {$close + 1}] $path]
        lappend components [dict create symbol $symbol line $line first [expr {$open + 1}] last [expr {$close - 1}]]
    }
    return [list $text $components]
}

# kit devices in file order
proc kuntrim::schematic::scan_devices {path} {
    variable kinds
    lassign [components $path] text components
    set devices {}
    set names {}
    foreach component $components {
        set symbol [dict get $component symbol]
        set line [dict get $component line]
        if {![regexp {(?:^|/)sg13g2_pr/([a-z0-9_]+)\.sym$} $symbol -> kind] || $kind ni $kinds} {
            continue
        }
        if {[catch {attributes $text [dict get $component first] [dict get $component last]} pairs]} {
            error "$path:$line: $symbol: $pairs"
        }
        set values {}
        foreach pair $pairs {
            lassign $pair key value span
            if {$key ni {name w l ng}} {
                continue
            }
            if {[dict exists $values $key]} {
                error "$path:$line: $symbol has $key= twice"
            }
            dict set values $key [list [encoding convertfrom utf-8 $value] $span]
        }
        if {![dict exists $values name] || [lindex [dict get $values name] 0] eq ""} {
            error "$path:$line: $symbol has no name="
        }
        set name [lindex [dict get $values name] 0]
        if {[catch {stem $name} base]} {
            error "$path:$line: $base"
        }
        if {$base in $names} {
            error "$path:$line: a second device named $base"
        }
        lappend names $base
        set name_span [lindex [dict get $values name] 1]
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "$path:$line: $name has no $key="
            }
        }
        dict unset values name
        dict for {key entry} $values {
            set value [lindex $entry 0]
            set number [reading $key $value]
            if {$number eq ""} {
                error "$path:$line: $name has $key='$value', which is not [expected $key]"
            }
            dict set values $key [linsert $entry 1 $number]
        }
        lappend devices [dict create name $name symbol $symbol line $line values $values name_span $name_span]
    }
    return [list $text $devices]
}

# instance names

# A bus range [N:0] becomes N + 1 instances in the netlist and N + 1
# devices in Magic's extraction.
proc kuntrim::schematic::stem {name} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+):([0-9]+)\]$} $name -> base high low]} {
        if {$low != 0 || $high < 1} {
            error "$name is not a range down to 0"
        }
        return $base
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "'$name' is not an instance name"
    }
    return $name
}

proc kuntrim::schematic::count {name} {
    if {[regexp {\[([0-9]+):0\]$} $name -> high]} {
        return [expr {[scan $high %d] + 1}]
    }
    return 1
}

proc kuntrim::schematic::bus {base count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$base: '$count' instances is not a count"
    }
    if {$count == 1} {
        return $base
    }
    return "$base\[[expr {$count - 1}]:0\]"
}

# netlist names behind one name
proc kuntrim::schematic::expand {name} {
    set base [stem $name]
    set count [count $name]
    if {$count == 1 && $base eq $name} {
        return [list $name]
    }
    set names {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend names "$base\[$index\]"
    }
    return $names
}

# instance to symbol, w, l and ng
proc kuntrim::schematic::devices {path} {
    set result {}
    foreach device [lindex [scan_devices $path] 1] {
        set entry [dict create symbol [dict get $device symbol]]
        foreach key {w l ng} {
            if {[dict exists $device values $key]} {
                dict set entry $key [lindex [dict get $device values $key] 1]
            }
        }
        dict set result [dict get $device name] $entry
    }
    return $result
}

# one name per netlisted instance
proc kuntrim::schematic::instances {path symbol} {
    lassign [components $path] text components
    set names {}
    set stems {}
    foreach component $components {
        if {[file tail [dict get $component symbol]] ne $symbol} {
            continue
        }
        set line [dict get $component line]
        if {[catch {attributes $text [dict get $component first] [dict get $component last]} pairs]} {
            error "$path:$line: $symbol: $pairs"
        }
        set name ""
        foreach pair $pairs {
            if {[lindex $pair 0] eq "name"} {
                set name [encoding convertfrom utf-8 [lindex $pair 1]]
            }
        }
        if {$name eq ""} {
            error "$path:$line: $symbol has no name="
        }
        if {[catch {stem $name} base]} {
            error "$path:$line: $base"
        }
        if {$base in $stems} {
            error "$path:$line: a second instance named $base"
        }
        lappend stems $base
        lappend names {*}[expand $name]
    }
    return $names
}

# writing sizes

# instances whose sizes changed
proc kuntrim::schematic::write {path sizes {source kuntrim} {cell ""}} {
    lassign [edit $path $sizes $source $cell] text result changed
    if {$result ne $text} {
        kuntrim::size::commit [list $path $result]
    }
    return $changed
}

# old text, new text, changed instances
proc kuntrim::schematic::edit {path sizes {source kuntrim} {cell ""}} {
    if {$cell eq ""} {
        set cell [file rootname [file tail $path]]
    }
    lassign [scan_devices $path] text devices
    if {[catch {dict size $sizes}]} {
        error "$source: the sizes of $cell are not a dict"
    }

    # names both ways, before writing
    set names {}
    foreach device $devices {
        lappend names [stem [dict get $device name]]
    }
    set by_stem {}
    dict for {name size} $sizes {
        if {[catch {stem $name} base]} {
            error "$source sizes $name in $cell: $base"
        }
        if {[dict exists $by_stem $base]} {
            error "$source sizes $base in $cell twice"
        }
        if {$base ni $names} {
            error "$source sizes $name in $cell, which $path does not have"
        }
        dict set by_stem $base $name
    }
    foreach name $names {
        if {![dict exists $by_stem $name]} {
            error "$path has $name in $cell, which $source does not size"
        }
    }

    set edits {}
    set changed {}
    foreach device $devices {
        set drawn [dict get $device name]
        set name [dict get $by_stem [stem $drawn]]
        set size [dict get $sizes $name]
        set renamed 0
        if {$name ne $drawn} {
            lassign [dict get $device name_span] first last
            lappend edits [list $first $last $name]
            set renamed 1
        }
        if {[catch {dict size $size}]} {
            error "$source sizes $name in $cell with '$size', which is not a dict of w, l and ng"
        }
        foreach key [dict keys $size] {
            if {$key ni {w l ng}} {
                error "$source sizes $name in $cell with $key, which is not one of w, l and ng"
            }
        }
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "$source sizes $name in $cell without $key"
            }
        }
        if {[dict exists $size ng] && ![dict exists $device values ng]} {
            error "$source gives ng to $name in $cell, which has no ng= in $path"
        }

        set edited 0
        dict for {key given} $size {
            if {$key eq "ng"} {
                set number [fingers $given]
                set new $number
            } else {
                set number [size_value $given]
                set new ${number}u
            }
            if {$number eq ""} {
                error "$source sizes $name in $cell with $key '$given', which is not [expected $key]"
            }
            lassign [dict get $device values $key] - old span
            if {$number == $old} {
                continue
            }
            lappend edits [list {*}$span $new]
            set edited 1
        }
        if {$edited || $renamed} {
            lappend changed $name
        }
    }

    # last edit first, spans stay put
    set result $text
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last new
        set result [string replace $result $first $last $new]
    }
    if {$result eq $text} {
        set changed {}
    }
    return [list $text $result $changed]
}

# reading the netlist

# logical lines and first line numbers
proc kuntrim::schematic::spice_lines {path} {
    set lines {}
    set number 0
    foreach line [split [bytes $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: a continuation line without a line to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# top-level devices under ""
proc kuntrim::schematic::netlist_sizes {path} {
    variable kinds
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set result {}
    set open {}
    set control 0
    foreach entry [spice_lines $path] {
        lassign $entry number line

        # inline comments as ngspice reads them
        regsub {;.*$} $line "" line
        regsub {\s\$\s.*$} $line "" line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {(?:[^\s{}']+|\{[^\}]*\}|'[^']*')+} $line]
        set first [string tolower [lindex $words 0]]

        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $first {
            .control {
                set control 1
                continue
            }
            .subckt {
                set subcircuit [lindex $words 1]
                if {$subcircuit eq ""} {
                    error "$path:$number: .subckt without a name"
                }
                if {[dict exists $result $subcircuit]} {
                    error "$path:$number: a second .subckt $subcircuit"
                }
                dict set result $subcircuit {}
                lappend open $subcircuit
                continue
            }
            .ends {
                if {[llength $open] == 0} {
                    error "$path:$number: .ends without .subckt"
                }
                set open [lrange $open 0 end-1]
                continue
            }
        }
        if {$first eq "" || [string match .* $first]} {
            continue
        }

        # nodes and model before parameters
        set name [lindex $words 0]
        set model ""
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
                set key [string tolower $key]
                if {$key in {w l ng} && [dict exists $parameters $key]} {
                    error "$path:$number: $name has $key= twice"
                }
                dict set parameters $key $value
            } elseif {[dict size $parameters] == 0} {
                set model $word
            }
        }
        if {[string tolower $model] ni $kinds} {
            continue
        }

        set device [dict create model $model]
        foreach key {w l ng} {
            if {![dict exists $parameters $key]} {
                if {$key eq "ng"} {
                    continue
                }
                error "$path:$number: $name has no $key="
            }
            set value [dict get $parameters $key]
            set size [reading $key $value]
            if {$size eq ""} {
                error "$path:$number: $name has $key='$value', which is not [expected $key]"
            }
            dict set device $key $size
        }
        set subcircuit [expr {[llength $open] ? [lindex $open end] : ""}]
        if {[dict exists $result $subcircuit $name]} {
            error "$path:$number: a second device $name in [expr {$subcircuit eq "" ? "the top level" : $subcircuit}]"
        }
        dict set result $subcircuit $name $device
    }
    if {[llength $open]} {
        error "$path: .subckt [lindex $open end] has no .ends"
    }
    return $result
}
