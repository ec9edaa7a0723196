CI run time
===========

CI must end within 60 minutes on a machine of two cores. ``.ci/run`` prints the wall time of the
build, the unit tests and the sign-off, and ``signoff run`` prints the seconds of each of its
checks. The figures below are from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean
clone of commit b7204c7 beside a copy of the shared folder, on this machine with the run pinned
to two of its cores.

========================================= ========
Step                                      Wall s
========================================= ========
Build: netlists, layouts, lookup tables   17
Unit tests                                132
Sign-off: drc, lvs and pex of two cells   30
Sign-off: spec (reference and frequency)  691
Sign-off: faults (worst_swap)             1
Whole run                                 841
========================================= ========

The spec step runs the reference bench and the frequency bench at the nine corners. The
frequency bench alone took about 132 s of one core a corner in a run on eight cores
(doc/trim_osc.rst), so it accounts for about 600 s of the 691 s here, and the reference bench,
which now opens the loop at all three resistor sections, for most of the rest. The worst_swap
fault runs ``make test-worst``, which runs tests/worst.test alone in the fault's copy of the
project, with no lookup tables, sizing or netlists. On commit 79fa823 it ran the whole unit
suite and took 273 s of the 1157 s of CI.
