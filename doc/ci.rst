CI run time
===========

CI must end within 60 minutes on a machine of two cores, and a part whose CI on two cores passes
55 minutes cuts simulated time before it lands. ``.ci/run`` prints the wall time of the build,
the unit tests and the sign-off, and ``signoff run`` prints the seconds of each of its checks.
The figures below are from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on clean clones
beside a copy of the shared folder, on this machine with the run pinned to two of its cores. On
commits 0a808cd and 10af1f2 the rest of the machine was idle. On commit 2df0a63 unit tests and
single-core simulations ran on other cores for part of the run. On commit c581c21 other
simulations ran on the remaining six cores for most of the run, and its sign-off ended in FAIL on one item that was not
yet on signoff/pending (model_agreement/schematic), which changed no run time. The columns
3526abf and a73da27 are the runs before the sweep.

========================================= ======== ======== ======== ======== ======== ========
Step                                      2df0a63  0a808cd  10af1f2  c581c21  3526abf  a73da27
                                          wall s   wall s   wall s   wall s   wall s   wall s
========================================= ======== ======== ======== ======== ======== ========
Build: netlists, layouts, lookup tables   27       20       24       21       29       21
Unit tests                                436      374      322      343      371      254
Sign-off: drc, lvs and pex of two cells   79       65       74       75       25       24
Sign-off: spec                            2270     1820     1848     1824     440      394
Sign-off: faults (worst_swap)             2        1        1        1        1        1
Whole run                                 2736     2215     2196     2191     841      670
========================================= ======== ======== ======== ======== ======== ========

Commit 2df0a63 changed no bench, deck or figure of the sign-off, and its spec step printed the
same figures as before, yet took 2270 s. The startup bench at tt_27 (``signoff sim
signoff/trim_osc.toml startup --corner tt_27 --schematic``), run afterwards on commit 2df0a63 and
on commit 779142b side by side, each pinned to a core of its own, took 92.1 s and 92.8 s of wall
time, against 71 s of one core in doc/trim_osc.rst, so the machine ran about a quarter slower than
on the earlier runs, while the two commits cost that bench the same. The other benches were not
timed apart. The unit tests grew by about 100 s:
the input cases of the sizes file, the spec reader and the run folders, two real runs of ``make
unit-mismatch`` on one folder, the refusals of ``kuntrim size`` before its sweeps, and two
layouts of cs_stage from a changed sizes file.

Commit 0a808cd added the push and jitter benches and turned the frequency bench into the startup
bench, whose one transient now also gives the start-up time. The spec step took 1820 s, 89 s
more than on b9c6226 (1731 s, a run not in the table) and 28 s less than on 10af1f2, so the two
new benches, about 400 s of one core, fell within the spread between runs. The unit tests grew by tests/jitter.test,
about 60 s of one core, most of it two short runs of the jitter bench's decks and the two noise
runs into R and C, and tests/push.test, under a second.

The benches' cost at tt_27, each run alone on one core (doc/trim_osc.rst), and their runs in CI:

========== =============== ================================== ===============
Bench      One core at     Runs in CI                         One core in CI
           tt_27, s                                           s (estimate)
========== =============== ================================== ===============
startup    71              nine corners                       640
push       26              nine corners                       230
jitter     173             tt_27                              173
========== =============== ================================== ===============

The spec step now runs the reference and frequency benches at the nine corners, as before, and
the sweep bench at the nine corners and 40 samples of tt_27 and range_res at the 18 resistor
crossings (doc/trim_osc.rst). The two new benches added about 1400 s to the step. By the costs of
doc/block_cost.rst a corner of the sweep takes about 60 s of one core, a sample about 32 s and a
corner of range_res about 50 s, 2270 s of one core in all, or 1135 s on two cores. The rest, about
a fifth, was not broken down. It holds the Tcl work on the transient data, whose files run to
about 1 MB a transient, and signoff's own handling of 58 more runs, and the idle machine gave the
same step time as the loaded one. The drc step took 72 s of the 74 s against 25 s before, with
the same two cells, and why was not looked into.

``signoff sim signoff/trim_osc.toml sweep --corner tt_27 --schematic``, which runs the sweep at
tt_27 and its 40 samples, took 797 s of wall time and 1549 s of CPU (``time``) pinned to two
other cores (``taskset -c 2,3``) of a clone of commit c581c21, beside its CI run and other
simulations, 38 s of CPU for each of its 41 runs.

The benches still to come are priced in the plan at 5.5 minutes (trim), 2.5 (drift) and 16
(faults), 24 minutes in all, which on top of the 37 minutes of the run on 0a808cd would pass 55
minutes. The plan's cuts come in its order as those parts land: method=trap in place of gear,
then the sweep's codes 63 and 64 at fewer corners, then shorter unit tests. No row, corner or
sample is cut.

Commit 3526abf added 62 unit tests for the input repairs of issue 25. Most of the unit tests'
growth is theirs: the refusals of ``make dac-mismatch`` and ``make unit-mismatch``, the netlist
of a schematic with a missing symbol, ``make netlist`` and ``make layout`` with only their own
tools on PATH, a second ``kuntrim spread``, and the characterize runs of the lock and folder
tests. The benches' decks did not change, and the new check of the order of CLK's and RCK's
edges is Tcl work on the transient data. The run was not repeated, so how much of the spec
step's 46 s more is the spread between runs is not known.

The spec step runs the reference bench and the frequency bench at the nine corners. On commit
a73da27, against 691 s on commit b7204c7, the two-range DAC took 177 transistors out of the top
cell, and a ring period of the frequency bench fell from 2.76 s to 1.84 s of one core
(doc/block_cost.rst), so the step was 297 s shorter. The unit tests grew then by 122 s, most of it tests/clock_fine.test, which runs the frequency deck once at
tt_27 (about 75 s of one core), the operating points and coarse-finger Monte Carlo that
``kuntrim size`` now adds to tests/size.test, and tests/dac_mismatch.test, which runs a short
Monte Carlo of the DAC. The worst_swap
fault runs ``make test-worst``, which runs tests/worst.test alone in the fault's copy of the
project, with no lookup tables, sizing or netlists. On commit 79fa823 it ran the whole unit
suite and took 273 s of the 1157 s of CI.
