trim_osc
========

trim_osc is the trimmed 1.5 MHz clock. A supply-ratiometric reference forces a fixed fraction of
VDD across an rppd resistor, so IREF = rho VDD / R. A PMOS DAC in two ranges copies IREF into a
base leg of B units and 127 code units: coarse fingers of eight units for the base leg and the
four high bits, and a splitter of one coarse finger for the three low bits. The sum of the
enabled legs, IDAC, biases the starving devices of a three-stage current-starved ring at 3 MHz
through an NMOS and a PMOS diode. An edge restorer squares the ring's edges and a toggle
flip-flop divides them by two into CLK and CLKB. kuntrim chooses B from its own spread table.

The whole block is drawn in xschem, from the reference through the ring to the flip-flop, and
the top cell trim_osc instantiates the cells below. Every size comes from sizes/trim_osc.tcl,
which ``kuntrim size`` writes (doc/kuntrim.rst). Only cs_stage and dac_unit have layouts so far,
so every figure on this page is from the schematics and none from an extracted netlist. The
first hand sizes are in doc/first_sizes.rst, the bench of a bare ring in doc/ring_bench.rst, and
the design and bench of bias_ref and the DAC in doc/reference.rst.

========= ========= ==============================================================
Port      Direction Description
========= ========= ==============================================================
VDD       supply    1.2 V
VSS       ground
EN        input     high runs the oscillator, low stops it with CLK low, CLKB high
TRIM[6:0] input     trim code, TRIM[6] is the MSB, static while EN is high
CLK       output    1.5 MHz after trim, 50 % duty
CLKB      output    complement of CLK
========= ========= ==============================================================

Cells
-----

======== =============== ==================================================
Cell     Ports           Contents
======== =============== ==================================================
cs_stage VDD VSS VP VN   current-starved inverter between a PMOS source at
         IN OUT          VP and an NMOS sink at VN, with a complementary
                         MOS load on OUT
dac_unit VDD PB OUT      one PMOS unit finger, a finger of the DAC's
                         splitter
dac      VDD VSS PB      base leg and bits 3 to 6 of coarse fingers on PB,
         TRIM[6:0] VN VP one NMOS switch a coarse bit, the splitter of
                         eight dac_unit instances with its steering
                         switches, dump and gate bias, the NMOS diode that
                         sets VN and the copy into the PMOS diode of VP
bias_ref VDD VSS EN PB   divider of four rhigh segments, two-stage OTA,
                         NMOS follower on rppd, PB diode of coarse
                         fingers, EN switches
edge\_   VDD VSS IN OUT  inverter with long-channel current limiters,
restore                  then a six-transistor Schmitt trigger
tff      VDD VSS CK EN   static master-slave flip-flop wired as a toggle,
         CLK CLKB        reset while EN is low, two output inverters
trim_osc VDD VSS EN      bias_ref, dac, three cs_stage cells in a ring, the
         TRIM[6:0] CLK   PMOS clamp on ring node R1, edge_restore on R1 and
         CLKB            tff
======== =============== ==================================================

DAC
---

The DAC has two ranges. A coarse finger on the gate bus PB is as wide as eight unit fingers at
the unit's length, so it carries eight units at the unit's current density. The base leg is
B / 8 coarse fingers with their drains on VN. Bits 3 to 6 are 1, 2, 4 and 8 coarse fingers whose
drains meet at a node of their own, and one NMOS switch a bit, gated by its TRIM bit, joins that
node to VN. The switches sit on the drain side, where their drop takes only a little of the
fingers' headroom, and an off switch sees its gate about VN below its source, so it leaks far
less than a PMOS switch would.

The three low bits come from one more coarse finger, XMCS, split by eight dac_unit fingers with a
common source on XMCS's drain and a common gate VS. Bits 0, 1 and 2 take one, two and four of the
splitter's outputs, and the eighth always goes to a dump node that an NMOS diode holds near VN.
Each bit's outputs are steered to VN or to the dump by a pair of NMOS switches driven by the bit
and by its inverse from a small inverter, so every output always has a path and none pushes its
share onto the others. The ratio of a unit finger to a coarse finger is then set by the matching
of the eight splitter fingers, with no mirror between two gate buses. A PMOS diode from VDD, fed
through an NMOS mirror by one more coarse finger, sets VS so that XMCS and the splitter's fingers
both stay in saturation. kuntrim chooses B as a multiple of eight and the PB diode as whole
coarse fingers.

Every finger is an instance of its own, named as a vector in the schematic (MBASE[7:0],
MC6[7:0] and so on, and XF2[3:0] for the splitter), which xschem writes as separate devices,
because Magic extracts each gate finger as a transistor and the kit's mismatch model draws one
error for each instance. The MSB's fingers have an entry of their own in sizes/trim_osc.tcl, so
that a change to them leaves the PB diode and the splitter's finger alone. The sizes, the drawn
B and the reference bench's figures of the DAC are in doc/reference.rst, and the carries'
mismatch in doc/dac_mismatch.rst.

Reference
---------

