# a coarse sweep at one corner, for the committed tables of the lookup tests

name        trim_osc
kit         ihp-sg13g2
target_hz   1.5e6
supply      1.2
trim_bits   7
corners     {tt_27 {process tt temp 27 vdd 1.2}}
crossings   {res {typ bcs}}

sweep {
    vgs_step 0.1
    vds_step 0.1
    vmax     1.3
    samples  4
    seed     7
    sg13_lv_nmos {widths {1} lengths {0.13 1}}
    sg13_lv_pmos {widths {0.5} lengths {15}}
}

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
    coarse_units 8
    carry_sigmas 4
    splitter {
        bias       {{w 0.5 l 15} {w 1 l 15}}
        sink       {w 1   l 1}
        dump       {w 1   l 1}
        inverter_p {w 1   l 0.13}
        inverter_n {w 1   l 0.13}
    }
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
