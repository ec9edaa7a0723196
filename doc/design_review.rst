Design review
=============

The tables below hold one row for each finding of the kuntrim design review and of the later
reviews of changes to the architecture, with the run or test that covers it. A finding whose cover is
not built yet keeps kuntrim:design_review on signoff/pending, and the part it waits for has its
own pending row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The architecture and the locked open-items list lacked two planted faults, the shrunk
       starving devices and the inverted binary-search comparison, and the project's list can
       only drop or narrow locked rows.
     - serious
     - Both faults are in the fault table and on the locked list.
     - Not built yet: the [[fault]] entries starving_shrink (spec:trim_range_high) and
       search_inverted (spec:residual), pending as kuntrim:fault_starving_shrink and
       kuntrim:fault_search_inverted.
   * - 2
     - The binary search asked for code 128 at the top of the range and the trim bench for -1
       at the bottom, so a target outside the range ended the trim command with an error, which
       the sign-off counts as an error and not as a caught fault.
     - serious
     - Neighbours are clamped to 0 to 127, and a target outside the range ends at the end code
       with its residual printed.
     - Not built yet: tcltest cases with a stubbed f(code) above f(127), below f(0) and exactly
       at a code, and the search_inverted fault (kuntrim:binary_search).
   * - 3
     - CI time. An extracted ring period was priced at 0.1 s of one core, while stand-ins of 444
       to 580 devices took 0.53 to 0.71 s, so the 128-code transient sweep over 9 corners and
       40 samples came to several core-hours.
     - serious
     - A DC sweep of IDAC over every code plus six short transients from operating points, at
       most 200 devices, one switch per bit, and a budget of 0.4 s per ring period measured on
       the first extracted top level.
     - The ring bench of the first cells measures the cost of a bare extracted ring
       (doc/ring_bench.rst). The timed sweep on the first extracted top level is not built yet.
   * - 4
     - A VGS/R reference on rhigh spreads the frequency at a fixed code 3.6 to 8 to 1 over
       transistor, temperature and resistor corners, beyond the 2.98 to 1 of a 7-bit range, and
       off legs of a 7.8 nA unit leak 17 % of it at ff_125.
     - serious
     - rppd reference, MOS loads, typical code near 32, units of at least 30 nA, and a sizing
       refused above a spread of 2.7 to 1.
     - Units of at least 30 nA (doc/kuntrim.rst, Sizing) and MOS loads in cs_stage. The
       reference is ratiometric (findings 16 to 20 below), and ``kuntrim spread`` takes S over
       the 27 crossings and refuses a specification past its threshold (doc/kuntrim.rst, tests
       base-3 and base-4 of tests/kuntrim.test). The crossing runs outside CI are not built yet
       (kuntrim:crossings).
   * - 5
     - With R held at its 27 C value the predicted IREF and frequency miss by 20 to 30 % at six
       of the nine corners, against the 10 % row.
     - serious
     - The tool sweeps rppd at every temperature and resistor corner and solves
       IREF = VGS(IREF) / R(T).
     - The delay equations take R from the rppd sweep at each corner's temperature and
       resistor section, now for IREF = rho VDD / R(T) (doc/kuntrim.rst, tests iref-1 and
       iref-2 of tests/delay.test). Tests iref-tt_m40 and iref-tt_125 of tests/reference.test
       hold the prediction to an operating point of bias_ref with the DAC at res_wcs within
       0.3 %, and the project's row reference_prediction holds it within 5 % at all 27
       crossings (doc/reference.rst gives the schematic's figures). The predicted_frequency row
       waits for the trim bench (trim_osc:spec:predicted_frequency).
   * - 6
     - NMOS units at 7.8 nA need 15 to 30 um2 of gate for 2 % mismatch, and 191 units with a
       dummy ring took 10000 to 14500 um2.
     - serious
     - PMOS units, a compact base leg, dummies at the row ends, a 10000 um2 target.
     - dac_unit is a PMOS unit finger. ``make unit-mismatch`` gives its sigma over 200 samples
       with a fixed seed (doc/first_sizes.rst). The area row waits for the trim_osc layout
       (trim_osc:spec:area).
   * - 7
     - The Verilog-A model and the sweep that judges it came from each other, a missing OSDI
       file stopped every bench, and a kit .spiceinit copied into a bench folder dropped the
       sign-off's OSDI list.
     - serious
     - A committed model fitted from a committed sweep table, updated in two steps, and no
       .spiceinit written by the tool under the sign-off.
     - Not built yet (kuntrim:veriloga_model). The ring bench is a plain deck and writes no
       .spiceinit.
   * - 8
     - At a 7.8 nA unit the DAC's gate bus settles in microseconds, so one period after a code
       step reads the carry step near zero or negative.
     - serious
     - Every transient starts from the operating point at its code, units carry at least 30 nA,
       and every transient uses gear integration with a 4 ns maximum step.
     - The ring bench starts from its operating point with gear integration and a 4 ns step.
       The unit test of 4 ns against 0.5 ns is not built yet.
   * - 9
     - EN low could not hold CLK low, because the divider had no reset and the ring nodes float
       with IDAC off.
     - minor
     - EN resets the flip-flop and clamps one ring node.
     - tff's NOR and NAND gates force CLK low and CLKB high while EN is low, and a PMOS clamp
       holds ring node R1 at VDD (doc/trim_osc.rst). The startup bench holds CLK low and CLKB
       high while EN is low, and the first CLK phases after EN whole, at the nine corners on
       the schematic (rows clock_off_low, clock_off_high and clock_first_period), and prints
       the supply current with EN low.
   * - 10
     - The specification dict had no kit key and no supply per corner, so neither the wrong-kit
       test nor the comparison with the limits file could run.
     - minor
     - Both keys added.
     - spec/trim_osc.tcl has both. Tests spec-2 (corners equal to the limits file) and
       spec-17 (kit nokit refused) of tests/kuntrim.test.
   * - 11
     - The frequency falls about 90 %/V with supply at a fixed IREF.
     - minor
     - Stated in kuntrim architecture, Operation. An IDAC that scales with VDD is a study for
       the stretch row.
     - The study of doc/reference_study.rst (``make study``) ran the ring bench at three
       supplies. At a fixed bias it gave the figure of kuntrim architecture, not that of this
       finding, which it could not reproduce. The push bench on the whole block leaves the
       stretch row unmet at all nine corners (doc/trim_osc.rst, Supply pushing).
   * - 12
     - Drift at a fixed code was 10.9 % or more with rhigh.
     - minor
     - rppd reduces it, and the stretch row is a study.
     - Not built yet: the drift bench.
   * - 13
     - The first release can't be cut while the dead-time generator's binding row waits for its
       layout.
     - minor
     - No release is cut until the pending list is empty.
     - signoff/pending holds ``dead_time:*`` and ``level_shifter:*``.
   * - 14
     - The monotonic rows accept a step of zero.
     - minor
     - None. Non-decreasing is the specification's meaning of monotonic, and no limit changes.
     - Nothing to cover.
   * - 15
     - The supply current at code 127 reached about 12.9 uA at ss_125 with res_bcs on a
       stand-in.
     - minor
     - The target was raised to 15 uA. The limit stays at 30 uA.
     - doc/first_sizes.rst estimates the current at code 127 before the reference and output
       stages. The sweep bench holds the supply_current row on the schematic, and both it and
       range_res read over the 15 uA target and under the limit (doc/trim_osc.rst). The row
       waits for trim_osc's extraction (trim_osc:spec:supply_current).

Second review
-------------

Two cases were found by reading the architecture and the specification. Both concern parts that are
not built yet, so their rules went into the parts' descriptions and the cases stand on the pending
list under the rows of those parts. The first was also run on a stand-in of the dead-time generator
(doc/review/dt_case1_tt.sp).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A short high pulse of IN lets both drives on together. With 10 ns feedback delays, a CLK
       pulse cut to 15 ns by EN low turns HS on at 10 ns, and when IN falls at 15 ns the delayed
       copy of HS is still low, so LS rises while HS is still falling. A bench with a regular
       clock reads 10 ns and passes non_overlap.
     - serious
     - Each feedback delay passes the other drive's turn-on at once and delays only its
       turn-off, and the bench sweeps high and low pulse widths from zero to three dead times
       (doc/dead_time.rst).
     - Shown at tt_27 on a stand-in with about 10 ns on both edges of each feedback delay: a
       15 ns high pulse of IN put both drives at 0.72 V together, and widths of 12 to 18 ns
       passed 0.3 V. With the fix the lower of the two drives stayed under 0.025 V at all ten
       widths from 2 to 30 ns (doc/review/dt_case1_tt.sp). The generator is not built yet
       (``dead_time:*``).
   * - R2-2
     - No simulation of the block covers the resistor corners. A block 9 % slower than
       predicted reaches 1.43 MHz at code 127 at the slowest crossing with res_wcs, while the
       typical resistor gives 1.58 MHz and passes trim_range_high.
     - serious
     - The range_res bench runs codes 0 and 127 at every corner with res_bcs and res_wcs, and
       two project rows fail unless they bracket 1.5 MHz (doc/trim_osc.rst).
     - The rows trim_range_low_res and trim_range_high_res in signoff/trim_osc.toml, which
       benches/range_res.tcl runs at the 18 crossings in CI. On the schematic codes 0 and 127
       bracket 1.5 MHz at every crossing (doc/trim_osc.rst, Range at the resistor corners).
       Both rows wait for trim_osc's extraction (trim_osc:spec:trim_range_low_res and
       trim_osc:spec:trim_range_high_res).