bias_ref forces VDD / 4 from a divider of four equal rhigh segments across the rppd resistor,
and the divider is switched at the top by a PMOS. The OTA has a PMOS input pair, because its
inputs sit at VDD / 4, and two stages. In prototype decks that are not kept, a one-stage OTA
reached a loop gain of only 30 to 60 at these currents, which left IREF 2 to 3 % low and
corner-dependent. The Miller capacitor runs from the second stage's output back to the first
stage's through an rhigh nulling resistor, which moves the zero of the Miller path into the left
half-plane. The tail and the second stage's load are biased from a PMOS diode whose current is
set by four series NMOS with their gates on EN. That branch has no zero-current state, so the
loop needs no start-up circuit. EN low opens the divider, stops the bias branch, and pulls BP and
PB to VDD and the OTA's output to VSS, so the follower and every DAC leg are off.

Clock path
----------

The ring node R1 drives edge_restore. Its first stage is an inverter of 0.5/0.13 um devices
between two current limiters, a PMOS of 0.5/4 um with its gate at VSS and an NMOS of 0.5/10 um
with its gate at VDD. R1 slews over tens of nanoseconds, and the limiters bound the current that
flows while both input devices conduct. The limited output X drives a six-transistor Schmitt
trigger (a stack of 1/0.13 um PMOS and 0.5/0.13 um NMOS, and a feedback pair of 0.5/0.13 um),
whose positive feedback gives the flip-flop one clean edge for each edge of the ring. The
restored ring RCK has the polarity of R1. The two input gates add 0.13 um2 to R1, against
8.56 um2 of MOS load in each stage.

In a scratch deck of the cell alone at tt_27, which is not kept, a DC sweep put the input
threshold at 0.562 V for X and at 0.570 V rising and 0.553 V falling for the output, and the
supply current peaked at 27 uA where X sits at the Schmitt trigger's threshold. In operation X
passes that point within a few nanoseconds. With input ramps of 80 ns at 3 MHz the cell drew
0.52 uA on average, and longer channels in the Schmitt trigger's stack raised that figure, since
the stack then stays longer between its thresholds.

tff is a static master-slave flip-flop of transmission gates. Two inverters make CKB and CKD from
RCK, the master is open while RCK is low and the slave while it is high, and the D input is the
slave's inverted output, so the flip-flop toggles on every rising edge of RCK. The master's loop
holds a NOR gate with the inverse of EN and the slave's loop a NAND gate with EN. With EN low the
master's output is forced low and the slave's output high, which holds CLK low and CLKB high
whatever RCK does. Each forced value is the one that the latch would pass on, so CLK does not
move when EN rises, and its first edge is a rising one at the first rising edge of RCK. CLK and
CLKB come from the slave's two nodes through inverters of 2/0.13 um and 1/0.13 um, which drive
the 20 fF loads.

EN low turns off bias_ref and with it IDAC, so the ring's starving devices are off. A PMOS clamp
of 0.5/0.5 um with its gate on EN holds R1 at VDD meanwhile, so the ring restarts from a known
state, and R1 falls first when IDAC comes up.

Benches
-------

The benches are named in signoff/trim_osc.toml and run under ``signoff run`` and ``signoff sim``.
Each is a command bench under benches/ whose decks and figures come from the file of the same
name under kuntrim/lib/, except the ring bench, which is a plain deck. The benches of the whole
block share the transient of kuntrim/lib/transient.tcl, the deck lines of kuntrim/lib/circuit.tcl
and the waveform measurements of kuntrim/lib/wave.tcl. A row named with corners holds at those
alone, and a row with samples holds at 40 fixed-seed mismatch samples of tt_27.

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 25 25

   * - Bench
     - File and cell
     - Corners
     - Figures held by rows
     - Rows
   * - ring
     - benches/ring.sp and its post step benches/ring_cost.tcl, three cs_stage
     - nine
     - none, it prints ring_mhz, idd_ua, ring_periods and cost_s_per_period
     - none
   * - reference
     - benches/reference.tcl, bias_ref and dac
     - nine, each with res_typ, res_bcs and res_wcs
     - iref_error_pct, phase_margin_deg, settle_us, base_error_pct, headroom_mv, carry_units
     - reference_prediction, reference_phase_margin, reference_settling (ss_m40 and ff_125),
       reference_base_leg (tt_27 and ff_m40), reference_headroom, dac_carry
   * - startup
     - benches/startup.tcl, trim_osc
     - nine
     - clk_off_v, clkb_off_v, first_phase_pct, duty_pct, startup_us
     - clock_off_low, clock_off_high, clock_first_period, clock_duty, startup_time (stretch)
   * - sweep
     - benches/sweep.tcl, trim_osc
     - nine, and 40 samples of tt_27
     - f_lowest_mhz, f_highest_mhz, min_step_khz, idd_max_ua, duty_pct, model_error_lsb
     - trim_range_low, trim_range_high, monotonic, supply_current, duty_cycle, model_agreement,
       and with samples trim_range_low_mc, trim_range_high_mc, monotonic_mc
   * - range_res
     - benches/range_res.tcl, trim_osc
     - nine, each with res_bcs and res_wcs
     - f_lowest_res_mhz, f_highest_res_mhz
     - trim_range_low_res, trim_range_high_res
   * - push
     - benches/push.tcl, trim_osc
     - nine
     - pushing_pct_per_v
     - supply_pushing (stretch)
   * - jitter
     - benches/jitter.tcl, trim_osc
     - tt_27
     - period_jitter_pct
     - period_jitter (stretch)

