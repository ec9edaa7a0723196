CI run time
===========

CI must end within 60 minutes on a machine of two cores. ``.ci/run`` prints the wall time of the
build, the unit tests and the sign-off, and ``signoff run`` prints the seconds of each of its
checks. The figures below are from ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean
clone of commit 79fa823 beside a copy of the shared folder, on this machine with the run pinned
to two of its cores.

========================================= ========
Step                                      Wall s
========================================= ========
Build: netlists, layouts, lookup tables   24
Unit tests                                135
Sign-off: drc, lvs and pex of two cells   30
Sign-off: spec (reference and frequency)  724
Sign-off: faults (worst_swap)             273
Whole run                                 1157
========================================= ========

The spec step runs the reference bench and the frequency bench at the nine corners. The
frequency bench alone took about 123 s of one core a corner in a run on eight cores
(doc/trim_osc.rst), so it accounts for about 550 s of the 724 s here, and the reference bench for
most of the rest. The worst_swap fault runs the whole unit suite in a copy of the project.
