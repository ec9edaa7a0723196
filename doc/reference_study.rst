Reference study
===============

Three current references were compared for the oscillator on the kit's models. Each gives about
1 uA at tt_27 with res_typ, and each was simulated at the nine corners crossed with res_typ,
res_bcs and res_wcs. The first two are stand-ins built around ideal loops, not circuits that could
be laid out. The third is the project's own cell bias_ref.

VGS/R stand-in
--------------

scripts/study/vgs_r.sp sets the current at which the VGS of an NMOS diode of 2 um by 4 um equals
the drop of the same current across rppd (0.5 um by 605 um). A behavioural amplifier with a gain
of 1e4 drives two ideal transconductors, one into the diode and one into the resistor, so both
carry the same current. The amplifier is clamped at zero so that the loop only sources current,
and a 1 nA start-up current into the diode removes the zero-current state. IREF is the current in
the resistor. At tt_27 with res_typ it is 1.003 uA at a VGS of 0.308 V. The ideal sources draw
the same current whatever VDD is, so IREF does not depend on the supply.

VGS/R with a PTAT term
----------------------

scripts/study/vgs_r_ptat.sp adds a PTAT current to a second copy of the VGS/R loop, whose rppd is
0.5 um by 1015 um. The PTAT term comes from two NMOS of 4 um by 1 um, one with m=8, that an ideal
1:1 mirror (a CCCS) holds at equal currents in weak inversion. The gate of the wide device is tied
to the diode of the single one, so their difference in VGS (71 mV at tt_27) falls across a second
rppd of 0.5 um by 294 um in the source of the wide device. The drain of the wide device is held at
0.6 V, so this loop does not see VDD either, and it has its own 1 nA start-up current. IREF is the
sum of the two resistor currents. The two lengths were chosen with res_typ at tt so that IREF is
the same at -40 C and 125 C (0.983 uA) and 1.001 uA at 27 C, where the PTAT term is 47.8 % of it.
The curvature of the VGS/R term leaves IREF 1.8 to 1.9 % higher at 27 C than at the two ends.

bias_ref
--------

scripts/study/ratiometric.sp instantiates bias_ref from build/netlist/bias_ref.spice, which
``make build/netlist/bias_ref.spice`` writes from xschem/bias_ref.sch. EN is tied to VDD and PB is
left to the cell's own PMOS diode. IREF is the drain current of the follower, read as
``@n.xref.xmf.nsg13_lv_nmos[ids]``. The netlist has no loop-break elements. The deck loads
cornerCAP.lib at cap_typ for the compensation capacitor, which carries no current at DC.

Method
------

Every reference deck runs one operating point at -40 C, 125 C and 27 C at 1.2 V, then two more at
27 C with VDD at 1.14 V and 1.26 V. scripts/study/run.tcl writes one copy of the deck for each
process corner and rppd section, replacing its single ``.lib cornerMOSlv.lib`` and ``.lib
cornerRES.lib`` lines. The spread is the largest IREF over the smallest of the 27 crossings at
1.2 V. The change from 27 C is taken at the same process and resistor corner, and the table gives
the largest one in magnitude.

The ring runs are benches/ring.sp on the schematic netlist build/netlist/cs_stage.spice at tt_27.
Its 3.84 uA bias source stands for IDAC at 1.2 V. At 1.14 V and 1.26 V the source is scaled by
IREF(VDD) / IREF(1.2 V) of each reference at tt_27 with res_typ, which assumes that IDAC follows
IREF exactly. The 1.20 V run is shared by every line. The pushing is (f(1.26 V) - f(1.14 V)) /
f(1.20 V) / 0.12 V.

Results
-------

Command: ``make study``, which runs ``tclsh scripts/study/run.tcl`` after netlisting cs_stage
and bias_ref, on the schematics of commit 14d8f43 and again on those of commit aa042f2, whose
bias_ref has its Miller capacitor elsewhere. Both gave the same figures, as the operating points
do not see the capacitor. Each ngspice run has a folder of its own under build/study/. The 36
runs took about 20 s, one after another, with the process pinned to two cores. The columns
marked arch. hold the figures of kuntrim architecture, Operation.

=============== ======== ======== ======== ======== ======== ========== ========
Reference       IREF     Spread   Spread   Change   Change   Pushing    Pushing
                tt_27 uA run      arch.    run      arch.    run        arch.
=============== ======== ======== ======== ======== ======== ========== ========
VGS/R           1.003    2.92     2.86     -34.0 %  33 %     -123 %/V   -123 %/V
VGS/R and PTAT  1.001    1.53     1.72     -3.2 %   4.4 %    -123 %/V   -123 %/V
bias_ref        1.023    1.26     1.26     -2.1 %   2.0 %    -36.4 %/V  -36 %/V
Fixed bias                                                   -123 %/V
=============== ======== ======== ======== ======== ======== ========== ========

The change is the largest change of IREF from 27 C. The crossings that set it and the spread are
these:

=============== ======================== ======================== ====================
Reference       Highest IREF             Lowest IREF              Largest change
=============== ======================== ======================== ====================
VGS/R           1.443 uA, ss_m40 res_bcs 0.494 uA, ff_125 res_wcs ff_125 res_wcs
VGS/R and PTAT  1.219 uA, ss_27 res_bcs  0.795 uA, ff_125 res_wcs ff_125 res_wcs
bias_ref        1.148 uA, ff_m40 res_bcs 0.911 uA, ss_125 res_wcs ff_125 res_bcs
=============== ======================== ======================== ====================

The ring frequencies behind the pushing are these:

============================ ========== ========== ========== ======================
Bias                         1.14 V MHz 1.20 V MHz 1.26 V MHz Scale at 1.14, 1.26 V
============================ ========== ========== ========== ======================
Fixed, and both stand-ins    3.256      3.018      2.811      1.0000, 1.0000
bias_ref                     3.087      3.018      2.955      0.9500, 1.0500
============================ ========== ========== ========== ======================

No figure of the three references differs from that of kuntrim architecture by more than a
third. The fixed-bias pushing agrees with kuntrim architecture but not with finding 11 of the
kuntrim design review, which this bench did not reproduce on the schematic netlist.

Nearly every bias_ref operating point goes through ngspice's gmin stepping. In the run on commit
aa042f2 the logs of tt with res_wcs and ss with res_bcs carry warnings from the rppd and rhigh
models that a voltage exceeds their vmax on the way to the solution. At all 45 operating points
VR lies within 0.22 mV of TAP, so the printed currents are settled solutions. run.tcl lists the
runs whose logs hold warnings.

What was not simulated
----------------------

Only DC operating points of the references and ring transients at tt_27 were run. The study has
no extracted netlist, no trim DAC (the ideal bias source stands in for it), no mismatch or OTA
offset, no start-up transient of bias_ref and no loop stability. The supply dependence of IREF and
the pushing were taken at tt_27 with res_typ only. The two stand-ins have ideal loops with no
offset, no finite output resistance and no mirror error, so their spread and temperature change
are those of the NMOS devices and rppd alone, and their IREF does not move with VDD by
construction.