The results of the ring bench are in doc/ring_bench.rst and those of the reference bench in
doc/reference.rst. The benches' cost is in doc/ci.rst, and the cost of a ring period of the whole
block in doc/block_cost.rst. Until trim_osc, bias_ref and dac have layouts, their binding rows
stand on signoff/pending, and the /schematic item of each row holds the schematic.

Startup bench
-------------

benches/startup.tcl runs one transient of the whole block from EN rising at each corner, which
gives both the clock's figures and its start-up, so the nine corners are simulated once. The
block runs at the typical code of sizes/trim_osc.tcl (44), with CLK and CLKB loaded by 20 fF
each. EN is low for the first 2 us and rises in 1 ns, and the run ends at 20 us. The deck writes
V(CLK), V(CLKB), V(RCK) and the supply current to a data file, and the figures are taken from it:

=================== ===========================================================================
Figure              Meaning
=================== ===========================================================================
f_mhz               mean frequency of the last two whole CLK periods, each between rising
                    crossings of VDD / 2
ring_mhz            frequency of RCK's rising crossings within the same two periods
ring_error_pct      the ring's frequency against twice CLK's
period_change_pct   difference of the second measured period from the first
duty_pct            duty cycle of the one of the two periods that lies farther from 50 %
idd_ua              mean supply current over the two periods
idd_off_ua          mean supply current over the second half of the time with EN low
clk_off_v           highest V(CLK) while EN is low
clkb_off_v          lowest V(CLKB) while EN is low
first_edge_us       time from EN rising to the first crossing of CLK
first_phase_pct     the shorter of CLK's first high phase and the low phase after it, over the
                    settled period
startup_us          time from EN rising to the rising edge of CLK that starts the first period
                    from which every later period stays within 1 % of the settled period (the
                    mean of the two measured)
predicted_mhz       the delay equations on the drawn sizes (base leg, PB diode and load length
                    of sizes/trim_osc.tcl) at the corner and the header's resistor section
predict_error_pct   predicted_mhz against f_mhz
=================== ===========================================================================

A run fails when fewer than five rising edges of CLK follow EN, when CLK comes within 1 % of the
settled period only in the two measured periods, when the two measured periods differ by more
than 0.2 %, or when the ring does not run at twice CLK within 0.1 %, because a divider that
miscounts evenly still gives two equal periods. It also fails when any CLK edge after EN rises
does not follow exactly one rising edge of RCK since the previous CLK edge (or EN). That check
catches a divider that toggled once on a falling edge and then runs inverted at the right
frequency. With trtol=7 in place of 2 the deck at tt_27 did that: CLK rose at 4.8635 us, before
the ring's first rise at 5.5175 us, then ran at 1.53 MHz with equal periods and the ring at twice
CLK, and the run fails on ``CLK's rise at 4.86353e-06 s follows 0 rising edges of RCK since
2e-06 s, not one``. At trtol=2 the ring fell at 4.867 us and rose at 5.5176 us, and CLK rose
0.47 ns later. ``make divider-case`` writes both runs to tests/cases/clock (divider_trtol7_tt_27
and divider_trtol2_tt_27, each with its deck and header), the data thinned to the samples on
either side of every crossing of 0.6 V and every 100th sample, which leaves each crossing as the
full data gives it. The reader of the transient data accepts a time written twice, as ngspice
writes a breakpoint, and refuses a time that goes back.

A period that comes within 1 % of the settled one and then leaves the band again moves the
start-up past it, and a clock that comes within 1 % only in its two measured periods fails the
run, since those could then not be called settled. The first period after EN rises is held whole
by the clock_first_period row, at least 45 % of the period for each phase, the bound of the
duty-cycle row. clock_off_low holds CLK at 0.12 V at most and clock_off_high CLKB at 1.08 V at
least while EN is low, and clock_duty holds the duty cycle at the typical code within 45 to 55 %.
startup_time has no limit, so the row prints its figure.

Results of the startup bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim signoff/trim_osc.toml startup --schematic``, which runs the nine corners,
on the schematics of commit b9c6226 for the first edge and the start-up, and of commit e574b30
for the other columns, whose clock figures agree to the digits shown. The starting design is
``tclsh kuntrim/kuntrim.tcl frequency -start spec/trim_osc.tcl CORNER typ 44``, which evaluates
the dict's design (B = 64, a PB diode of 25 units and a load of 1.8 um) and not the drawn one.
The errors are those of each prediction against CLK.

====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======= ====== ====== ========
Corner CLK    Ring   Duty   IDD    Drawn  Error  Start  Error  IDD,   CLK,    First  First  Start-up
       MHz    MHz    %      uA     pred.  %      design %      EN low EN low  edge   phase  us
                                   MHz           MHz           uA     V       us     %
