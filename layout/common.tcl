lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] kuntrim lib]
package require kuntrim

namespace eval kuntrim {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable sizes_file [file join [file dirname [file dirname [file normalize [info script]]]] sizes trim_osc.tcl]

    # rules missing from sg13g2::ruleset
    # Magic grows pSD 0.18 round p-diffusion, so side_margin keeps pSD.b
    # (0.31) to an abutting cell's pSD.
    variable rules [dict merge $sg13g2::ruleset {
        metal_width 0.16
        tap_diffusion 0.30
        tap_area 0.122
        tap_space 0.33
        tap_well_surround 0.24
        rail_height 0.48
        side_margin 0.335
    }]
}

proc kuntrim::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc kuntrim::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc kuntrim::rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc kuntrim::box_width {area} {
    lassign $area x1 y1 x2 y2
    return [- $x2 $x1]
}

proc kuntrim::box_height {area} {
    lassign $area x1 y1 x2 y2
    return [- $y2 $y1]
}

proc kuntrim::shifted {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [+ $x1 $dx] [+ $y1 $dy] [+ $x2 $dx] [+ $y2 $dy]]
}

proc kuntrim::grown {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [- $x1 $dx] [- $y1 $dy] [+ $x2 $dx] [+ $y2 $dy]]
}

proc kuntrim::extent {layer} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Vias stay off and every route is metal1, because the generator's via pads
# leave metal2 under M2.d.
proc kuntrim::mos {type parameters} {
    set parameters [dict merge {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0} $parameters]
    set cell [magic::gencell_makecell sg13g2::$type {*}$parameters]
    set kind [string index [lindex [split $type _] end] 0]

    set parent [cellname list self]
    load $cell
    set device [dict create \
        gate [extent ${kind}fet] \
        poly [extent poly] \
        diffusion [extent ${kind}diff] \
        contacts [extent ${kind}dc] \
        gate_contact [extent pc]]
    load $parent

    lassign [dict get $device gate] x1 y1 x2 y2
    if {abs($x2 - $x1 - [dict get $parameters l]) > 0.001 || abs($y2 - $y1 - [dict get $parameters w]) > 0.001} {
        error "the generator drew no $type gate of w [dict get $parameters w] and l [dict get $parameters l]"
    }

    # Shapes are kept relative to the gate centre, because the generator moves
    # it off the origin when a gate has a contact at one end only.
    set x [/ [+ $x1 $x2] 2.0]
    set y [/ [+ $y1 $y2] 2.0]
    dict for {key area} $device {
        dict set device $key [shifted $area [- $x] [- $y]]
    }

    set size [rule contact_size]
    set surround [rule metal_surround]
    lassign [dict get $device contacts] x1 y1 x2 y2
    dict set device left [grown [list $x1 $y1 [+ $x1 $size] $y2] $surround 0]
    dict set device right [grown [list [- $x2 $size] $y1 $x2 $y2] $surround 0]
    dict set device gate_metal [grown [dict get $device gate_contact] $surround 0]
    dict set device cell $cell
    dict set device centre [list $x $y]
    return $device
}

proc kuntrim::place {device name x y} {
    lassign [dict get $device centre] cx cy
    getcell [dict get $device cell] child [on_grid $cx]um [on_grid $cy]um parent [on_grid $x]um [on_grid $y]um
    identify $name
    foreach key {gate poly diffusion contacts gate_contact left right gate_metal} {
        dict set device $key [shifted [dict get $device $key] $x $y]
    }
    return $device
}

proc kuntrim::half_width {device key} {
    return [/ [box_width [dict get $device $key]] 2.0]
}

proc kuntrim::reach_below {device key} {
    return [- [lindex [dict get $device gate] 1] [lindex [dict get $device $key] 1]]
}

proc kuntrim::reach_above {device key} {
    return [- [lindex [dict get $device $key] 3] [lindex [dict get $device gate] 3]]
}

proc kuntrim::union {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    return [list [min $ax1 $bx1] [min $ay1 $by1] [max $ax2 $bx2] [max $ay2 $by2]]
}

proc kuntrim::tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    set contact [grown [list $x1 $y1 $x2 $y2] [- [rule diff_surround]] [- [rule diff_surround]]]
    rect ${kind}sc {*}$contact
    return $contact
}

proc kuntrim::port_label {name index layer area} {
    rect $layer {*}$area
    label $name c $layer
    select area label
    port make $index
    select clear
}

# sizes by extracted name
proc kuntrim::cell_sizes {cell} {
    variable sizes_file
    set body [kuntrim::size::load $sizes_file]
    if {![dict exists $body cells $cell]} {
        error "$sizes_file sizes no cell $cell"
    }
    set sizes {}
    dict for {name size} [dict get $body cells $cell] {
        dict set sizes X$name [dict filter $size key w l]
    }
    return $sizes
}

proc kuntrim::build_cell {name draw sizes} {
    file delete -force ../gds/$name.gds
    if {[catch {
        drc off
        cellname create $name
        load $name
        $draw $sizes

        select top cell
        drc on
        drc check
        drc catchup
        set errors [drc listall why]
        if {[llength $errors] > 0} {
            error "magic finds design rule errors: $errors"
        }

        writeall force $name {*}[cellname list children $name]
        gds write ../gds/$name.gds
    } problem]} {
        puts stderr "$name: $problem"
        exit 1
    }
}
