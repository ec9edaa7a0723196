CI run time
===========

CI must end within 60 minutes on a machine of two cores, and a part whose CI on two cores passes
55 minutes cuts simulated time before it lands. ``.ci/run`` prints the wall time of the build and
of the whole run, ``make test-unit`` that of the unit tests and ``make signoff`` that of the
sign-off, and ``signoff run`` prints the seconds of each of its checks.

Step times
----------

Command: ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit a585931
beside a copy of the shared folder, pinned to two cores of this machine, which was otherwise
idle.

========================================= ========
Step                                      Wall s
========================================= ========
Build: netlists, layouts, lookup tables   31
Unit tests, two test files at once        218
Sign-off: drc, lvs and pex of two cells   69
Sign-off: spec                            1811
Sign-off: faults (worst_swap)             1
Whole run                                 2062
========================================= ========

The same run of commit c97a632, before the unit tests ran their files two at once, took 434 s
for the unit tests and 2506 s in all. The unit tests' time is mostly two fresh runs that stay:
the whole ``kuntrim size`` of tests/size.test (size-13, about 120 s of one core) and the 4 ns
startup deck of tests/clock_fine.test (about 70 s).

The spec step runs the reference and startup benches at the nine corners, the sweep bench at the
nine corners and 40 samples of tt_27, range_res at the 18 resistor crossings, push at the nine
corners and jitter at tt_27 (doc/trim_osc.rst). The worst_swap fault runs ``make test-worst``,
which runs tests/worst.test alone in the fault's copy of the project, with no lookup tables,
sizing or netlists.

Bench cost
----------

The startup, push and jitter figures are each bench at tt_27 alone on a core of its own (``taskset
-c N signoff sim signoff/trim_osc.toml BENCH --schematic --corner tt_27`` under
``/usr/bin/time``), beside the others and the unit tests on other cores, on the schematics of
commit b9c6226. The sweep and range_res figures are estimates from the cost of their decks at
tt_27 (doc/block_cost.rst). The cost in CI is the cost at tt_27 times the runs.

========== ======================== ================================== ===============
Bench      One core at tt_27, s     Runs in CI                         One core in CI,
                                                                       s (estimate)
========== ======================== ================================== ===============
startup    71                       nine corners                       640
push       26                       nine corners                       230
jitter     173                      tt_27                              173
sweep      about 60 a corner,       nine corners and 40 samples        1820
           32 a sample
range_res  about 50 a corner        nine corners, two sections each    450
========== ======================== ================================== ===============

The push bench's cost is its two transients. The jitter bench's is nearly all the noise
transient of about 83 ring periods, at 2.1 s of one core a ring period, 13 % more than the ring
period of the startup deck (doc/block_cost.rst). Where the difference goes was not run down. A
corner of the sweep bench holds the DC sweep and four transients, a sample the DC sweep and two
transients, and a corner of range_res four transients and no DC sweep.

``signoff sim signoff/trim_osc.toml sweep --corner tt_27 --schematic``, which runs the sweep at
tt_27 and its 40 samples, took 797 s of wall time and 1549 s of CPU (``time``), 38 s of CPU for
each of its 41 runs, pinned to two cores (``taskset -c 2,3``) of a clone of commit c581c21,
beside its CI run and other simulations.

The unit tests that run ngspice take most of the unit step. tests/clock_fine.test runs the
startup deck once at tt_27 (about 75 s of one core), and tests/jitter.test (about 60 s of one
core) two short runs of the jitter bench's decks and two noise runs into R and C.

Parts to come
-------------

The trim and drift benches and the faults other than worst_swap are not built yet. kuntrim
architecture, CI budget, prices them at 5.5, 2.5 and 16 minutes on two cores, which on top of the
whole run above passes 55 minutes. The cuts of that section therefore come in its order as those
parts land: unit tests that read committed fixtures instead of rerunning a stage, then reporting
transients that measure at the restored ring, then the sweep's codes 63 and 64 at one corner
only. No row, corner or sample is cut.
