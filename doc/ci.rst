CI run time
===========

CI must end within 60 minutes on a machine of two cores. ``.ci/run`` prints the wall time of the
build, the unit tests and the sign-off, and ``signoff run`` prints the seconds of each of its
checks. The figures below are from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean
clone of commit a73da27 beside a copy of the shared folder, on this machine with the run pinned
to two of its cores. The column before is the run on commit b7204c7, before the DAC had two
ranges.

========================================= ======== ========
Step                                      Wall s   Before
========================================= ======== ========
Build: netlists, layouts, lookup tables   21       17
Unit tests                                254      132
Sign-off: drc, lvs and pex of two cells   24       30
Sign-off: spec (reference and frequency)  394      691
Sign-off: faults (worst_swap)             1        1
Whole run                                 670      841
========================================= ======== ========

The spec step runs the reference bench and the frequency bench at the nine corners. The
two-range DAC took 177 transistors out of the top cell, and a ring period of the frequency bench
fell from 2.76 s to 1.84 s of one core (doc/block_cost.rst), so the step is 297 s shorter. The
unit tests grew by 122 s, most of it tests/clock_fine.test, which runs the frequency deck once at
tt_27 (about 75 s of one core), the operating points and coarse-finger Monte Carlo that
``kuntrim size`` now adds to tests/size.test, and tests/dac_mismatch.test, which runs a short
Monte Carlo of the DAC. The worst_swap
fault runs ``make test-worst``, which runs tests/worst.test alone in the fault's copy of the
project, with no lookup tables, sizing or netlists. On commit 79fa823 it ran the whole unit
suite and took 273 s of the 1157 s of CI.
