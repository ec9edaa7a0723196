First sizes of cs_stage and dac_unit
====================================

The first sizes of the ring stage and the DAC unit come from the hand calculation below. It
starts from the design targets of the oscillator: a ring at 3.0 MHz at the typical corner and the
typical code, a unit current of at least 30 nA and a unit mismatch of at most 2 % (one sigma).
``kuntrim size`` draws its own base leg, PB diode and load length and keeps the other device
sizes of this page (doc/kuntrim.rst, Sizing). The delay equations predict the ring bench of these
sizes within 3 % (doc/kuntrim.rst, Comparison with the ring bench).

Currents
--------

The unit current is set to 40 nA, which leaves room above 30 nA for the reference to move over
corners. The base leg holds B = 64 units and the typical code is n = 32, so

    IDAC(32) = (64 + 32) x 40 nA = 3.84 uA.

The NMOS diode of the DAC is four times as wide as the starving NMOS of a stage at the same
length, so the mirror ratio is k = 1/4 and each stage is starved at

    I_S = k IDAC(32) = 0.96 uA.

A ratio below one keeps the supply current near its target. At code 127, IDAC is 7.64 uA, the
PMOS diode branch takes k IDAC = 1.91 uA and the ring draws about 3 C_L VDD f_ring = 1.9 uA, so
the oscillator needs about 11.5 uA before the reference and the output stages, against a target
of 15 uA and a limit of 30 uA.

Load capacitance
----------------

The first-order frequency is f = k IDAC / (4 N C_L V_T) with N = 3 and V_T = VDD / 2 = 0.6 V, so
an output at 1.5 MHz (a ring at 3.0 MHz) needs

    C_L = 0.96 uA / (4 x 3 x 1.5 MHz x 0.6 V) = 88.9 fF.

The gate of the next stage (1.5 um of width at 0.13 um) and the drains add about 9 fF, which
leaves 80 fF for the MOS load. The load is a complementary pair, an NMOS with its source and
drain on VSS and a PMOS with its source and drain on VDD, both gated by OUT, so both edges see
the same capacitance. The kit's model cards give an oxide thickness of 2.24 nm for
sg13_lv_nmos and 1.97 nm for sg13_lv_pmos, which is 15.4 and 17.5 fF/um2. On a swing from one
rail to V_T one device of the pair stays in inversion and the other adds about a third of its
oxide capacitance, so the pair gives about 4/3 x 16.5 = 22 fF per um2 of one device's gate.
Each device therefore needs 80 / 22 = 3.6 um2, drawn as W = 2 um and L = 1.8 um.

Starving devices and inverter
-----------------------------

The starving devices work in moderate inversion at 0.96 uA, with about 0.15 V of saturation
voltage, and have the same 2 um length as the DAC's diodes so that the mirror ratio holds. The
PMOS is three times as wide as the NMOS to make up for its lower mobility. The inverter pair has
the minimum length, with the PMOS twice as wide as the NMOS so that its trip point lies near
VDD / 2, and adds only a few fF to the previous stage.

======== ====== ======= ======= ======================================
Device   Type   W (um)  L (um)  Role
======== ====== ======= ======= ======================================
MPS      pmos   3       2       starving source, gate VP
MPI      pmos   1       0.13    inverter pull-up
MNI      nmos   0.5     0.13    inverter pull-down
MNS      nmos   1       2       starving sink, gate VN
MCP      pmos   2       1.8     load, source and drain on VDD
MCN      nmos   2       1.8     load, source and drain on VSS
======== ====== ======= ======= ======================================

DAC unit
--------

The unit is one sg13_lv_pmos. Its current mismatch follows from the kit's mismatch models
(sg13g2_moslv_mismatch.lib), which give, for a PMOS of gate area W L in um2, sigma(VT) =
2.2 mV / sqrt(W L), a mobility factor of 0.33 % / sqrt(W L), and 4 nm on W and 2 nm on L that do
not scale with area. The current then spreads by

    sigma(I) / I = sqrt((gm/ID x sigma(VT))^2 + sigma(u)^2 + (sigma(W) / W)^2 + (sigma(L) / L)^2).

A long narrow device keeps gm/ID low at 40 nA. At W = 0.5 um and L = 15 um (7.5 um2), sigma(VT)
is 0.80 mV and gm/ID is 11.37 /V (the mean of the ``make unit-mismatch`` run below), so the terms
are 0.91 %, 0.12 %, 0.80 % and 0.01 %, and sigma(I) / I = 1.22 %. The 4 nm width term is nearly
as large as the threshold term and does not shrink with area. Halving the length to 7.5 um would
give about 1.5 %, and the first sizes keep 15 um for margin against the gradients that the array
will add. At 1.22 % the carry step from code 63 to 64, with a mean of one unit and a spread of
sqrt(127) x 1.22 % = 13.7 % of a unit, stays positive beyond 7 sigma.

``make unit-mismatch`` runs 200 mismatch samples of the dac_unit schematic at tt_27 with the seed 7
(scripts/unit_mismatch.sp), holding the diode at its nominal size. Every run on ngspice 45 prints
the same figures (doc/monte_carlo.rst):

============== ==========
Figure         Value
============== ==========
count          200
unit_na        40.02
unit_sigma_pct 1.175
gm_over_id     11.37
============== ==========

The simulated spread lies 3.7 % under the hand calculation's 1.22 %. The standard error of a
sigma estimated from 200 samples is about 5 % of its value, so the two agree within it.
tests/unit_mismatch.test holds the run to the hand calculation within 15 % and to 40 nA within
1 %.

The 191 units take 1430 um2 of gate, and the dummies a few percent more, well inside the
10000 um2 target of the whole block.
