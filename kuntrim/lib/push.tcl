namespace eval kuntrim::push {
    variable offset 0.06
}

# The mean of the two runs stands for the run at the corner's supply, from
# which it differs only by the curvature.
proc kuntrim::push::figures {runs offset} {
    foreach side {low high} {
        if {![dict exists $runs $side]} {
            error "no transient at the $side supply"
        }
        set value [dict get $runs $side f_mhz]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "the $side supply's run gives its frequency as '$value'"
        }
        set frequency($side) $value
    }
    if {!($offset > 0)} {
        error "the supply offset '$offset' V is not positive"
    }
    set middle [expr {($frequency(high) + $frequency(low)) / 2.0}]
    set slope [expr {($frequency(high) - $frequency(low)) / (2.0 * $offset)}]
    return [dict create pushing_pct_per_v [expr {$slope / $middle * 100.0}] \
        f_low_mhz $frequency(low) f_high_mhz $frequency(high) \
        idd_low_ua [dict get $runs low idd_ua] idd_high_ua [dict get $runs high idd_ua]]
}

proc kuntrim::push::figure_names {} {
    return {code pushing_pct_per_v f_low_mhz f_high_mhz idd_low_ua idd_high_ua supply_low_v supply_high_v}
}

proc kuntrim::push::run {folder header netlist corner spec_path lut sizes_path} {
    variable offset
    set spec [kuntrim::spec::load $spec_path]
    lassign [kuntrim::transient::inputs $header $netlist $sizes_path] header_text vdd diode sizes
    set res [kuntrim::header::section $header_text]
    set code [dict get $sizes typical_code]
    set predicted [kuntrim::transient::predicted $spec $lut $sizes $corner $res $code]

    set runs {}
    set notes {}
    foreach {side sign} {low -1 high 1} {
        set supply [format %.6g [expr {$vdd + $sign * $offset}]]
        set run [kuntrim::transient::run $folder tran_$side $header [list $netlist] $code $predicted \
            $supply $diode $supply]
        if {[dict get $run runs] > 1} {
            lappend notes "the transient at $supply V ended too early and ran once more"
        }
        dict set runs $side $run
        set supplies($side) $supply
    }
    set figures [figures $runs $offset]
    dict set figures code $code
    dict set figures supply_low_v $supplies(low)
    dict set figures supply_high_v $supplies(high)
    return [list [kuntrim::ngspice::ordered $figures [figure_names]] $notes]
}
