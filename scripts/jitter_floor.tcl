set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

# jitter of the integration alone
proc main {root} {
    set kit ihp-sg13g2
    set netlist [file join $root build netlist trim_osc.spice]
    set folder [file join $root build jitter_floor]
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set sizes [kuntrim::size::load [file join $root sizes trim_osc.tcl]]
    set code [dict get $sizes typical_code]
    set corner $kuntrim::header::recorded_corner
    set header [kuntrim::header::recorded]
    set vdd [kuntrim::header::supply $header]
    set count $kuntrim::jitter::periods

    set predicted [kuntrim::transient::predicted $spec [file join $root build lut] $sizes $corner \
        [kuntrim::header::section $header] $code]
    set deck [kuntrim::jitter::tran_deck header.spice [list $netlist] $code \
        [kuntrim::jitter::stop_time $predicted $count] [kuntrim::jitter::ring_nodes [dict get $sizes stages]] \
        0 tran.dat]

    set text [kuntrim::ngspice::outside $folder $kit $header tran $deck tran.dat]
    set figures [kuntrim::jitter::tran_figures $text $vdd $count]
    puts "corner = $corner"
    puts "code = $code"
    puts "netlist_sha256 = [kuntrim::ngspice::netlist_hash $netlist]"
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {main $root} message]} {
    puts stderr "jitter-floor: $message"
    exit 1
}
