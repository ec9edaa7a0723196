Simulation cost of the block
============================

The startup bench simulates the whole trim_osc from EN rising to a settled clock
(doc/trim_osc.rst). scripts/block_cost.tcl runs that deck at tt_27 and the typical code 44, with
the bench's own settings (doc/trim_osc.rst, Simulator settings), on build/netlist/trim_osc.spice,
and adds ``rusage trantime`` to its control block. The header is the committed copy of signoff's
tt_27 header with the [spice] options of signoff/trim_osc.toml, as in the reference run of ``make
clock-fine``.

The cost of a ring period is ngspice's transient analysis time, in CPU seconds, divided by the
number of ring periods simulated after EN rises. The periods are counted as the rising crossings
of VDD / 2 at the edge restorer's output (RCK) in the run's data. In the run below the ring first
rises 3.2 us after EN, and the CPU time of that start-up is spread over the periods too.

Transistors are counted on the netlist with every subcircuit expanded from trim_osc. Each
instance of sg13_lv_nmos or sg13_lv_pmos counts as ng transistors, because Magic extracts one
transistor a finger, and a multiplier m counts as that many instances. Resistors and capacitors
are not counted, and an instance of any other cell that the netlist does not define stops the
count.

Command
-------

``make block-cost CORE=N`` runs ``taskset -c N tclsh scripts/block_cost.tcl`` in build/block_cost,
so that the run stays on one core. Without CORE the run is not pinned. The script prints:

=================== ==========================================================
Figure              Meaning
=================== ==========================================================
transistors         fingers of every MOS device of the flattened trim_osc
instances           MOS device instances of the flattened trim_osc
transient_s         ngspice's transient analysis time, CPU seconds
ring_periods        rising edges of RCK after EN rises
s_per_ring_period   transient_s over ring_periods
=================== ==========================================================

A log without the transient analysis time, unreadable transient data or a ring that never
rises stops the script with an error.

Results
-------

The table holds the schematic netlists of trim_osc with the DAC of 127 unit fingers, on commit
0340deb, and with the two-range DAC as drawn, on commit fbacb1b. The first is ``make block-cost
CORE=5``. Its DAC has 127 unit fingers and a base leg of one device of ng=69, and the PB diode of
bias_ref has ng=30. Other simulations ran on the remaining cores during the run.

===================== ======= =========== ========= ====== ======= ==============
Netlist               Commit  Transistors Instances CPU s  Periods CPU s a period
===================== ======= =========== ========= ====== ======= ==============
127 unit fingers      0340deb 314         217       116.1  42      2.76
Two-range DAC         fbacb1b 137         137       75.5   41      1.84
===================== ======= =========== ========= ====== ======= ==============

A second run of the same command on commit 0340deb gave 120.8 s, or 2.88 s a period, so the
CPU time spreads by about 4 % from run to run. The run of the two-range DAC is ``make block-cost
CORE=7`` on commit fbacb1b, whose netlists are those of e574b30, with other simulations on the
remaining cores. Each coarse finger and unit finger of its DAC is an instance of its own, and
the PB diode is three coarse fingers, so every device has ng=1 and the counts agree.

The two-range DAC took 177 transistors out of the block and a third of the CPU time of a ring
period. A prototype of the whole block took 1.3 s of one core a ring period with 144
transistors (kuntrim architecture, Matching), and the drawn block costs more with 137. The
figure counts the CPU time from EN rising, so the start-up of the reference and of IDAC before
the ring's first edge, about 3.5 us of the 18 us, is spread over the 41 periods. The block costs
about four and a half times the budget of a ring period in doc/ring_bench.rst.

Sweep bench
-----------

``make sweep-cost CORE=N`` runs scripts/sweep_cost.tcl, pinned to core N, in build/sweep_cost.
It runs the sweep bench's own decks at tt_27 (doc/trim_osc.rst) on build/netlist/trim_osc.spice
with the header of ``make block-cost``: the DC sweep of bias_ref and the dac over the 128 codes,
and the transients at codes 0 and 127 from their operating points for 3.4 CLK periods of the
delay equations. It prints ngspice's analysis time of the DC sweep, and for each transient its
analysis time, the rising edges of RCK in the run and their quotient. The run below is ``make
sweep-cost CORE=4`` on commit 22d4009, while CI ran on two other cores.

===================== ========= ======= ==============
Deck                  CPU s     Periods CPU s a period
===================== ========= ======= ==============
DC sweep, 128 codes   6.75
Transient, code 0     13.15     7       1.88
Transient, code 127   11.64     7       1.66
===================== ========= ======= ==============

An earlier run of the same decks, with two other simulations on the machine, took 7.13 s,
14.50 s and 11.80 s. A transient covers about seven ring periods, 3.4 CLK periods and the edge
restorer's first rise, and doc/ci.rst prices a corner and a sample of the sweep bench from these
decks. The ring period at code 0 costs about as much as the startup bench's at code 44, and the
one at code 127 about a tenth less.