Review of the fixes of R2-1 and R2-2
------------------------------------

The fixes of R2-1 and R2-2 were reviewed by working cases through them, with short ngspice runs
of a stand-in dead-time generator sized by the reviewer (feedback cells delaying falls by
10.4 ns and passing rises in 81 ps at tt_27, an inverse of IN 40 ps slow). The figures are of
that stand-in, not of a design of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - A high pulse of IN cut just as HS turns on. If IN falls within the 80 ps before the fast
       copy of HS has risen, IN releases LS at once while HS waits one inverter delay for the
       inverse of IN. Both drives reached 0.52 V together at tt_27, 0.577 V at ss_m40 and
       0.618 V at sf_m40, in a window of cut widths about 35 ps wide.
     - serious
     - Every turn-off reaches the NOR gates before any turn-on: IN and its inverse pass cells
       that delay falls and pass rises. With a 0.74 ns fall delay at sf_m40 the lower of the two
       drives stayed under 0.029 V at all 16 widths tried.
     - Not built yet (``dead_time:*``). Rule in doc/dead_time.rst.
   * - R3-2
     - The first pulse grid misses R3-1. Steps of 2.5 ns from the nominal 10 ns land beside a
       window tens of picoseconds wide, the dead time moves with corner (8.5 ns at ss_m40), and
       a gap measured at VDD / 2 reads positive while both drives sit just under half supply.
     - serious
     - Widths follow each corner's measured dead time with fine steps around the turn-on, widths
       of 10 to 200 ps are added, and a second figure, the largest lower of V(HS) and V(LS),
       must stay below 0.3 V.
     - Not built yet (``dead_time:*``). Rule in doc/dead_time.rst.
   * - R3-3
     - A low pulse cut just as LS turns on holds for non-overlap (smallest gap 73 ps, both
       drives never above 0.39 V together at sf_m40), but dead_time_min_ns then reads 0.07 ns
       and the 10 ns target row would fail on any cut pulse.
     - minor
     - dead_time_min_ns is taken on the complete edges of the regular clock, and the cut pulses
       are judged by the overlap figure of R3-2.
     - Not built yet (``dead_time:*``). Rule in doc/dead_time.rst.
   * - R3-4
     - Regular clock and very short pulses hold: 10.40 ns on both edges at tt_27, and a short
       pulse only removes the drive that is on while the held copy keeps the other off.
     - holds
     - None.
     - Not built yet: the same bench keeps the grid from zero to three dead times.
   * - R3-5
     - A range of 2.98 to 1 against a spread of 2.7 to 1 leaves about 5 % at each end. A block
       10 % slow, within predicted_frequency, reaches 1.419 MHz at code 127 at the slowest
       crossing, and one 10 % fast gives 1.570 MHz at code 0 at the fastest. A smaller base of a
       7-bit DAC widens the range but makes the step at code 0 too coarse for the 1 % residual.
     - serious
     - Proposed by the review: an 8-bit DAC with a base of 96 units (range 3.66, largest step
       1.04 %). Not adopted yet. The choice of bits belongs to the sizing, which must show the
       margin from its own spread table.
     - Closed on the delay equations by the ratiometric reference, whose spread table keeps
       more than the 15 % that the rule needs at both ends (doc/spread_table.rst). On the
       schematic the sweep and range_res benches keep more still over the 27 crossings
       (doc/trim_osc.rst). The proof on the extracted block stays open under
       trim_osc:spec:trim_range_low, trim_range_high and their _res rows.
   * - R3-6
     - Mismatch is never combined with the resistor corners. The _mc rows run at res_typ,
       where rppd sits 10 % inside its corners, so with about 5 % of margin at the binding
       crossing a frequency mismatch above 1.7 % puts a 3-sigma sample past 1.5 MHz.
     - serious
     - A 40-sample run at the two binding crossings (code 0 where fastest, code 127 where
       slowest) with the mismatch sections of the MOS and resistor models.
     - Open. The _mc rows run 40 samples at tt_27 with res_typ on the schematic (doc/trim_osc.rst,
       Sweep bench). The binding samples, code 0 at ss_125 with res_bcs and code 127 at ff_125 with
       res_wcs, are not run yet (kuntrim:monte_carlo_target), and the rows wait for trim_osc's
       extraction.
   * - R3-7
     - Off-leg leakage at ff_125 holds: an off switch of 0.3 um by 0.13 um leaks 1.24 to
       1.31 nA, so 127 off units add 4.2 % to a base of 64 units of 50 nA, and this only raises
       the code-0 frequency that the new runs measure.
     - holds, with a condition
     - The sweep bench simulates the extracted DAC with every off leg present, never a reduced
       or behavioural one (doc/trim_osc.rst).
     - The sweep and range_res benches run the drawn DAC with every off leg, so far on the
       schematic. The extracted DAC waits for its layout (trim_osc:spec:trim_range_low).
   * - R3-8
     - The bench logic holds: frequency moves one way with R, so the higher code-0 and the lower
       code-127 frequency over res_bcs and res_wcs are the right ones, and every temperature is
       crossed. The corner that gives the fastest code 0 depended on sizing.
     - holds
     - Measure over the last four output periods after start-up and require the last two to
       agree within 0.2 %.
     - The transients of the sweep and range_res benches start from the operating point at
       their code, let one CLK period pass and require the next two to agree within 0.2 %
       (agree-1 and agree-2 of tests/sweep.test). range_res takes the higher code-0 and the
       lower code-127 frequency of the two sections (res-1).
   * - R3-9
     - The skewed corners sf and fs are neither among the nine corners nor stood in for by
       mismatch at res_typ, and sf_m40 was the stand-in's worst case for overlap.
     - minor
     - The cut-pulse search also runs at sf and fs (doc/dead_time.rst).
     - Not built yet (``dead_time:*``).

