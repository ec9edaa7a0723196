Trim DAC mismatch
=================

The trim DAC is drawn in two ranges (doc/reference.rst). Coarse PMOS fingers on the gate bus PB
each carry 8 unit currents. Eight of them form the base leg on VN, and bits 3 to 6 switch groups
of 1, 2, 4 and 8 more onto VN through NMOS switches. One more coarse finger, XMCS, feeds eight unit
fingers whose common source is SP and whose gate is VS. Bits 0 to 2 steer 1, 2 and 4 of them to
VN or to DUMP, and the eighth (XF3) always goes to DUMP. IDAC at code n is therefore
I_U (64 + n).

Every step from a code whose three low bits are set to the next code trades coarse fingers
against seven eighths of XMCS. The carry from 63 to 64 swaps 15 coarse fingers and seven unit
fingers, so mismatch matters most there. As drawn it is one unit, and it must keep 4 sigmas
above zero.

Monte Carlo bench
-----------------

``make dac-mismatch`` runs scripts/dac_mismatch.tcl on the netlists of bias_ref and dac, with
its procedures in kuntrim/lib/dac_mismatch.tcl. ``DAC_SAMPLES`` sets the number of samples (200 by
default) and ``DAC_MISMATCH_DIR`` the run folder (build/dac_mismatch by default). make refuses
an empty or spaced value of either in one line before anything runs, and the bench refuses a
sample count that is not a decimal integer of at least 2. The folder holds the kit's .spiceinit
on one thread, the two netlists, dac_mismatch.sp and its log, and ngspice runs under a time
limit of 10 s a sample plus 60 s.

The bench empties the folder only when it is new or empty, or when its marker (.kuntrim-run)
names a dac-mismatch run and the folder holds nothing but those files. Any other folder is
refused with the entry or the kind of run that stops it, and nothing is removed. For the whole
run a lock beside the folder (build/dac_mismatch.lock) names the bench's pid, process start and
host, so a second run on the same folder is refused at once. A lock whose process has ended is
taken over, and the run says so.

The deck loads ``mos_tt_mismatch``, rppd at ``res_typ`` and the tt_27 conditions (27 C, VDD
at 1.2 V), with EN high. Its control block opens with ``setseed`` and ``reset``
(doc/monte_carlo.rst), seeded from ``sweep seed`` of spec/trim_osc.tcl, which is 7. Each sample
runs operating points at codes 127, 0, 7, 8, 15, 16, 31, 32, 63 and 64, and each later
``reset`` draws the next sample. The unit of a sample is (IDAC(127) - IDAC(0)) / 127, and every
step is given in the units of its own sample.

Every node has 1e13 ohm to ground (``rshunt``), as in the reference bench. An operating point
solved afresh at each code could otherwise end on the leakage-held nodes of the reference's
divider and move IREF by a few tenths of a percent, which reads as a false step of about a unit.
IREF is read at every code, and a sample whose IREF moves by more than 0.05 % between its codes
fails the run.

At code 127 the bench reads the drain current of each of the 25 coarse fingers (the base leg,
bits 3 to 6, XMCS and XMCB) and of the 8 unit fingers. ngspice cuts a device name at its first
bracket inside ``@name[param]``, so ``@n.xdac.xmc6[0].nsg13_lv_pmos[ids]`` can't be read. The deck
prints each of these currents with ``show DEVICE : ids`` after an ``echo`` line that names the
finger, and ngspice runs under ``stdbuf -oL``, because a block-buffered log splits the lines of
``show`` with the notes that ngspice writes on stderr. As a check of the reading, the 30 fingers
that reach VN at code 127 must add up to IDAC(127) and the unit fingers to XMCS, each within
0.1 %.

The sigma of a finger is taken against the mean of its group in the same sample, which removes
IREF's spread and, for the unit fingers, the error of XMCS. That leaves each finger 1 - 1/N of
its own variance for a group of N fingers, and the bench scales the variance back by N / (N - 1).
The bench also prints the spread of each finger's current as read, which includes IREF's.

The run fails when the carry from 63 to 64 keeps fewer sigmas than ``carry_sigmas`` of
spec/trim_osc.tcl (4), or when a value is missing or unreadable, a sum does not hold, ngspice
reports an error or runs out of time.

Hand estimate
-------------

With s_c the relative sigma of a coarse finger and s_f that of a unit finger, a step that turns k
coarse fingers and takes u unit fingers off VN has a sigma in units of::

    sigma^2 = 64 s_c^2 (k + u^2 / 64) + u (8 - u) / 8 s_f^2

The first term holds the k coarse fingers and u/8 of XMCS, all independent. The second term is
the error of the u/8 share. The sum of the eight unit fingers is fixed by XMCS, so the share
errs by ((8 - u) times the sum of the u fingers' errors, less u times the sum of the others') /
64 of a coarse finger. With k = 15 and u = 7 for the carry from 63 to 64 this gives 64 s_c^2 (15
+ 49/64) + (56/64) s_f^2. The steps from 7 to 8 (k = 1), from 15 to 16 (k = 3) and from 31 to 32
(k = 7) have the same second term. The estimate is first order and leaves out the spread of the
sample's own unit, which adds well under 1 % to these sigmas.
``kuntrim::dac_mismatch::hand_sigma`` computes it from the two finger sigmas of the run, and
tests/dac_mismatch.test holds it to a case worked out in the test's comment.

Results at tt_27
----------------

The figures below come from ``make dac-mismatch`` with 200 samples and seed 7 at commit 91dce0b,
whose schematics are those of e574b30. The runs before the shunt and the carry from 31 to 32
were added, on e574b30 and on another branch with its schematics copied in, printed the same
figures for the other three steps.

.. list-table::
   :header-rows: 1

   * - Step
     - Mean (units)
     - Sigma (units)
     - Hand estimate (units)
     - Least step (units)
     - Sample of the least step
     - Steps below 0
   * - 7 to 8
     - 1.0614
     - 0.0328
     - 0.0347
     - 0.9726
     - 91
     - 0
   * - 15 to 16
     - 1.0591
     - 0.0479
     - 0.0493
     - 0.9447
     - 167
     - 0
   * - 31 to 32
     - 1.0684
     - 0.0697
     - 0.0698
     - 0.8702
     - 185
     - 0
   * - 63 to 64
     - 1.0618
     - 0.0927
     - 0.0989
     - 0.8254
     - 148
     - 0

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Coarse finger sigma, against its group
     - 0.309 %
   * - Unit finger sigma, against its group
     - 1.166 %
   * - Coarse finger current sigma, as read
     - 1.010 %
   * - Unit finger current sigma, as read
     - 1.469 %
   * - XMCS current, mean
     - 7.9421 units
   * - Other coarse fingers' current, mean
     - 8.0028 units
   * - Carry 63 to 64, mean / sigma
     - 11.45

The carry keeps far more sigmas than the 4 of the specification's ``carry_sigmas``. With 200
samples the sigma of a step is known to about 5 %, and the hand estimates lie 3 % to 7 % above
the Monte Carlo's.

Every step whose low bits carry has a mean near 1.06 units rather than 1. XMCS carries 0.76 % less
than the other coarse fingers, so the seven unit fingers that leave VN take less than seven
units. Its drain is at SP, one unit finger's VSG above VS, and sits much closer to VDD than
the drains of the other coarse fingers.
