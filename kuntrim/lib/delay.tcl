namespace eval kuntrim::delay {
    variable iterations 40
    variable points 24
}

# bisection of a rising function
proc kuntrim::delay::root {function low high} {
    variable iterations
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low > 0 || $f_high < 0} {
        # name only, words hold tables
        error "no root of [namespace tail [lindex $function 0]] in $low..$high ($f_low, $f_high)"
    }
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$function $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# nearest swept width, scaled
proc kuntrim::delay::device {table size} {
    set w [dict get $size w]
    set swept [kuntrim::lut::nearest_width $table $w]
    return [list [kuntrim::lut::device $table $swept [dict get $size l]] [expr {$w / double($swept)}]]
}

# tables start at VGS = 0
proc kuntrim::delay::current {device vgs vds} {
    lassign $device handle scale
    if {$vds <= 0} {
        return 0.0
    }
    return [expr {$scale * [kuntrim::lut::at $handle [expr {max($vgs, 0.0)}] $vds id]}]
}

proc kuntrim::delay::gate_cap {device vgs vds} {
    lassign $device handle scale
    return [expr {$scale * [kuntrim::lut::at $handle [expr {max($vgs, 0.0)}] $vds cgg]}]
}

proc kuntrim::delay::model {spec lut corner res} {
    set conditions [kuntrim::spec::corner $spec $corner]
    kuntrim::lut::check $spec $lut [list sg13_lv_nmos-$corner.tbl sg13_lv_pmos-$corner.tbl rppd.tbl]
    set design [dict get $spec design]
    set vdd [dict get $conditions vdd]
    set nmos [kuntrim::lut::load_device $lut sg13_lv_nmos $corner]
    set pmos [kuntrim::lut::load_device $lut sg13_lv_pmos $corner]
    if {$vdd > [kuntrim::lut::vmax $nmos] || $vdd > [kuntrim::lut::vmax $pmos]} {
        error "VDD $vdd V of $corner is outside the swept range"
    }
    set r [kuntrim::lut::rppd_ohms [kuntrim::lut::load_rppd $lut] $res [dict get $conditions temp]]

    set model [dict create corner $corner res $res vdd $vdd r $r \
        iref [expr {[dict get $design rho] * $vdd / $r}] \
        stages [dict get $design stages] base [dict get $design base_units] \
        pb_units [dict get $design pb_units]]
    set per [dict get $design coarse_units]
    dict set model per $per
    dict set model coarse [device $pmos [kuntrim::size::coarse $design]]
    dict set model unit [device $pmos [dict get $design unit]]
    dict set model bias [device $pmos [kuntrim::size::splitter_bias $design]]
    dict set model sink [device $nmos [dict get $design splitter sink]]
    dict set model vn_diode [device $nmos [dict get $design vn_diode]]
    dict set model vp_copy [device $nmos [dict get $design vp_copy]]
    dict set model vp_diode [device $pmos [dict get $design vp_diode]]
    foreach name {MPS MPI MCP} {
        dict set model $name [device $pmos [dict get $design stage $name]]
    }
    foreach name {MNS MNI MCN} {
        dict set model $name [device $nmos [dict get $design stage $name]]
    }

    # PB diode at IREF
    set vsg_pb [root [list kuntrim::delay::diode_error [dict get $model coarse] \
        [expr {[dict get $design pb_units] / double($per)}] [dict get $model iref]] 0.0 $vdd]
    dict set model vsg_pb $vsg_pb

    # splitter gate bias
    set drain [expr {$vdd / 2.0}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set copy [current [dict get $model coarse] $vsg_pb [expr {$vdd - $drain}]]
        set drain [root [list kuntrim::delay::diode_error [dict get $model sink] 1.0 $copy] 0.0 $vdd]
    }
    set vsg_bias [root [list kuntrim::delay::diode_error [dict get $model bias] 1.0 $copy] 0.0 $vdd]
    dict set model vs [expr {$vdd - $vsg_bias}]
    return $model
}

# splitter balance at its source
proc kuntrim::delay::splitter_error {model vn sp} {
    set vdd [dict get $model vdd]
    set split [expr {[dict get $model per] * [current [dict get $model unit] \
        [expr {$sp - [dict get $model vs]}] [expr {$sp - $vn}]]}]
    return [expr {$split - [current [dict get $model coarse] [dict get $model vsg_pb] [expr {$vdd - $sp}]]}]
}

proc kuntrim::delay::diode_error {device count target v} {
    return [expr {$count * [current $device $v $v] - $target}]
}