Review of the ratiometric reference
-----------------------------------

kuntrim architecture then moved to a supply-ratiometric reference, IREF = rho VDD / R on rppd,
with a base leg chosen by kuntrim from its spread table. The findings below come from the review
of that change, findings 16 to 20 of the kuntrim design review, numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A base leg of a few wide single-finger devices mirrors 17 to 25 % short of its width
       ratio at some corners, so B units are not B units and the prediction misses.
     - serious
     - The base leg repeats fingers of the unit's width in the common centroid, and the lookup
       is characterized at that finger width.
     - The PMOS sweep holds the 0.5 um finger (doc/kuntrim.rst), and tests/compare.test holds
       the lookup of a unit finger to a direct operating point. kuntrim's own run showed the
       same width effect on the NMOS, so every finger width of the design is swept
       (doc/kuntrim.rst, Device sweeps). ``kuntrim size`` draws the base leg as coarse fingers,
       each eight unit fingers wide and an instance of its own, and tests base-tt_27 and
       base-ff_m40 of tests/reference.test, with the project's row reference_base_leg, hold its
       current within 1 % of B units (doc/reference.rst).
   * - 17
     - Faults simulate their row's corners and samples, so a sweep bench that also ran the
       resistor crossings and binding samples made each sweep fault several times longer, and
       start-up needs about 40 ring periods.
     - serious
     - The crossings and binding samples run in their own bench, range_res, each bench runs
       only what its rows need, and the budget counts start-up and the layout faults.
     - The sweep bench runs the DC sweep and codes 0, 63, 64 and 127 at a corner and codes 0
       and 127 at a sample, and range_res alone runs the 18 crossings. Their timed runs on two
       cores are in doc/ci.rst. The faults of the sweep's rows are not built yet
       (kuntrim:fault_msb_leg, kuntrim:fault_starving_shrink).
   * - 18
     - signoff's header loads cornerRES.lib at res_typ, and a second .lib line for res_bcs
       stops ngspice.
     - minor
     - range_res writes a copy of the header with the resistor section replaced.
     - The figures of its unit test come out of kuntrim's own rppd sweep (tests iref-1 and
       iref-2 of tests/delay.test). ``kuntrim::header::with_res`` writes the copy,
       and tests header-rppd-typ and header-rppd-bcs of tests/reference.test run it in ngspice
       at that point within 0.2 %, besides refusing a header with no cornerRES line, with two,
       or an unknown section. The reference bench uses it for IREF at res_bcs and res_wcs, and
       range_res for its transients at the 18 crossings.
   * - 19
     - The largest B that the margin rule allows (149 at S = 1.4) needs units below 30 nA or a
       supply above 15 uA.
     - minor
     - B is the largest that meets the margin rule and the supply target with units of at least
       30 nA, and kuntrim spread prints both.
     - ``kuntrim spread`` prints the B of the margin rule and the B that the supply target allows
       (doc/kuntrim.rst, Spread and base leg). Tests base-6 and base-7 of tests/kuntrim.test hold a
       supply target just above and just below a base's supply.
   * - 20
     - rppd's tc2 of 0.4e-6 beside its tc1 of 170e-6 makes IREF fall 2.0 % from 27 C to
       125 C, not 1.7 %.
     - minor
     - The table of kuntrim architecture was corrected, and the drift study counts tc2.
     - The rppd sweep runs the kit's model with both terms, and IREF at res_typ falls by that
       much from 27 C to 125 C both in the spread table (doc/spread_table.rst) and in bias_ref
       on the reference bench (doc/reference.rst). Tests iref-tt_m40 and iref-tt_125 of
       tests/reference.test hold it to the prediction that counts tc2. The study of
       doc/reference_study.rst gives the worst change from 27 C over the crossings. The drift
       bench is not built yet.