====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======= ====== ====== ========
tt_27  1.5346 3.0692 49.994 11.440 1.4990 -2.32  1.7216 +12.2  0.0093 6.8e-08 3.518  84.7   9.921
tt_m40 1.5112 3.0224 49.994 11.587 1.4960 -1.01  1.7170 +13.6  0.0035 7.7e-09 3.405  78.4   8.986
tt_125 1.4772 2.9546 49.996 11.563 1.4122 -4.40  1.6222 +9.8   0.1399 4.2e-06 3.633  91.5   11.271
ss_27  1.5647 3.1295 49.992 10.748 1.5379 -1.72  1.7641 +12.7  0.0023 6.9e-09 3.778  84.4   10.047
ss_m40 1.4833 2.9666 49.993 10.850 1.4872 +0.26  1.7046 +14.9  0.0009 1.9e-09 3.651  76.7   9.273
ss_125 1.5554 3.1108 49.994 10.813 1.4882 -4.31  1.7087 +9.9   0.0505 7.6e-07 3.991  92.4   11.945
ff_27  1.4950 2.9901 49.995 12.266 1.4691 -1.73  1.6886 +13.0  0.0371 5.6e-07 3.249  84.4   9.809
ff_m40 1.5113 3.0226 49.995 12.455 1.5042 -0.47  1.7284 +14.4  0.0128 4.2e-08 3.148  79.2   8.760
ff_125 1.4060 2.8121 49.996 12.624 1.3544 -3.67  1.5577 +10.8  0.4099 2.1e-05 3.292  90.5   11.261
====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======= ====== ====== ========

At the typical code the clock spans 1.113 to 1 over the nine corners. The ring ran at twice CLK
within 0.005 % and the two measured periods agreed within 0.02 % at every corner. The delay
equations on the drawn sizes fall below the transients at every corner but ss_m40, and lowest at
125 C. The starting design runs high, because its PB diode of 25 units against the drawn 24 and its
shorter load more than make up for its smaller unit. ``kuntrim frequency`` without ``-start`` reads
sizes/trim_osc.tcl, as the bench does. CLKB stayed at 1.2 V while EN was low at every corner. How
the supply current with EN low divides among the cells was not run.

CLK's first edge is a rising one at every corner, and it comes late because the PB bus of coarse
fingers takes time to charge. The first phases are longer than the settled half period because IDAC
is still rising. The start-up lasts 13 to 19 settled CLK periods. Its slow part is IDAC's settling
(doc/reference.rst), and it is longest at 125 C. From 17.8 us on every period at every corner is
within 0.03 % of the settled one, so the 20 us run holds the settled period that the figure is
taken against.

tests/clock.test holds the start-up procedure with periods just past 1 % on either side
(startup-1 and startup-2), a period that leaves the band again (startup-3), a clock within 1 %
only in the measured periods (startup-4) and too few edges (startup-6). divider-4 holds the
figure of the tt_27 run of ``make divider-case``, the same deck and netlist, to the crossings
read off its samples. The first period at tt_27 is twice the settled one, the period from
11.2595 us is 1.434 % long and the next, from 11.9205 us, 0.890 %, so the start-up is 9.9205 us.

Supply current
~~~~~~~~~~~~~~