# VP from the NMOS copy
proc kuntrim::delay::vp_error {model vn vsg} {
    set vdd [dict get $model vdd]
    return [expr {[current [dict get $model vp_diode] $vsg $vsg]
        - [current [dict get $model vp_copy] $vn [expr {$vdd - $vsg}]]}]
}

# coarse fingers plus the splitter's share
proc kuntrim::delay::idac {model code} {
    set vdd [dict get $model vdd]
    set per [dict get $model per]
    set fine [expr {$code % $per}]
    set coarse [expr {([dict get $model base] + $code - $fine) / double($per)}]
    set vn [expr {$vdd / 2.0}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set finger [current [dict get $model coarse] [dict get $model vsg_pb] [expr {$vdd - $vn}]]
        set low [expr {max($vn, [dict get $model vs])}]
        set sp [root [list kuntrim::delay::splitter_error $model $vn] $low $vdd]
        set split [current [dict get $model coarse] [dict get $model vsg_pb] [expr {$vdd - $sp}]]
        set idac [expr {$coarse * $finger + $fine * $split / $per}]
        set vn [root [list kuntrim::delay::diode_error [dict get $model vn_diode] 1.0 $idac] 0.0 $vdd]
    }
    return [list $idac $vn [expr {$finger / $per}]]
}

proc kuntrim::delay::at_code {model code} {
    lassign [idac $model $code] idac vn unit
    set result [at_bias $model $vn]
    dict set result idac $idac
    dict set result unit $unit
    dict set result code $code
    return $result
}

# fixed IDAC, like the ring bench
proc kuntrim::delay::at_current {model idac} {
    set vdd [dict get $model vdd]
    set diode [dict get $model vn_diode]
    set least [current $diode 0.0 0.0]
    set most [current $diode $vdd $vdd]
    if {!($idac > $least && $idac < $most)} {
        error [format "the current %s A is outside the %.3g to %.3g A that the lookup gives the NMOS diode\
            from 0 to %g V" $idac $least $most $vdd]
    }
    set vn [root [list kuntrim::delay::diode_error [dict get $model vn_diode] 1.0 $idac] 0.0 $vdd]
    set result [at_bias $model $vn]
    dict set result idac $idac
    return $result
}

# inverter NMOS over starving NMOS
proc kuntrim::delay::pull_down {model vn vin vout} {
    if {$vout <= 0} {
        return 0.0
    }
    set sink [dict get $model MNS]
    set switch [dict get $model MNI]
    set function [list apply {{sink switch vn vin vout x} {
        expr {[kuntrim::delay::current $sink $vn $x]
            - [kuntrim::delay::current $switch [expr {$vin - $x}] [expr {$vout - $x}]]}
    }} $sink $switch $vn $vin $vout]
    set x [root $function 0.0 $vout]
    return [current $sink $vn $x]
}

proc kuntrim::delay::pull_up {model vsg vin vout} {
    set vdd [dict get $model vdd]
    if {$vout >= $vdd} {
        return 0.0
    }
    set source [dict get $model MPS]
    set switch [dict get $model MPI]
    set span [expr {$vdd - $vout}]
    set function [list apply {{source switch vsg vin vdd vout y} {
        expr {[kuntrim::delay::current $source $vsg $y]
            - [kuntrim::delay::current $switch [expr {$vdd - $y - $vin}] [expr {$vdd - $y - $vout}]]}
    }} $source $switch $vsg $vin $vdd $vout]
    set y [root $function 0.0 $span]
    return [current $source $vsg $y]
}

# load pair and next stage
proc kuntrim::delay::node_cap {model v} {
    set vdd [dict get $model vdd]
    set half [expr {$vdd / 2.0}]
    return [expr {[gate_cap [dict get $model MCN] $v 0.0]
        + [gate_cap [dict get $model MCP] [expr {$vdd - $v}] 0.0]
        + [gate_cap [dict get $model MNI] $v $half]
        + [gate_cap [dict get $model MPI] [expr {$vdd - $v}] $half]}]
}

proc kuntrim::delay::integral {function low high} {
    variable points
    set step [expr {($high - $low) / double($points)}]
    set sum 0.0
    for {set i 0} {$i <= $points} {incr i} {
        set weight [expr {$i == 0 || $i == $points ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [{*}$function [expr {$low + $i * $step}]]}]
    }
    return [expr {$sum * $step}]
}

proc kuntrim::delay::fall_rate {model vn v} {
    return [expr {[node_cap $model $v] / [pull_down $model $vn [dict get $model vdd] $v]}]
}