Review of the prototype and the two-range DAC
---------------------------------------------

A prototype of the whole block and runs of the reference outside its corners led to a third
turn of kuntrim architecture, which gave the DAC two ranges and fixed the transient options.
The rows below are findings 21 to 33 of the kuntrim design review, numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At a 4 ns maximum step with ngspice's default tolerances the divider miscounts (CLK at
       2.61 or 1.77 MHz against 1.4778 MHz from a 0.1 ns step at tt_27, code 44), and two
       equal wrong periods pass the 0.2 % agreement.
     - serious
     - chgtol=1e-16 and trtol=2 in signoff's [spice] options, and every transient measures the
       ring and fails unless it runs at twice CLK within 0.1 %.
     - The options are in signoff/trim_osc.toml. The startup bench fails on a ring off twice
       CLK by more than 0.1 % (tests ring-1 to ring-3 of tests/clock.test, the last a divider
       that counts to three), and it held the ring at twice CLK at the nine corners
       (doc/trim_osc.rst). tests/clock_fine.test holds the 4 ns deck at tt_27 and code 44 to a
       0.1 ns run of the same netlist that ``make clock-fine`` writes (doc/trim_osc.rst, Time
       step).

       These options alone did not hold the whole drawn block, in scratch decks that were not
       kept, on a netlist of the committed bias_ref, dac and cs_stage with edge_restore and tff
       written in SPICE, equal to the drawn ones. With the sparse solver the run at tt_27
       stopped at 5.92 us on a time step too small at the first ring stage's inner node. With
       KLU it ran, but CLK fell on the ring's first falling edge at 5.64 us while RCK still
       stood high, one toggle too many, and its first low phase lasted 0.28 us, 42 % of the
       period. A run with a 0.1 ns maximum step showed no such edge, and trtol=1 or
       chgtol=1e-17 moved the extra toggle to the ring's first falling edge at 4.65 us.
       reltol=1e-4 removed it at all nine corners, so the decks of the whole block add KLU and
       reltol=1e-4. doc/review/clock_options_tt27.sp repeats the tt_27 case with KLU on the
       committed top cell.

       Once the OTA was resized, the operating point at ss_27 with EN low no longer converged
       under reltol=1e-4: gmin and source stepping failed on the divider's nodes, which sit a
       few uV above ground while only leakage holds them, and the run stopped on a time step
       too small at its first point. It converged with ngspice's default reltol, and with
       rshunt=1e13, which the decks now set. A clamp of node X to VSS while EN is low also let
       the run start, but only through ngspice's last fallback, so it was not drawn. These
       runs were scratch decks as well. The settings in force are in doc/trim_osc.rst,
       Simulator settings.
   * - 22
     - The extracted block with 127 unit fingers, a base leg of 69 and a PB diode of 30 holds
       about 320 transistors, and at 2.3 s of one core per ring period for 224 transistors the
       budgeted transients take about 110 minutes on 2 cores.
     - serious
     - A DAC of two ranges with about 55 transistors, codes 0 and 127 only at Monte Carlo
       samples, the monotonic figure from the DC sweep and its slope, and the binding resistor
       samples outside CI.
     - The DAC has two ranges (doc/reference.rst). ``make block-cost`` counts the transistors
       of the schematic of trim_osc before and after the two ranges, and the cost of a ring
       period, above what kuntrim architecture expected (doc/block_cost.rst). The sweep bench
       runs codes 0 and 127 alone at its 40 samples and takes the
       monotonic figure from its DC sweep and slope (doc/trim_osc.rst). The extracted block and
       the resistor samples are not built yet. CI's step times on 2 cores are in doc/ci.rst.
   * - 23
     - Faults run two at a time on one core each, a residual fault with a window search widens
       at every corner, and worst_swap ran the whole unit suite (316 s of an 8-minute CI).
     - serious
     - A plain 7-bit search, faults counted at one core, and worst_swap running only the tests
       of worst.
     - The worst_swap fault runs ``make test-worst``, which runs tests/worst.test alone and
       none of characterize, size or the netlists (doc/ci.rst gives its time). The search is
       not built yet (kuntrim:binary_search, kuntrim:fault_search_inverted).
   * - 24
     - A 16-code window around the predicted code misses where the prediction is 5 to 10 %
       off near code 100, and a predicted code of 127 asks for code 131.
     - serious
     - The plain 7-bit search, whose deciding runs measure one output period.
     - Not built yet: the tcltest cases of finding 2 (kuntrim:binary_search).
   * - 25
     - ``kuntrim frequency`` evaluated the starting design (B = 64, a PB diode of 25 units)
       while the drawn block has B = 69 and 30 units, and predicted 13 to 22 % above a
       transient of the drawn block.
     - serious
     - Every prediction that is compared with a simulation evaluates sizes/trim_osc.tcl.
     - ``kuntrim frequency``, ``ring`` and ``spread`` read the sizes file that
       ``kuntrim size`` wrote and name it in their first line, and ``-start`` asks for the
       starting design. Test predict-1 of tests/delay.test moves the frequency at code 44 by
       the IDAC ratio within 1 % when a copy of the sizes file has three more base units, and
       predict-2 to predict-4 cover the starting design, a missing file and the ring. The
       startup bench's prediction reads the same file (predict-1 of tests/clock.test).
       doc/spread_table.rst holds the spread of both designs, and the reference bench prints
       the largest difference between IDAC and the equations' B + n at codes 0, 63, 64 and 127
       at the nine corners (doc/reference.rst). The predicted_frequency row waits for the trim
       bench.
   * - 26
     - The OTA's mirror output device sat 7 mV short of its VDSAT at ff_125 and 17 mV short at
       1.08 V, because node X rests one VGS of the second stage (0.16 V) above ground, and the
       loop gain fell to 53 dB.
     - serious
     - Every OTA device in saturation keeps 50 mV over VDSAT at every corner and resistor
       section.
     - ``kuntrim size`` draws the NMOS mirror at the shortest listed length whose OTA devices
       keep 50 mV at 0.9 VDD over the 27 crossings, and the second stage at the mirror's
       current density (doc/reference.rst). The reference bench prints the least margin and
       its device, the project's row reference_headroom (at least 50 mV) holds it on the
       schematic, and tests headroom-1 to headroom-10 of tests/reference.test and size-17 to
       size-23 of tests/size.test cover the figure and the choice. Runs at 1.08 V and 1.32 V
       are in doc/reference.rst.
   * - 27
     - The lookup tables were not checked against the specification or each other, so an
       interrupted characterize after a change of vgs_step left mixed tables that query and
       frequency took with exit 0, and two runs in one folder collided.
     - minor
     - Tables record their sweep settings and run, loaders refuse a mismatch, and characterize
       replaces the folder only when every run succeeded and refuses a second run.
     - Every table carries a run line and a settings line, and characterize writes a manifest
       last into a fresh folder under a lock, then swaps the folders (doc/kuntrim.rst).
       ``kuntrim::lut::check`` refuses a table of another step or settings (lut-2 to lut-6 of
       tests/lut.test), tables from two runs (lut-7), a folder with a table or its manifest
       missing (lut-8 to lut-12), and garbled header lines (header-1 to header-8). A second
       characterize on the folder is refused while the first runs, and a stale lock is taken
       over (lock-1 to lock-3). A failed run leaves the old tables and manifest as they were
       (failed-1 to failed-3). query, frequency and ring name the specification's devices,
       corners and sections for an unknown one and call a garbled value not a number
       (argument-1 to argument-14). make's stamp is the manifest, which depends on the
       specification. The probe of the finding was repeated: an interrupted characterize at
       vgs_step 0.05 left build/lut unchanged, and the spec copy at that step was refused.
   * - 28
     - The architecture claimed more than 4 sigmas for the carry step at the 2 % unit target,
       where sqrt(127) times 2 % gives 4.4, and a width term 20 % tighter for segments, where
       it is about 9 %.
     - minor
     - Corrected with the two-range DAC, whose carry spread kuntrim reads from Monte Carlo
       runs.
     - ``make dac-mismatch`` gives the sigma of the carry from 63 to 64 over 200 samples at
       tt_27 beside a hand estimate from the fingers' own sigmas (doc/dac_mismatch.rst). The
       sweep bench holds the monotonic_mc row on the schematic at 40 samples of tt_27
       (doc/trim_osc.rst).
   * - 29
     - An NMOS copy mirror between a coarse and a fine gate bus runs at 272 nA in weak
       inversion at L = 4 um, where its current rises 25 to 30 %/V with VDS, and its gain
       error steps the carry from 7 to 8 by -0.14 units at ff_125.
     - serious
     - No mirror between two buses. One coarse finger feeds a splitter of eight fine fingers
       with a common source and gate, and every output is steered to VN or to a dump.
     - The DAC's splitter (doc/reference.rst). The reference bench reads IDAC at codes 0, 7,
       8, 15, 16, 63, 64 and 127, and the project's row dac_carry holds every carry into a
       coarse bit at 0.9 units or more, which the schematic meets at the nine corners
       (doc/reference.rst, and carry-hand and carry-1 to carry-4 of tests/reference.test). The
       row waits for the layout of bias_ref and dac.
   * - 30
     - A coarse finger of 0.5 um by 15 um at 272 nA has 0.72 to 0.89 % of current mismatch,
       and with an NMOS mirror pair the carry from 63 to 64 spreads 0.34 to 0.52 units, so
       about 45 % of samples fail monotonic_mc.
     - serious
     - Coarse fingers of 4 um by 15 um at the fine unit's current density, about 0.36 %.
     - Coarse fingers of 4 um by 15 um. ``kuntrim size`` reads the coarse finger's sigma from
       a 40-sample run of the kit's mismatch models and the unit's from the lookup's mismatch
       table, and refuses fingers whose carry keeps fewer than carry_sigmas of the
       specification (doc/kuntrim.rst, Sizing, and size-26 to size-28 of tests/size.test).
       ``make dac-mismatch`` gives the fingers' sigmas and the carry's over the whole DAC
       (doc/dac_mismatch.rst). The sweep bench holds monotonic_mc on the schematic at 40
       samples of tt_27.
   * - 31
     - With the mirror's error left in, the LSB at code 0 grows to 1.68 % at ff_125, and a 7 to
       8 step reaches 1.9 units at two sigmas.
     - serious
     - The splitter and the 4 um coarse fingers bring the half step back to about 0.76 %.
     - The carries at the nine corners are in doc/reference.rst and the spread of the steps
       from 7 to 8 in doc/dac_mismatch.rst. The residual row waits for the trim bench.
   * - 32
     - Halving the shared coarse finger in the planted MSB fault also halves the PB diode and
       the splitter's finger, so the ratio cancels and nothing fails.
     - minor
     - The MSB's fingers have a sizes entry of their own, which the patch changes.
     - The MSB's fingers are MC6[7:0] in sizes/trim_osc.tcl, an entry of their own. The
       msb_half_width fault is not built yet (kuntrim:fault_msb_leg).
   * - 33
     - The coarse gate bus of 4 um fingers holds about 17 pF and may take about 15 us to
       settle after EN rises, 45 ring periods of start-up.
     - minor
     - The startup bench prices it, and the CI budget counts start-ups of 30 to 50 ring
       periods.
     - The reference bench gives IDAC's settling after EN rises (doc/reference.rst). The
       startup bench puts the clock within 1 % of its settled period after about 26 to 37 ring
       periods, well inside the 18 us that its run lasts after EN rises, about 55 ring periods
       (doc/trim_osc.rst).

