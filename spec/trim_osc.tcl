# specification dict of trim_osc, read by kuntrim/kuntrim.tcl

name        trim_osc
kit         ihp-sg13g2
target_hz   1.5e6
supply      1.2
trim_bits   7

corners {
    tt_27  {process tt temp 27  vdd 1.2}
    tt_m40 {process tt temp -40 vdd 1.2}
    tt_125 {process tt temp 125 vdd 1.2}
    ss_27  {process ss temp 27  vdd 1.2}
    ss_m40 {process ss temp -40 vdd 1.2}
    ss_125 {process ss temp 125 vdd 1.2}
    ff_27  {process ff temp 27  vdd 1.2}
    ff_m40 {process ff temp -40 vdd 1.2}
    ff_125 {process ff temp 125 vdd 1.2}
}

# rppd sections crossed with every corner
crossings {res {typ bcs wcs}}

# device sweeps in um: every finger width of the design, the DAC unit's among them
sweep {
    vgs_step 0.025
    vds_step 0.05
    vmax     1.3
    samples  40
    seed     7
    sg13_lv_nmos {widths {0.5 1 2 4} lengths {0.13 0.25 0.5 1 1.8 2 4}}
    sg13_lv_pmos {widths {0.5 1 2 3 4} lengths {0.13 0.25 0.5 1 1.8 2 4 15}}
}

# starting design that the delay equations and the spread evaluate; sizes in um
design {
    rho        0.25
    rppd       {w 0.5 l 577}
    unit       {w 0.5 l 15}
    pb_units   25
    base_units 64
    fixed_code 32
    stages     3
    vn_diode   {w 4 l 2}
    vp_copy    {w 1 l 2}
    vp_diode   {w 3 l 2}
    stage {
        MPS {w 3   l 2}
        MPI {w 1   l 0.13}
        MNI {w 0.5 l 0.13}
        MNS {w 1   l 2}
        MCP {w 2   l 1.8}
        MCN {w 2   l 1.8}
    }
    switch     {w 0.5 l 0.5}

    # the DAC in two ranges: the base leg, bits 3 to 6 and the PB diode are
    # coarse fingers of coarse_units units each, and one more coarse finger is
    # split by eight unit fingers for the three low bits. kuntrim size draws
    # the splitter's gate bias with the candidate PMOS diode that leaves the
    # most headroom, and refuses coarse fingers whose carry from the middle
    # code keeps fewer than carry_sigmas.
    coarse_units 8
    carry_sigmas 4
    splitter {
        bias       {{w 0.5 l 15} {w 1 l 15} {w 2 l 15}}
        sink       {w 1   l 4}
        dump       {w 0.5 l 4}
        inverter_p {w 1   l 0.13}
        inverter_n {w 0.5 l 0.13}
    }

    # ratiometric reference: divider of equal rhigh segments, two-stage Miller
    # OTA with an rhigh nulling resistor, tail biased by a long-channel branch,
    # follower on rppd
    reference {
        segment    {w 0.5 l 250}
        limiter    {w 0.5 l 50}
        limiters   4
        bias       {w 2   l 4}
        tail       {w 2   l 4}
        input      {w 0.5 l 4}
        mirror     {w 0.5 l 10}
        gain       {w 0.5 l 5}
        load       {w 2   l 4}
        miller     {w 20  l 20}
        nulling    {w 0.5 l 180}
        follower   {w 4   l 1}
        enable     {w 2   l 0.13}
        clamp      {w 0.5 l 0.5}
        inverter_p {w 1   l 0.13}
        inverter_n {w 0.5 l 0.13}

        # kuntrim size draws the OTA's NMOS mirror at the shortest of these
        # lengths that keeps every OTA device headroom_mv over its VDSAT, also
        # at headroom_supply times the corner's supply
        mirror_lengths  {10 15 20 25 30 35 40 50}
        headroom_mv     50
        headroom_supply 0.9
    }

    # clock path: a limited inverter and a Schmitt trigger, then the toggle
    # flip-flop; the clamp holds one ring node while EN is low
    edge_restore {
        limiter_p  {w 0.5 l 4}
        limiter_n  {w 0.5 l 10}
        input_p    {w 0.5 l 0.13}
        input_n    {w 0.5 l 0.13}
        schmitt_p  {w 1   l 0.13}
        schmitt_n  {w 0.5 l 0.13}
        feedback_p {w 0.5 l 0.13}
        feedback_n {w 0.5 l 0.13}
    }
    tff {
        logic_p  {w 1   l 0.13}
        logic_n  {w 0.5 l 0.13}
        output_p {w 2   l 0.13}
        output_n {w 1   l 0.13}
    }
    ring_clamp {w 0.5 l 0.5}

    supply_target_ua 15
    unit_min_na      30
    margin           1.15
    overhead_ua      3.0
}