proc kuntrim::delay::rise_rate {model vsg v} {
    return [expr {[node_cap $model $v] / [pull_up $model $vsg 0.0 $v]}]
}

# share of current not yet passed
proc kuntrim::delay::fall_shortfall {model vn vsg full v} {
    set half [expr {[dict get $model vdd] / 2.0}]
    set net [expr {[pull_down $model $vn $v $half] - [pull_up $model $vsg $v $half]}]
    return [expr {max(0.0, 1.0 - $net / $full)}]
}

proc kuntrim::delay::rise_shortfall {model vn vsg full v} {
    set half [expr {[dict get $model vdd] / 2.0}]
    set net [expr {[pull_up $model $vsg $v $half] - [pull_down $model $vn $v $half]}]
    return [expr {max(0.0, 1.0 - $net / $full)}]
}

proc kuntrim::delay::balance {model vn vsg vin} {
    set half [expr {[dict get $model vdd] / 2.0}]
    return [expr {[pull_down $model $vn $vin $half] - [pull_up $model $vsg $vin $half]}]
}

proc kuntrim::delay::at_bias {model vn} {
    set vdd [dict get $model vdd]
    set half [expr {$vdd / 2.0}]
    set stages [dict get $model stages]
    set vsg [root [list kuntrim::delay::vp_error $model $vn] 0.0 $vdd]

    # trip point, output at mid swing
    set vt [root [list kuntrim::delay::balance $model $vn $vsg] 0.0 $vdd]

    # slew from rail to trip
    set fall [integral [list kuntrim::delay::fall_rate $model $vn] $vt $vdd]
    set rise [integral [list kuntrim::delay::rise_rate $model $vsg] 0.0 $vt]

    # lag while both halves conduct
    set sink [pull_down $model $vn $vdd $half]
    set source [pull_up $model $vsg 0.0 $half]
    set c_trip [node_cap $model $vt]
    set fall_switch [expr {[integral [list kuntrim::delay::fall_shortfall $model $vn $vsg $sink] $vt $vdd]
        * $c_trip / [pull_up $model $vsg 0.0 $vt]}]
    set rise_switch [expr {[integral [list kuntrim::delay::rise_shortfall $model $vn $vsg $source] 0.0 $vt]
        * $c_trip / [pull_down $model $vn $vdd $vt]}]

    set period [expr {$stages * ($fall + $rise + $fall_switch + $rise_switch)}]
    set f_ring [expr {1.0 / $period}]

    # first-order estimate
    set c_node [expr {[integral [list kuntrim::delay::node_cap $model] 0.0 $vdd] / $vdd}]
    set i_stage [expr {0.5 * ($sink + $source)}]
    set f_first [expr {2.0 * $i_stage / (4.0 * $stages * $c_node * $vt)}]

    # supply currents
    set i_vp [current [dict get $model vp_diode] $vsg $vsg]
    set i_ring [expr {$stages * $c_node * $vdd * $f_ring}]

    return [dict create vn $vn vp [expr {$vdd - $vsg}] vt $vt f_ring $f_ring f [expr {$f_ring / 2.0}] \
        i_vp $i_vp i_ring $i_ring \
        f_first $f_first c_node $c_node i_stage $i_stage \
        fall $fall rise $rise fall_switch $fall_switch rise_switch $rise_switch]
}

# Every coarse finger that turns adds its own error. The u unit fingers that
# leave VN carry u/8 of the splitter and err by ((8 - u) times the sum of
# their own errors less u times the others') / 64 of it.
proc kuntrim::delay::carry_sigma {from to coarse_pct unit_pct {per 8} {bits 7}} {
    set last [expr {(1 << $bits) - 1}]
    foreach code [list $from $to] {
        if {![string is integer -strict $code] || $code < 0 || $code > $last} {
            error "code '$code' is not in 0..$last"
        }
    }
    if {$to % $per} {
        error "the estimate takes steps to a code whose low bits below the coarse fingers are 0, not $to"
    }
    set turned 0
    for {set finger $per} {$finger <= $last} {incr finger $finger} {
        if {($from & $finger) != ($to & $finger)} {
            incr turned [expr {$finger / $per}]
        }
    }
    set leaving [expr {$from % $per}]
    set coarse [expr {$coarse_pct / 100.0}]
    set unit [expr {$unit_pct / 100.0}]
    return [expr {sqrt($per ** 2 * $coarse ** 2 * ($turned + $leaving ** 2 / double($per ** 2))
        + $leaving * ($per - $leaving) / double($per) * $unit ** 2)}]
}