tests/clock.test (branches-1) holds idd_ua of the tt_27 run against a sum of branch currents. The
operating point of the reference bench at tt_27 (tests/cases/reference/op_run.txt) gives IREF,
the divider and the OTA's three branches, 2.612 uA together. IDAC at code 44 is 108 units of
42.72 nA, 4.613 uA, and its copy into VP a quarter of that. The splitter sends four units to the
dump at code 44, and the coarse finger of its gate bias passes twice to ground, through the NMOS
diode and through the PMOS diode, so these add 20 units, 0.854 uA, and the static branches draw
9.233 uA. Three ring nodes of 77.1 fF (the delay equations' node capacitance) charged to 1.2 V
at 3.069 MHz add 0.852 uA, and the two 20 fF loads at 1.535 MHz 0.074 uA, for 10.159 uA. The
bench reads 12.6 % more, which is the crowbar current of the ring stages, the edge restorer and
the flip-flop that the sum leaves out. The test requires the bench's figure to lie between the
sum and 1.25 times it.

The three crossings of the last measured period at tt_27 were read off the samples on either
side of each (tests/cases/clock/tt_27_period.txt): 19.10353889 us rising, 19.42931793 us falling
and 19.75516943 us rising. CLK is high for 0.32577904 us of 0.65163054 us, a duty cycle of
49.99444 %, and the bench printed 49.9944 %. tests/clock.test (period-1 and period-2) holds the
bench's crossings and its figure to these. With the edges swapped the bench would read
50.0056 %, which the test's tolerance of 0.002 % tells apart.

Time step
~~~~~~~~~

``make clock-fine`` runs the startup deck at tt_27 and the typical code on
build/netlist/trim_osc.spice, with the committed tt_27 header and the [spice] options of
signoff/trim_osc.toml, once with the bench's 4 ns maximum step and once with 0.1 ns, and writes
the 0.1 ns figures to tests/cases/clock/fine_tt_27.txt. The file also records the corner, the
code, both steps, the header's .option line, the sha256 of the netlist and the ngspice version.
On the schematics of commit e574b30 the 0.1 ns run gave 1.535431 MHz with the ring at twice CLK
within 0.0008 %, and the 4 ns run 1.534588 MHz, 0.055 % lower. tests/clock_fine.test runs the
4 ns deck once and fails if CLK is more than 0.2 % off the file's figure, or if the netlist,
corner, code, step or options differ from the ones the file was made from. After a change to the
schematics the file must be written again with ``make clock-fine``. The hash leaves out the
sch_path and sym_path comments, because xschem writes them with the absolute path of the
checkout.

Sweep bench
-----------

benches/sweep.tcl runs one DC sweep at each corner and sample and then a few transients. At a
corner the transients run at codes 0, 63, 64 and 127, and at a mismatch sample at codes 0 and
127.

The DC sweep instantiates bias_ref and the dac alone, with EN high. One swept source steps the
code from 0 to 127, and seven B-sources turn it into the bits of TRIM, so the 128 operating
points are one ``dc`` analysis. IDAC is the drain current of the NMOS diode on VN, the one device
of the dac whose drain and gate are both on VN, which the bench finds in the netlist. The bench
reads IREF at every code and fails when IREF moves by more than 0.05 % between codes, as the
reference bench does (doc/reference.rst). At tt_27 the sweep's log reports dynamic gmin stepping
58 times and six warnings of a singular matrix at the divider's top node, and IDAC still equals
the reference bench's operating points at codes 0, 63, 64 and 127 to five digits.

Each transient runs the whole trim_osc at one code with EN high from the start, from the
operating point at that code. The operating point alone leaves the ring where every node sits at
its trip voltage, and in a scratch run at tt_27 and code 0 the ring took 2.2 us to leave it, so
R1 is held at 0 V while the operating point is solved (``.ic``) and the ring starts on the first
step. The flip-flop comes out of the operating point in either state, so CLK's periods are taken
between edges of the kind that CLK makes first. The run lasts 3.4 CLK periods of the delay
equations on the drawn sizes. The last two whole periods are measured, and at least one period
must lie before them. A run too short for that runs once more, for 3.3 of its own measured
periods past its first edge, and the bench names it in a note. Over the 72 transients at the
corners and crossings below the delay equations fell 7.6 % under to 2.2 % over the simulation,
and none of the 152 transients of the sweep's run below ran again.

A transient fails unless its two periods agree within 0.2 %, the ring at RCK runs at twice CLK
within 0.1 % and every CLK edge follows exactly one rising edge of RCK, as in the startup bench.
From an operating point that last check does not catch a divider that toggles on RCK's falling
edge, because the ring starts with a rise and each CLK edge then still follows one rising edge,
so each CLK edge of the measured periods must also come within 0.4 of a ring period of RCK's last
rise. Over the 188 transients of the runs below the longest such lag was 0.0032 of a ring period
(code 127 at ss_27 with res_bcs), and a divider on the falling edge would lag by about half a
ring period.

The first time point of a transient must also match the DC sweep at its code, V(VN) within
0.05 mV and IDAC within 0.01 %. That ties the two to one circuit and one mismatch sample. The kit
draws a device's mismatch while ngspice reads the netlist, and the DC deck and the transient draw
the same values only because XREF and XDAC come first in trim_osc. At the first sample of tt_27,
IDAC at code 0 read 2.74900 uA in both, against 2.73369 uA without mismatch.

=================== ===========================================================================
Figure              Meaning
=================== ===========================================================================
f_lowest_mhz        lowest CLK frequency of the simulated codes (code 0)
f_highest_mhz       highest CLK frequency of the simulated codes (code 127)
min_step_khz        least of IDAC's 127 steps in the DC sweep, each times the slope of
                    frequency against IDAC from code 0 to 127 of the same point
idd_max_ua          highest mean supply current over the measured periods of the simulated codes
duty_pct            duty cycle farthest from 50 % over the measured periods of every simulated code
slope_khz_per_na    the slope of frequency against IDAC from code 0 to 127
idac_0_ua,          IDAC at codes 0 and 127 in the DC sweep
idac_127_ua
carry_khz           frequency step from code 63 to 64 of the two transients, at a corner
carry_dc_khz        IDAC's step from code 63 to 64 times the slope, at a corner
f_N_mhz             CLK frequency of the transient at code N
=================== ===========================================================================

The least step takes the product of each step and the slope, so that with a falling slope the
largest step of IDAC counts as the least. The bench prints no model_error_lsb until the Verilog-A
model exists, so the model_agreement row fails and stands on signoff/pending.

The figures' procedures are held to the tt_27 run in tests/sweep.test. From the recorded DC
sweep (tests/cases/sweep/tt_27_dc.dat), the step from 63 to 64 times the slope gives
15.791 kHz, and the transients at codes 63 and 64 differ by 15.855 kHz, 0.4 % more, so the
test's bound of 2 % catches a slope off by two or of the wrong sign. The least step of the
recorded sweep is the one from code 3 to 4, 14.807 kHz, as the bench printed. The duty cycle of
the transient at code 127, whose CLK fell first, was read off the samples on either side of its
last five crossings of 0.6 V (tests/cases/sweep/tt_27_period.txt). The first period is high
for 49.98920 % and the second, from the rise at 926.13994 ns to the fall at 1105.16250 ns of a
358.12565 ns period, for 49.98876 %, which the bench printed as 49.9888 %. The swapped edges
would read 50.0112 %.

Results of the sweep bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim signoff/trim_osc.toml sweep --schematic`` on commit 22d4009, which runs
the nine corners and the 40 samples of tt_27 on the schematics.

====== ======== ======== ====== ======= ======== ====== ======== ========
Corner Code 0   Code 127 Least  Carry   Carry    Slope  IDD at   Duty
       MHz      MHz      step   63-64   63-64    kHz/nA code 127 %
                         kHz    kHz     kHz, DC         uA
====== ======== ======== ====== ======= ======== ====== ======== ========
tt_27  0.8933   2.7923   14.81  15.86   15.79    0.3500 16.97    49.989
tt_m40 0.8719   2.7574   14.68  15.99   15.91    0.3441 17.02    49.989
tt_125 0.8675   2.6838   14.16  15.03   14.97    0.3416 17.18    49.989
ss_27  0.8995   2.8424   15.17  16.17   16.08    0.3583 16.04    49.985
ss_m40 0.8443   2.7002   14.35  15.67   15.59    0.3390 16.04    49.986
ss_125 0.9029   2.8316   15.08  15.87   15.77    0.3628 16.21    49.986
ff_27  0.8876   2.6842   13.94  14.95   14.94    0.3311 18.03    49.991
ff_m40 0.8932   2.7158   14.16  15.42   15.39    0.3324 18.14    49.991
ff_125 0.8366   2.5280   12.77  14.59   14.54    0.3187 18.50    49.991
====== ======== ======== ====== ======= ======== ====== ======== ========

The range holds 1.5 MHz with 66.1 % to spare at code 0 (ss_125) and 68.5 % at code 127
(ff_125). The least step, at ff_125, is 0.96 of the mean step from code 0 to 127 there, and 0.98
to 0.99 of it at the other corners. It lies from code 3 to 4 at five corners and elsewhere at the
other four (126 to 127 at ff_125), so no carry into a coarse bit sets it. The transients at codes
63 and 64 run 0.1 to 1.1 % below the straight line through codes 0 and 127 (the plot below), and
the frequency step between them is 0.1 to 0.6 % larger than the DC figure of the carry at every
corner, so the frequency against IDAC bends a little and the chord's slope stands in for the
local one to within that. The supply current at code 127 lies over the design target of 15 uA
at every corner and under the 30 uA limit. The duty cycle stays within 0.015 % of 50 % at every
code.

Over the 40 samples of tt_27, code 0 ran at 0.827 to 0.979 MHz (sigma 0.033 MHz, 3.6 %) and
code 127 at 2.638 to 2.996 MHz (sigma 0.073 MHz, 2.6 %). The least step ranged from 11.51 kHz
(sample 19) to 15.56 kHz, with a sigma of 0.86 kHz, so the worst sample still steps up by about
three quarters of a mean step. The supply current at code 127 spread from 16.55 to 17.68 uA.

.. image:: plots/sweep_codes.png

doc/plots/sweep_codes.png shows the frequency against the code at tt_27, ss_m40 and ff_125.
The line of each corner is IDAC of the DC sweep on the straight line through the transients at
codes 0 and 127, and the dots are the four transients. ``make sweep-table`` runs
scripts/sweep_table.tcl, which writes doc/plots/sweep_codes.csv from the sweep bench's run
folders under build/signoff/trim_osc.sim.sweep/spec/sweep, and ``tclsh scripts/sweep_table.tcl
?FOLDER? ?OUTPUT?`` names another folder or table. A folder that lacks dc.dat or command.log of
tt_27, ss_m40 or ff_125 is refused, naming those corners, and nothing is written. ``python3
doc/plots/sweep_codes.py`` draws the PNG from the table with matplotlib. The committed files come
from the run folders of the command above.

Range at the resistor corners
-----------------------------

The nine sign-off corners hold the resistor at res_typ, and the spread table limits only the ratio
of the fastest to the slowest crossing, not where the built block sits. A block that runs slow by
as much as the predicted_frequency row allows can miss 1.5 MHz at code 127 at the slowest crossing
with res_wcs while the same corner with res_typ passes (kuntrim design review, finding
R2-2). benches/range_res.tcl therefore runs codes 0 and 127 at each of the nine corners with the
cornerRES.lib section switched to res_bcs and to res_wcs, through a copy of signoff's header with
the resistor section replaced, and prints the higher of the two code-0 frequencies
(f_lowest_res_mhz), the lower of the two code-127 frequencies (f_highest_res_mhz) and the highest
supply current of the four runs (idd_res_max_ua). Its transients are those of the sweep bench, with
the same checks, but it runs no DC sweep. The rows trim_range_low_res and trim_range_high_res of
signoff/trim_osc.toml fail unless the two codes bracket 1.5 MHz at all 18 crossings. The DAC in
those runs is the transistor-level one with every off leg present, because off-leg leakage at ff
and 125 C raises the code-0 frequency.

Results of the range_res bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim signoff/trim_osc.toml range_res --schematic`` on commit 22d4009.

====== ========= ========= ========= ========= ==========
Corner Code 0,   Code 0,   Code 127, Code 127, IDD max
       res_bcs   res_wcs   res_bcs   res_wcs   uA
       MHz       MHz       MHz       MHz
====== ========= ========= ========= ========= ==========
tt_27  0.9949    0.8107    3.1172    2.5271    18.71
tt_m40 0.9733    0.7895    3.0774    2.4957    18.73
tt_125 0.9640    0.7888    2.9978    2.4284    18.97
ss_27  1.0052    0.8136    3.1658    2.5764    17.72
ss_m40 0.9460    0.7616    3.0070    2.4477    17.69
ss_125 1.0061    0.8189    3.1587    2.5638    17.93
ff_27  0.9844    0.8086    2.9933    2.4328    19.82
ff_m40 0.9918    0.8128    3.0279    2.4616    19.90
ff_125 0.9271    0.7628    2.8209    2.2902    20.35
====== ========= ========= ========= ========= ==========

Over the 27 crossings the range keeps 49.1 % at code 0 (ss_125 with res_bcs) and 52.7 % at code
127 (ff_125 with res_wcs), against the 15 % of the margin rule and the margins that the spread
table gives on the delay equations (doc/spread_table.rst). The fastest over the slowest code-0
frequency of the 27 crossings is 1.32, and that of the code-127 frequency 1.38, against S of the
spread table at code 44. The highest supply current is at ff_125 with res_bcs, where the lower
resistance raises IREF.

Mismatch is not yet simulated at the resistor corners (kuntrim design review,
finding R3-6). The _mc rows run their 40 samples at tt_27 with res_typ, and their spread is given
under the sweep bench. The binding samples, 40 at code 0 at ss_125 with res_bcs and 40 at code 127
at ff_125 with res_wcs, are not run yet and stand on signoff/pending as kuntrim:monte_carlo_target.
If the spread there is that of tt_27, a sample at code 0 would have to lie 13 sigmas out to reach
1.5 MHz.

Supply pushing
--------------

benches/push.tcl runs the sweep bench's transient from the operating point at the typical code
(44), once with VDD, EN and the high TRIM bits at the corner's supply less 60 mV and once at the
supply plus 60 mV, with the sweep's checks of each run (two agreeing periods, the ring at twice
CLK, the order and lag of CLK's edges). pushing_pct_per_v is the change of frequency per volt
over the frequency at the corner's supply, for which the mean of the two runs stands in. Against
a run at 1.2 V that mean differs by the curvature of frequency against supply alone, 0.10 % at
tt_27, which moves the figure by 0.04 %/V.

Results of the push bench
~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim signoff/trim_osc.toml push --schematic`` on the schematics of commit
b9c6226.

====== ========== ========== ============
Corner 1.14 V     1.26 V     Pushing
       MHz        MHz        %/V
====== ========== ========== ============
tt_27  1.5702     1.5020     -36.99
tt_m40 1.5418     1.4811     -33.45
tt_125 1.5094     1.4496     -33.67
ss_27  1.5869     1.5369     -26.71
ss_m40 1.4839     1.4680     -8.99
ss_125 1.5890     1.5240     -34.79
ff_27  1.5274     1.4671     -33.53
ff_m40 1.5446     1.4827     -34.08
ff_125 1.4318     1.3841     -28.20
====== ========== ========== ============

The clock slows as the supply rises at every corner, so supply_pushing misses its limit at all
nine, by 6.0 %/V at ss_m40 and by 34.0 %/V at tt_27. The figure at tt_27 is that of a ring whose
IREF follows VDD (kuntrim architecture, Operation). The first-order frequency does not depend on
the supply, and what is left comes from the MOS loads and the starving devices' drain voltages.
At ss_m40 the curve bends: the frequency at 1.14 V is nearly that of the startup bench at 1.2 V,
and the whole fall comes above 1.2 V. Why it flattens below 1.2 V there was not run down.
Bringing the figure inside the limit needs a current that rises faster than VDD, and the
candidates are those of kuntrim architecture, Supply and temperature.

The figure was compared at tt_27 with the startup bench run at 1.14 and 1.26 V (``signoff sim
signoff/trim_osc.toml startup --schematic --corner tt_27 --at vdd=1.14,1.26``): 1.57005 MHz and
1.50195 MHz, and 1.53459 MHz at 1.2 V, which give -36.98 %/V over the frequency at 1.2 V. The two
runs of each pair start differently (from EN rising and from the operating point) and agree
within 0.01 %. tests/push.test holds both to the recorded runs (plain-1 and plain-2,
tests/cases/push), the figure's sense with the two frequencies in either order, values just past
+3 and -3 %/V, a missing or garbled run and a failed simulation.

Period jitter
-------------

benches/jitter.tcl sizes its noise from one ring stage and then runs the whole block with it.

1. An operating point of bias_ref and the DAC at the typical code gives VN and VP.
2. One cs_stage with those biases has its input and output held together by one swept source,
   through a 0 V source whose current is read by a current-controlled source of 1 ohm. The trip
   point is the level where that current is zero.
3. A .noise analysis there gives the noise current that the stage's four devices put into the
   held output, over the band from the ring's frequency to 2N times it, the rate of the ring's
   edges (3.0 to 18.0 MHz at tt_27, from the delay equations). The bench takes the mean of its
   square over the band, and at tt_27 the density lies between 0.646 and 0.659 pA/sqrt(Hz)
   within the band.
4. A second stage of the same deck, with its input at either rail and its output held at half
   the supply, gives the currents that charge and discharge a ring node.
5. A noise source on each of the three ring nodes holds a Gaussian value for 5 ns at a time,
   whose rms is sqrt(S / (2 x 5 ns)) for the density S, 6.48 nA at tt_27. The whole block runs
   from its operating point at the typical code for one settling CLK period, 40 measured periods
   and 1.5 spare ones, with the sweep's ring check and edge order.
6. period_jitter_pct is the sample standard deviation of the 40 periods, each between edges of
   the kind CLK makes first, over their mean.

The noise sources are trrandom of type 2, whose values follow setseed, and not trnoise. In
ngspice 45 trnoise cannot be seeded, because its values come from a pool that ngspice fills from
its process id at start-up. With setseed two runs of one deck differ (trnoise-1 of
tests/jitter.test keeps that case), and so did they with rndseed in .spiceinit and with the seed
option, in scratch decks that were not kept. trrandom holds each value and trnoise interpolates
between them, which changes the spectrum only near 1/(2 x 5 ns) = 100 MHz, far above the band.
repeat-1 runs the bench's decks twice on the committed netlist at tt_27 with three measured
periods and requires the same figure. density-1 holds the source's rms to its density: at
1e-26 A^2/Hz into 1 Mohm and 1 pF it must give sqrt(S R / (4 C)) = 50 uV within 5 %, and reads
50.5 uV.

Results of the jitter bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim signoff/trim_osc.toml jitter --schematic --corner tt_27`` on the
schematics of commit b9c6226 (tests/cases/jitter/tt_27_run.txt).

================================================= ==================
Figure                                            tt_27
================================================= ==================
period_jitter_pct, the ring stages' own noise     0.0487 %
f_mhz                                             1.5351
noise density                                     0.648 pA/sqrt(Hz)
trip point                                        0.682 V, 0.887 uA
charging currents                                 1.107 uA, 1.045 uA
slope at VDD/2                                    10.54 V/us
================================================= ==================

The figure counts the ring stages' own noise alone. The noise of the reference and the DAC, which
reaches all three stages at once, is left out and was not measured, so the clock's period jitter
is higher than this figure. The stages' own noise alone keeps period_jitter within its limit at
tt_27. The bench's noise is white over the band and also leaves out the stage's flicker noise
below the ring's frequency. The same transient with the sources at zero, on the same grid of 5 ns
steps (``make jitter-floor``, on the committed netlist of the same hash), gave 0.00038 %, so the
integration's own error is 1/128 of the figure.

A hand calculation from the same density S, the charging current I, the slope s and the stage
count N = 3 gives the figure within 8 %. Each CLK period holds 4N crossings of a ring node, one
a stage delay t_d = 1 / (4 N f) = 54.3 ns apart. In a crossing the node integrates noise charge
over about one stage delay, with a variance of S t_d / 2, and over the node's capacitance at the
crossing, C = I / s = 102 fF with I the mean of the two charging currents (1.076 uA), that is a
voltage noise of 1.05 mV rms. Over the slope it is a timing error of 0.0992 ns per crossing, and
the 4N crossings of a period add to 0.344 ns, or 0.0528 % of the 651.4 ns period. hand-1 of
tests/jitter.test requires the figure within 0.75 to 1.33 times the hand calculation, and hand-2
shows that twice or half the figure would fall outside.

Stretch rows
------------

The stretch rows gate nothing, and each prints its figure at the corners that its row names.

.. list-table::
   :header-rows: 1
   :widths: 18 18 42 22

   * - Row
     - Limit
     - State on the schematic
     - Figures
   * - supply_pushing
     - -3 to +3 %/V
     - unmet at all nine corners
     - Supply pushing
   * - startup_time
     - none, printed
     - printed
     - Startup bench
   * - period_jitter
     - at most 0.1 % at tt_27
     - met by the stages' own noise; bias noise not included
     - Period jitter
   * - temperature_drift
     - -3 to +3 %
     - missed at the fixed code 44 (-6.0 % at ff_125, startup bench); no drift bench at the
       trimmed code
     - Startup bench

signoff refuses a pending row under which nothing fails, and a stretch row never fails, so the
unmet supply_pushing and temperature_drift are named in the reason of the area row of
signoff/pending, which CI prints. temperature_drift prints a note until its bench exists. Against
27 C of the same process at the fixed code 44, the startup bench gives -1.5 % at -40 C and -3.7 %
at 125 C at tt, -5.2 % and -0.6 % at ss, and +1.1 % and -6.0 % at ff. The row itself takes the
code trimmed at 27 C, which only the drift bench will use.

Simulator settings
------------------

Every simulation under signoff takes the [spice] options of signoff/trim_osc.toml,
``method=gear chgtol=1e-16 trtol=2``, and every transient of the block a maximum step of 4 ns.
The decks of the whole block (startup, sweep, range_res, push and jitter) and the sweep's DC
sweep add ``.option klu reltol=1e-4 rshunt=1e13``.

- Gear integration is used because trapezoidal integration stopped on a time step too small at
  some corners and let the flip-flop toggle without a ring edge at another (kuntrim architecture,
  CI budget).
- chgtol=1e-16 is set because ngspice's default charge tolerance is more charge than a node of
  the flip-flop holds, so the time step would never shorten at its edges.
- trtol=2 is set because at ngspice's default of 7 the flip-flop toggled on the ring's first
  falling edge and ran inverted (Startup bench).
- The 4 ns step is held to a 0.1 ns run by ``make clock-fine`` and tests/clock_fine.test
  (Time step).
- KLU replaces the sparse solver, which stopped on a time step too small at the first ring
  stage's inner node of the whole block and, with EN low, at the supply's branch in the
  reference bench's transient.
- reltol=1e-4 is set because with the header's tolerance alone the flip-flop toggled once too
  often on the ring's first falling edge at tt_27. It stays out of [spice], because there it
  holds the reference bench's transient at tt_27 for more than 200 s where it takes 11 s.
- rshunt=1e13 gives every node 1e13 ohm to ground, because an operating point otherwise fails to
  converge, or settles on a wrong solution, at the reference divider's nodes, which only leakage
  holds. The block's 754 nodes, device nodes included, draw at most 0.09 nA through it at 1.2 V,
  against 0.9 nA or more of supply current with EN low. The reference bench's operating points take
  the same shunt.

How these settings were found is recorded in doc/design_review.rst, finding 21.
