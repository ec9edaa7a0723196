source [file join [file dirname [info script]] common.tcl]

set sizes [kuntrim::cell_sizes dac_unit]

proc kuntrim::dac_unit_draw {sizes} {
    set well [rule sub_surround]
    set tap_width [rule tap_diffusion]

    # device, gate contact on top
    set unit [mos sg13_lv_pmos [dict merge [dict get $sizes XMU] {topc 1 botc 0}]]
    set x [+ $well [half_width $unit diffusion]]
    set y [+ $well [/ [box_height [dict get $unit diffusion]] 2.0]]
    set unit [place $unit XMU $x $y]
    lassign [dict get $unit diffusion] x1 y1 x2 y2

    # ntap beside the source
    set tap_left [+ $x2 [rule tap_space]]
    set tap_right [+ $tap_left $tap_width]
    set tap_height [max [- $y2 $y1] [/ [rule tap_area] $tap_width]]
    set tap_bottom [- $y [/ $tap_height 2.0]]
    set contact [tap n $tap_left $tap_bottom $tap_right [+ $tap_bottom $tap_height]]
    set tap_metal [grown $contact [rule metal_surround] 0]

    # n-well
    rect nwell 0 [- $y1 $well] [+ $tap_right [rule tap_well_surround]] [+ $y2 $well]

    # ports
    port_label VDD 1 m1 [union [dict get $unit right] $tap_metal]
    port_label PB 2 m1 [dict get $unit gate_metal]
    port_label OUT 3 m1 [dict get $unit left]
}

kuntrim::build_cell dac_unit kuntrim::dac_unit_draw $sizes
quit -noprompt
