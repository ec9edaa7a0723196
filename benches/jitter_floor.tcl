set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root kuntrim lib]
package require kuntrim

# The jitter bench's transient at tt_27 with its noise sources at zero, on
# the same grid of noise steps, outside signoff: the jitter that the
# integration alone leaves.
proc main {root} {
    set kit ihp-sg13g2
    set netlist [file join $root build netlist trim_osc.spice]
    set folder [file join $root build jitter_floor]
    set spec [kuntrim::spec::load [file join $root spec trim_osc.tcl]]
    set sizes [kuntrim::size::load [file join $root sizes trim_osc.tcl]]
    set code [dict get $sizes typical_code]
    set corner $kuntrim::fine::corner
    set header [kuntrim::fine::signoff_header]
    set vdd [kuntrim::header::supply $header]
    set count $kuntrim::jitter::periods

    set predicted [kuntrim::sweep::predicted $spec [file join $root build lut] $sizes $corner \
        [kuntrim::header::section $header] $code]
    set deck [kuntrim::jitter::tran_deck header.spice [list $netlist] $code \
        [kuntrim::jitter::stop_time $predicted $count] [kuntrim::jitter::ring_nodes [dict get $sizes stages]] \
        0 tran.dat]

    kuntrim::folder::hold $folder bench {
        kuntrim::ngspice::prepare $folder $kit
        kuntrim::reference::write_file [file join $folder header.spice] $header
        set ::env(PDK) $kit
        kuntrim::reference::simulate $folder tran $deck {}
        set text [kuntrim::reference::read_file [file join $folder tran.dat]]
    }
    set figures [kuntrim::jitter::tran_figures $text $vdd $count]
    puts "corner = $corner"
    puts "code = $code"
    puts "netlist_sha256 = [kuntrim::fine::netlist_hash $netlist]"
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {main $root} message]} {
    puts stderr "jitter-floor: $message"
    exit 1
}
