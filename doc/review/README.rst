Review decks
============

These ngspice decks were written for the design reviews (doc/design_review.rst, R2-1 and
R3-1 to R3-9). They simulate a stand-in dead-time generator (dt_cells.inc) and one DAC leg sized
by the reviewer, not cells of the project, and gate nothing. To run one, copy the kit's
.spiceinit into an empty folder, append ``set num_threads=1``, and run
``PDK=ihp-sg13g2 ngspice -b DECK`` there with dt_cells.inc beside the deck. clock_options_tt27.sp
simulates the project's own top cell instead, and needs build/netlist/trim_osc.spice of ``make
netlist`` beside it.

=========================== ===================================================
Deck                        Figures in the review
=========================== ===================================================
dt_case1_tt.sp              a cut high pulse with symmetric feedback delays and with the fix
                            at tt_27 (R2-1)
dt_high_tt.sp               dead time of a regular edge at tt_27 (R3-4)
dt_sweep_tt.sp              overlap against the cut width at tt_27 (R3-1, R3-2)
dt_crit_ss_m40.sp           overlap of a cut high pulse at ss_m40 (R3-1)
dt_crit_ss_m40_fine.sp      the same with finer widths (R3-1, R3-2)
dt_crit_sf_m40.sp           overlap of a cut high pulse at sf_m40 (R3-1)
dt_critlow_sf_m40.sp        a cut low pulse at sf_m40 (R3-3)
dt_fix_sf_m40.sp            the fix of R3-1 at sf_m40
leak_ff125.sp               off-leg leakage of a DAC leg at ff_125 (R3-7)
clock_options_tt27.sp       the whole trim_osc at tt_27 with the architecture's
                            transient options and KLU alone, where CLK falls on the
                            ring's first falling edge (doc/design_review.rst, 21)
=========================== ===================================================
