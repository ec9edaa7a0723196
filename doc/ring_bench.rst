Ring bench
==========

benches/ring.sp closes three cs_stage cells into a ring and biases them as the trim DAC will.
A current of 3.84 uA, which stands for IDAC at the typical code (96 units of 40 nA), flows into
an NMOS diode four times as wide as the starving NMOS, so each stage is starved at 0.96 uA. An
NMOS mirror feeds the same current into a PMOS diode of the starving PMOS's size, which sets VP.
The ideal current source and supply belong to the bench only.

The run starts from the operating point with one ring node held low, then releases it. The
transient uses gear integration with a 4 ns maximum step and runs for 20 us. The ring frequency
is taken over ten periods from the fifth rising crossing of VDD / 2, and the supply current is
averaged over the same periods. benches/ring_cost.tcl reads ngspice's transient time from the
run's log and divides it by the number of ring periods simulated.

Results
-------

Command: ``signoff sim signoff/trim_osc.toml ring --corner tt_27,ss_m40,ff_125``, on the netlists
that signoff extracts from the layouts of ``make layout`` (capacitance only).

====== ========= ======== =================== =================
Corner Ring MHz  IDD uA   Periods simulated   CPU s per period
====== ========= ======== =================== =================
tt_27  2.966     5.917    59.3                0.025
ss_m40 2.804     5.394    56.1                0.027
ff_125 2.810     6.532    56.2                0.026
====== ========= ======== =================== =================

The supply current includes the 3.84 uA bias and its 0.96 uA copy into the PMOS diode, so the
three stages draw about 1.1 uA at tt_27. The bias current is fixed here, so the spread over
corners is the stages' own. In the block the reference current moves with the corners as well.

The same bench on the schematics (``--schematic``) gave 3.017 MHz at tt_27, so the extracted
wiring, 6.2 fF on each stage by the pex figure of ``signoff run signoff/trim_osc.toml``, slows the ring by 1.7 %. The hand calculation of
doc/first_sizes.rst aimed at 3.0 MHz.

Simulation cost
---------------

A ring period of the bare extracted ring costs 0.025 to 0.027 s of one core at a 4 ns maximum
step with gear integration. The figure was checked once against the process time of the whole
ngspice run: the tt_27 deck that signoff wrote, run alone with ``/usr/bin/time ngspice -b
run.sp``, took 1.63 s of user time over 59.3 periods, or 0.0275 s per period, which includes the
model loading that the bench's figure leaves out. Three repeats of the same run spread by 10 %.

The bench has 21 devices. The block is budgeted at 0.4 s per ring period for at most 200 devices,
and that budget is measured again on the first extracted top level.
