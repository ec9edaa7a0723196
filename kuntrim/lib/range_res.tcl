namespace eval kuntrim::range_res {
    variable codes {0 127}
    variable sections {bcs wcs}
}

# worst range over the sections
proc kuntrim::range_res::figures {runs} {
    variable sections
    set lows {}
    set highs {}
    set currents {}
    set figures {}
    set reruns {}
    foreach section $sections {
        foreach code {0 127} {
            if {![dict exists $runs $section $code]} {
                error "no transient at code $code with res_$section"
            }
            set run [dict get $runs $section $code]
            if {[dict exists $run runs] && [dict get $run runs] > 1} {
                lappend reruns "code $code with res_$section"
            }
            dict set figures f_${code}_${section}_mhz [dict get $run f_mhz]
            dict set currents "code $code with res_$section" [dict get $run idd_ua]
        }
        dict set lows $section [dict get $runs $section 0 f_mhz]
        dict set highs $section [dict get $runs $section 127 f_mhz]
    }
    lassign [kuntrim::worst $lows highest] low_section low
    lassign [kuntrim::worst $highs lowest] high_section high
    lassign [kuntrim::worst $currents highest] idd_at idd
    set figures [dict merge [dict create f_lowest_res_mhz $low f_highest_res_mhz $high idd_res_max_ua $idd] $figures]
    set notes [list "code 0 runs fastest with res_$low_section, code 127 slowest with res_$high_section" \
        "the highest supply current is at $idd_at"]
    if {[llength $reruns]} {
        lappend notes "the transients at [join $reruns {, }] ended too early and ran once more"
    }
    return [list $figures $notes]
}

proc kuntrim::range_res::figure_names {} {
    variable sections
    set names {f_lowest_res_mhz f_highest_res_mhz idd_res_max_ua}
    foreach section $sections {
        foreach code {0 127} {
            lappend names f_${code}_${section}_mhz
        }
    }
    return $names
}

proc kuntrim::range_res::run {folder header netlist corner spec_path lut sizes_path} {
    variable sections
    variable codes
    set spec [kuntrim::spec::load $spec_path]
    lassign [kuntrim::transient::inputs $header $netlist $sizes_path] header_text vdd diode sizes
    kuntrim::header::section $header_text
    set runs {}
    foreach section $sections {
        set copy [file join $folder header_$section.spice]
        kuntrim::ngspice::write_file $copy [kuntrim::header::with_res $header_text $section]
        foreach code $codes {
            set predicted [kuntrim::transient::predicted $spec $lut $sizes $corner $section $code]
            dict set runs $section $code [kuntrim::transient::run $folder tran_${code}_$section $copy [list $netlist] \
                $code $predicted $vdd $diode]
        }
    }
    lassign [figures $runs] figures notes
    return [list [kuntrim::ngspice::ordered $figures [figure_names]] $notes]
}
