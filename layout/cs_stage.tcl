source [file join [file dirname [info script]] common.tcl]

set sizes [kuntrim::cell_sizes cs_stage]

proc kuntrim::cs_stage_draw {sizes} {
    set well [rule sub_surround]
    set metal_space [rule metal_spacing]
    set rail [rule rail_height]
    set tap_height [rule tap_diffusion]
    set tap_space [rule tap_space]

    # devices, gate contacts between the rows
    foreach name {XMPS XMPI XMCP} {
        set device($name) [mos sg13_lv_pmos [dict merge [dict get $sizes $name] {topc 0 botc 1}]]
    }
    foreach name {XMNS XMNI XMCN} {
        set device($name) [mos sg13_lv_nmos [dict merge [dict get $sizes $name] {topc 1 botc 0}]]
    }

    # columns: starving pair, inverter, load capacitors
    foreach {column pmos nmos} {starve XMPS XMNS inverter XMPI XMNI load XMCP XMCN} {
        set half($column) [max [half_width $device($pmos) diffusion] [half_width $device($nmos) diffusion]]
    }
    set margin [rule side_margin]
    set x(starve) [+ $margin $half(starve)]
    set x(inverter) [+ $x(starve) $half(starve) [rule diff_spacing] $half(inverter)]
    set gate_reach [max [lindex [dict get $device(XMPI) gate_metal] 2] [lindex [dict get $device(XMNI) gate_metal] 2]]
    set strap_left [+ $x(inverter) $gate_reach $metal_space]
    set strap_right [+ $strap_left [rule metal_width]]
    set contact_reach [min [lindex [dict get $device(XMCP) left] 0] [lindex [dict get $device(XMCN) left] 0]]
    set x(load) [max [+ $x(inverter) $half(inverter) [rule diff_spacing] $half(load)] \
        [- [+ $strap_right $metal_space] $contact_reach]]
    set width [+ $x(load) $half(load) $margin]

    # rows, one poly space apart
    set ptap_bottom [- [/ $rail 2.0] [/ $tap_height 2.0]]
    set nmos_bottom [+ $ptap_bottom $tap_height $tap_space]
    foreach {column name} {starve XMNS inverter XMNI load XMCN} {
        set gate_height [box_height [dict get $device($name) gate]]
        set device($name) [place $device($name) $name $x($column) [+ $nmos_bottom [/ $gate_height 2.0]]]
    }
    set poly_space [rule poly_spacing]
    foreach {pmos nmos} {XMPS XMNS XMPI XMNI XMCP XMCN} {
        set bottom($pmos) [+ [lindex [dict get $device($nmos) gate] 3] [reach_above $device($nmos) poly] \
            $poly_space [reach_below $device($pmos) poly]]
    }

    # pmos level for one well edge
    set bottom(XMPI) [max $bottom(XMPI) $bottom(XMCP)]
    foreach {column name} {starve XMPS inverter XMPI load XMCP} {
        set gate_height [box_height [dict get $device($name) gate]]
        set device($name) [place $device($name) $name $x($column) [+ $bottom($name) [/ $gate_height 2.0]]]
    }
    set pmos_top [max [lindex [dict get $device(XMPS) gate] 3] [lindex [dict get $device(XMPI) gate] 3] \
        [lindex [dict get $device(XMCP) gate] 3]]

    # taps and rails
    set ntap_bottom [+ $pmos_top $tap_space]
    set rail_bottom [- [+ $ntap_bottom [/ $tap_height 2.0]] [/ $rail 2.0]]
    set rail_top [+ $rail_bottom $rail]
    set inset [rule tap_well_surround]
    set top [+ $ntap_bottom $tap_height $inset]
    tap n $inset $ntap_bottom [- $width $inset] [+ $ntap_bottom $tap_height]
    tap p $inset $ptap_bottom [- $width $inset] [+ $ptap_bottom $tap_height]

    # n-well
    set starve_well [- $bottom(XMPS) $well]
    set right_well [- [min $bottom(XMPI) $bottom(XMCP)] $well]
    rect nwell 0 $starve_well [+ $x(starve) $half(starve) $well] $top
    rect nwell [- $x(inverter) $half(inverter) $well] $right_well $width $top

    # supplies
    foreach {name side} {XMPS left XMCP left XMCP right} {
        lassign [dict get $device($name) $side] x1 y1 x2 y2
        rect m1 $x1 $y2 $x2 $rail_bottom
    }
    foreach {name side} {XMNS left XMCN left XMCN right} {
        lassign [dict get $device($name) $side] x1 y1 x2 y2
        rect m1 $x1 $rail $x2 $y1
    }

    # starving nodes
    lassign [dict get $device(XMPI) left] x1 y1 x2 y2
    rect m1 [lindex [dict get $device(XMPS) right] 0] $y1 $x2 $y2
    lassign [dict get $device(XMNI) left] x1 y1 x2 y2
    rect m1 [lindex [dict get $device(XMNS) right] 0] $y1 $x2 $y2

    # output strap and load gates
    set strap_bottom [lindex [dict get $device(XMNI) right] 1]
    set strap_top [lindex [dict get $device(XMPI) right] 3]
    foreach name {XMPI XMNI} {
        lassign [dict get $device($name) right] x1 y1 x2 y2
        rect m1 $x1 $y1 $strap_right $y2
    }
    foreach name {XMCP XMCN} {
        lassign [dict get $device($name) gate_metal] x1 y1 x2 y2
        rect m1 $strap_left $y1 $x2 $y2
    }

    # ports
    port_label VDD 1 m1 [list 0 $rail_bottom $width $rail_top]
    port_label VSS 2 m1 [list 0 0 $width $rail]
    port_label VP 3 m1 [dict get $device(XMPS) gate_metal]
    port_label VN 4 m1 [dict get $device(XMNS) gate_metal]
    port_label IN 5 m1 [union [dict get $device(XMNI) gate_metal] [dict get $device(XMPI) gate_metal]]
    port_label OUT 6 m1 [list $strap_left $strap_bottom $strap_right $strap_top]
}

kuntrim::build_cell cs_stage kuntrim::cs_stage_draw $sizes
quit -noprompt
