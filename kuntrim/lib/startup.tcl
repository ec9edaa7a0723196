namespace eval kuntrim::startup {}

# typical code of the drawn sizes
proc kuntrim::startup::predicted {spec lut sizes corner res} {
    return [kuntrim::transient::predicted $spec $lut $sizes $corner $res [dict get $sizes typical_code]]
}

proc kuntrim::startup::run {folder header netlist corner spec_path lut sizes_path} {
    kuntrim::ngspice::available
    set spec [kuntrim::spec::load $spec_path]
    set sizes [kuntrim::size::load $sizes_path]
    set header_text [kuntrim::ngspice::read_file $header]
    set res [kuntrim::header::section $header_text]
    set vdd [kuntrim::header::supply $header_text]
    set code [dict get $sizes typical_code]
    set prediction [predicted $spec $lut $sizes $corner $res]

    set data [file join $folder tran.dat]
    file delete $data
    kuntrim::ngspice::simulate $folder tran [kuntrim::transient::startup_deck $header [list $netlist] $code tran.dat]
    set figures [kuntrim::transient::startup_figures [kuntrim::ngspice::read_file $data] $vdd]
    set measured [dict get $figures f_mhz]
    dict set figures code $code
    dict set figures predicted_mhz [expr {$prediction / 1e6}]
    dict set figures predict_error_pct [expr {($prediction / ($measured * 1e6) - 1.0) * 100.0}]
    return [list [order $figures] {}]
}

proc kuntrim::startup::figure_names {} {
    return {code f_mhz predicted_mhz predict_error_pct ring_mhz ring_error_pct period_change_pct
        duty_pct idd_ua idd_off_ua clk_off_v clkb_off_v first_edge_us first_phase_pct startup_us}
}

proc kuntrim::startup::order {figures} {
    return [kuntrim::ngspice::ordered $figures [figure_names]]
}