Review of the drawn two-range DAC
---------------------------------

Once the DAC was drawn in two ranges, one reviewer with the requirements, the architecture and
the netlists of commit e574b30 worked cases through it in runs of its own, which are not kept:
operating points at all 128 codes at the nine corners with res_typ, res_bcs and res_wcs at
1.2 V and with res_typ at 1.08 V and 1.32 V, Monte Carlo runs of 200 samples from seed 11 at
ff_m40, ss_m40, tt_m40 and ff_125, transients from EN rising, the MSB at half width, and a ring
with the edge restorer at codes 0 and 127.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - An operating point solved afresh at each code ended on the reference divider's
       leakage-held nodes: at tt_m40 and 1.08 V the tap sat at 0.24964 of the divider and IREF
       1.5 % low at code 82, so the step from 81 to 82 read -1.29 units, and sample 68 of the
       ss_m40 Monte Carlo read the carry from 15 to 16 as -0.80 units. 3 of about 13,800
       operating points did this. reltol=1e-6 did not cure it, and rshunt=1e14 did.
     - serious
     - Every operating-point deck of the reference bench, the DAC's Monte Carlo and the
       sizing's headroom runs gives every node 1e13 ohm to ground, and the reference bench and
       the Monte Carlo fail when IREF moves by more than 0.05 % between the codes of one corner
       or sample.
     - iref-agree-1 to iref-agree-5 of tests/reference.test (0.06 % in both orders, 0.04 %, a
       missing IREF, the deck) and dac-mismatch-1a of tests/dac_mismatch.test. The reference
       bench and ``make dac-mismatch`` ran again on commit 91dce0b with the same figures. The
       sweep bench's DC sweep takes the same shunt, reads IREF at all 128 codes and fails on the
       same 0.05 % (dc-5 to dc-7 of tests/sweep.test).
       The tt_m40 case at 1.08 V was not run again in the project.
   * - 35
     - The carry from 31 to 32, into bit 5, is a carry into a coarse bit that neither the
       architecture's list (7 to 8, 15 to 16, 63 to 64) nor the bench read.
     - minor
     - The reference bench and the Monte Carlo read codes 31 and 32 as well.
     - The reference bench gives that carry at the nine corners (doc/reference.rst), and the
       Monte Carlo its sigma at tt_27 beside the hand estimate (doc/dac_mismatch.rst). The
       reviewer found all fifteen carries into bit 3 and above at 1.034 to 1.147 units.
   * - 36
     - The dump is not held near VN: it sits 24 to 63 mV above VN at code 0 and 110 to 206 mV below
       it at code 127. At ff_125 with res_wcs and code 127 the three off switches on the dump's
       side leak 2.85 nA from VN into the dump, 7.5 % of a unit of 38.0 nA, and the reviewer's hand
       estimate at 1.08 V is 8.2 to 9.3 %. The architecture's rule of 5 % of a unit a switch holds
       for each switch (about 2.5 %), and the 5 % of the sum does not.
     - minor
     - Not fixed. A longer switch does not help: in a run of the project's netlist with the
       dump-side switches at 1 um and 2 um, not kept, the three leaked 2.87 nA and 2.25 nA. A
       dump that follows VN at every code, or an off switch whose gate sits below its source,
       would.
     - Open. No row holds the sum of the off switches' leakage. The carries at ff_125 read the
       highest of the nine corners partly through it (doc/reference.rst), and the steps at the
       low codes are short by the same 0.07 units there.
   * - 37
     - The planted MSB fault patches sizes/trim_osc.tcl, but make builds the netlists from
       the schematics alone, and ``kuntrim size`` writes the schematics from a fresh sizing, so
       a patched sizes file changes the layout and not the netlist. The circuit itself holds:
       with MC6[7:0] at 2 um the carry from 63 to 64 steps by -29.1 to -29.4 units at tt_27,
       ss_m40 and ff_125, and the codes below 64 move by at most 0.13 %.
     - minor
     - The fault entry writes the patched sizes into the schematics before the netlists are
       built, or its patch changes dac.sch as well.
     - Not built yet: the msb_half_width fault (kuntrim:fault_msb_leg).

