Monte Carlo runs
================

The kit's mismatch sections (``mos_tt_mismatch`` and the like in cornerMOSlv.lib) draw each
device's deviations with ``agauss`` while ngspice reads the netlist. A deck that loops over
samples with ``reset`` draws one sample for each reading, so the first sample is drawn before
any line of the control block runs.

Seeding a deck that loops over samples
--------------------------------------

The control block opens with the seed and a second reading of the netlist::

    .control
    setseed 7
    reset
    repeat 200
      op
      ...
      reset
    end

``setseed`` seeds the generator and ``reset`` reads the netlist again, so the first sample comes
from the seed. Each later ``reset`` draws the next sample from the same sequence, and two runs of
the same deck on the same ngspice print the same figures.

Two other ways fail. ``set rndseed=7`` in the control block comes after the first reading and does
not fix the draws, and two runs of ``make unit-mismatch`` on the bench as it stood at commit
73f1bf8 printed 1.145 % and 1.098 %. ``.option seed=7`` in the netlist starts the generator again
at every reading, so every sample repeats the first one and the spread reads near zero (6.6e-6 % on
the unit bench with tests/faults/option_seed.patch applied).

scripts/seed_rule.tcl refuses a deck that loads a mismatch section without opening its control
block with ``setseed N`` and ``reset``, and tests/seed_rule.test runs it on the committed decks.
The mismatch deck that ``kuntrim characterize`` writes opens the same way, and
tests/characterize.test runs seed_rule on it. So does the deck of ``make dac-mismatch``
(doc/dac_mismatch.rst), which tests/dac_mismatch.test checks.

Under signoff
-------------

Decks that signoff runs name no model section. signoff supplies the models with their mismatch
sections and sets the seed of each sample itself (SIGNOFF_SEED), so such a deck sets no seed of
its own.

Checks
------

``make unit-mismatch`` runs scripts/unit_mismatch.tcl in ``MISMATCH_DIR`` (build/unit_mismatch
by default). In one process the bench empties the folder, copies in the kit's .spiceinit on one
thread, the dac_unit netlist and the deck, runs ngspice and reads the figures from the log, and
it holds the lock beside the folder (build/unit_mismatch.lock) throughout, as ``make
dac-mismatch`` does (doc/dac_mismatch.rst). It empties only a folder that is new or empty, or
whose marker names a unit-mismatch run and which holds nothing else.

tests/unit_mismatch.test runs ``make unit-mismatch`` twice in folders of its own and requires the
same printed figures. It also starts two runs on one folder and requires that the second is
refused while the first runs and that the first prints its figures. ``make unit-mismatch`` fails
when sigma(I)/I falls below 0.1 %, which is what a repeated sample gives. The test applies
tests/faults/option_seed.patch, which seeds the bench with ``.option seed``, to a copy of the
project and requires that failure.
