CI run time
===========

CI must end within 60 minutes on a machine of two cores. ``.ci/run`` prints the wall time of the
build, the unit tests and the sign-off, and ``signoff run`` prints the seconds of each of its
checks. The figures below are from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean
clone of commit 3526abf beside a copy of the shared folder, on this machine with the run pinned
to two of its cores. The column before is the run on commit a73da27.

========================================= ======== ========
Step                                      Wall s   Before
========================================= ======== ========
Build: netlists, layouts, lookup tables   29       21
Unit tests                                371      254
Sign-off: drc, lvs and pex of two cells   25       24
Sign-off: spec (reference and frequency)  440      394
Sign-off: faults (worst_swap)             1        1
Whole run                                 841      670
========================================= ======== ========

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