These held when worked through:

* The splitter's coarse finger keeps 112 mV of VDS over VDSAT at the nine corners and 101 mV at
  1.08 V, the unit fingers 152 mV and the splitter's NMOS copy 64 mV.
* The carry from 63 to 64 keeps 9.3 to 12.5 sigmas at the four Monte Carlo corners, widest cold.
* The off legs leak 0.9 to 1.7 % of a unit at code 0 at ff_125.
* With EN low PB stays within 1.3 mV of VDD and IDAC under 0.6 units. After EN rises no node is
  left without current, and IDAC settles within 1 % in 8.8 to 11.0 us.
* The ring's frequency at code 127 over code 0 is 3.05 to 3.20 against an IDAC ratio of 2.97 to
  2.99, with no compression at ss_m40 and 1.08 V.

Review of the layout and the CI budget
--------------------------------------

The fourth review turn worked cases through the layout and the CI budget of kuntrim
architecture. Its findings 38 to 42 and 44 concern the layout and enter this table when the
layouts are drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - With trtol=7 the flip-flop toggled on the ring's first falling edge, before the ring
       first rose, and then ran inverted. Its first edge was a rising one, its periods agreed
       and the ring ran at twice CLK, so every check of the bench passed it.
     - minor
     - Every transient of the whole block (kuntrim/lib/transient.tcl, which the startup bench,
       ``make clock-fine`` and ``make block-cost`` run) fails unless each CLK edge after EN
       rises follows exactly one rising edge of RCK.
     - order-1 to order-3 and divider-1 to divider-3 of tests/clock.test. ``make divider-case``
       runs the startup deck at tt_27 with trtol=7, whose run the check refuses, and at
       trtol=2, which passes (doc/trim_osc.rst, Startup bench).
