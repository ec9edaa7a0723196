namespace eval kuntrim::header {
    variable kit ihp-sg13g2
    variable recorded_corner tt_27
    variable sections {typ bcs wcs}
    variable pattern {(?n)^([ \t]*\.lib[ \t]+"?[^ \t"]*cornerRES\.lib"?[ \t]+)res_([a-z]+)(_mismatch)?([ \t]*)$}
}

proc kuntrim::header::lines {text} {
    variable pattern
    set count [regexp -all $pattern $text]
    if {$count == 0} {
        error "the header has no .lib line of cornerRES.lib"
    }
    if {$count > 1} {
        error "the header has $count .lib lines of cornerRES.lib, not one"
    }
}

# rppd section, without _mismatch
proc kuntrim::header::section {text} {
    variable pattern
    lines $text
    regexp $pattern $text -> - section
    return $section
}

# ngspice stops at a second .lib line for rppd, so the one line is rewritten.
proc kuntrim::header::with_res {text res} {
    variable sections
    variable pattern
    if {$res ni $sections} {
        error "resistor section '$res' is not one of [join $sections {, }]"
    }
    lines $text
    regsub $pattern $text "\\1res_$res\\3\\4" text
    return $text
}

proc kuntrim::header::supply {text} {
    if {![regexp -line {^\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$} $text -> value]} {
        error "the header gives no supply as .param vdd"
    }
    set vdd [kuntrim::spec::decimal $value]
    if {$vdd eq ""} {
        error "the header's .param vdd '$value' is not a finite decimal number of volts"
    }
    if {$vdd <= 0} {
        error "the header's .param vdd '$value' is not above 0 V"
    }
    return $vdd
}

# [spice] options of a signoff file
proc kuntrim::header::spice_options {path} {
    set text [kuntrim::ngspice::read_file $path]
    set section ""
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[+([^\]]*)\]+$} $line -> name]} {
            set section $name
        } elseif {$section eq "spice" && [regexp {^options[ \t]*=[ \t]*"([^"]*)"$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[file tail $path] gives [llength $found] options in \[spice\], not one"
    }
    set options [string trim [lindex $found 0]]
    if {$options eq ""} {
        error "[file tail $path] gives empty options in \[spice\]"
    }
    return $options
}

# kit under PDK_ROOT, options after seed
proc kuntrim::header::with_options {text options} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set count [regsub -all "/\\S+(/$kit/libs\\.tech/)" $text "$::env(PDK_ROOT)\\1" text]
    if {$count == 0} {
        error "the header loads nothing from $kit/libs.tech"
    }
    set lines [regexp -all -inline -line {^\.option\y.*$} $text]
    if {[llength $lines] != 1} {
        error "the header has [llength $lines] .option lines, not one"
    }
    if {![regexp {^\.option[ \t]+(seed=\S+)} [lindex $lines 0] -> seed]} {
        error "the header's .option line gives no seed"
    }
    regsub -line {^\.option\y.*$} $text ".option $seed $options" text
    return $text
}

# committed tt_27 header, signoff options
proc kuntrim::header::recorded {} {
    variable recorded_corner
    set text [kuntrim::ngspice::read_file \
        [file join $kuntrim::root tests fixtures reference_header_$recorded_corner.spice]]
    return [with_options $text [spice_options [file join $kuntrim::root signoff trim_osc.toml]]]
}

proc kuntrim::header::option_line {header} {
    set lines [regexp -all -inline -line {^\.option\y.*$} $header]
    if {[llength $lines] != 1} {
        error "the header has [llength $lines] .option lines, not one"
    }
    return [string trim [lindex $lines 0]]
}
