# copies of signoff's header with rppd's section replaced

namespace eval kuntrim::header {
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

# the section that the header loads, without _mismatch
proc kuntrim::header::section {text} {
    variable pattern
    lines $text
    regexp $pattern $text -> - section
    return $section
}

# ngspice stops at a second .lib line for rppd, so the one line is rewritten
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

# the supply of signoff's header, a finite decimal number of volts above zero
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
