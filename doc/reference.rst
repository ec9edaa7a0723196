Reference and DAC bias
======================

bias_ref makes the current IREF = rho VDD / R that biases the trim DAC. Four rhigh segments of
0.5 um by 250 um divide VDD, and the tap above the lowest segment sits at VDD / 4, or 0.3 V at
1.2 V. A PMOS switch of 2 um by 0.13 um connects the divider to VDD while EN is high. A two-stage
OTA forces the tap voltage onto VR, across an rppd resistor of 0.5 um by 577 um, through an NMOS
follower of 4 um by 1 um. The follower's drain current is IREF, about 1.02 uA at 27 C with
res_typ, and it flows from the PMOS diode on PB, which has 30 fingers of the DAC unit.

The OTA has a PMOS input pair of 0.5 um by 4 um. The device on the diode side of the NMOS mirror
takes VR, and the one on the output side, node X, takes the tap. The second stage is an NMOS
with a PMOS load of 2 um by 4 um, and its output OUT drives the follower's gate. The tail and the
load are biased from node BP by a PMOS diode of 2 um by 4 um in series with four NMOS of 0.5 um
by 50 um gated by EN, so the loop has no zero-current state, and each carries the bias branch's
current. A MIM capacitor of 20 um by 20 um (about 0.6 pF) runs from OUT back to X through an
rhigh nulling resistor of 0.5 um by 180 um (about 530 kOhm), which puts the zero of the Miller
path in the left half-plane. With EN low an inverter turns the divider's switch off, and three
clamps pull BP to VDD, OUT to VSS and PB to VDD.

Every OTA device that works in saturation, the two diodes included, must keep 50 mV of VDS over
its VDSAT at the nine corners with res_typ, res_bcs and res_wcs. VDSAT is the kit model's own
(PSP's ``vdss``, and ``vsat`` is VDS minus it). Node X rests one VGS of the second stage above
ground, and at ff_125 the long NMOS has a threshold near 0.07 V, so a mirror in weak inversion
leaves its output and its diode short of VDSAT there. ``kuntrim size`` therefore draws the
mirror at the shortest length of ``mirror_lengths`` in the specification whose least margin
holds 50 mV at the 27 crossings, both at the corner's supply and at 0.9 times it, in operating
points of bias_ref alone. The second stage runs at the mirror's current density, so that X
rests near the mirror diode's voltage: its width equals the mirror's and its length follows
from the load's and the tail's sizes. The sizing took 25 um for the mirror and 12.5 um for the
second stage, with 50.3 mV left at 0.9 VDD on XMLO at ff_125 with res_bcs (10 um left 14.8 mV,
15 um 29.7 mV and 20 um 41.0 mV).

The tail, load and bias devices grew from 0.5 um and 1 um widths to 2 um so that the tail
carries the whole bias current and the mirror runs deep enough in inversion at ff_125. The OTA
draws 1.22 uA at tt_27, 0.40 uA more than before. The Miller capacitor grew from 14 um by
14 um and the nulling resistor shrank from 200 um, because the bench now opens the loop at all
three resistor sections. With rhigh's temperature coefficient the nulling zero moves the wrong
way over the corners: at ff_125 with res_bcs a smaller resistor and a weaker second stage cost
margin, and at -40 C with res_wcs a larger one put the zero far below the unity-gain frequency.
In runs of the bench outside signoff, the earlier 14 um capacitor with the 200 um resistor left
60.0 degrees at ff_125 with res_bcs and 58.5 degrees there at 1.08 V, and a 250 um resistor
fell to 27 degrees at ff_m40 with res_wcs. These runs were not kept.

The DAC copies IREF from PB. A base leg of 69 unit fingers (w = 34.5 um, ng = 69, l = 15 um)
feeds VN directly. The 127 code units, each a PMOS of 0.5 um by 15 um, sit in binary groups whose
drains reach VN through NMOS switches of 0.5 um by 0.5 um gated by TRIM[6:0]. IDAC, the current
into the NMOS diode on VN (4 um by 2 um), is B + n units at code n with B = 69. An NMOS copy of
1 um by 2 um feeds the PMOS diode on VP (3 um by 2 um). Every size is in sizes/trim_osc.tcl.

Bench
-----

benches/reference.tcl is a command bench of signoff, and its decks and figures come from
kuntrim/lib/reference.tcl. At each corner it writes its own decks in the run folder. Each deck
includes signoff's header and netlist and instantiates bias_ref and dac on a shared PB, with EN
and the seven TRIM inputs driven by sources at 0 V or VDD.

The first deck runs operating points at codes 127, 0, 63 and 64 with EN high. The unit current
is the drain current of XU0's device at code 127, and IDAC and the base leg's current are
divided by it. Every current the bench reads must be positive, or the run fails.

IREF at res_bcs and res_wcs comes from two more operating points. signoff's header already loads
cornerRES.lib at res_typ, and a second .lib line for rppd stops ngspice, so
``kuntrim::header::with_res`` writes a copy of the header with that one line's section replaced.
rhigh takes its section from the same line, so the divider, the nulling resistor and rppd move
together in each copy.

Each of the three operating points also prints VDS minus VDSAT of the eight OTA devices in
saturation (XMBIAS, XMTAIL, XMINF, XMINR, XMLD, XMLO, XMGAIN and XMLOAD). The headroom figure is
the least of the 24 in mV, and a note names its device and section. The four NMOS limiters work
in their linear region and are left out.

The delay equations, on the drawn sizes of sizes/trim_osc.tcl, give IDAC in units as B + n at
code n, and the bench prints the largest difference from the measured IDAC at codes 0, 63, 64
and 127, with a note naming its code.

Two ac runs use a copy of the netlist in which one gate of bias_ref is opened. A 1 GH inductor
joins the gate to its net, which keeps the operating point, and a 1 F capacitor from an ac
source drives it. The cell itself is not changed. The loop gain is T = -v(return)/v(gate), and
the phase margin is 180 degrees plus the unwrapped phase of T at its last crossing of unity
gain. The first run opens XMINF's gate on VR, and the second the follower's gate on OUT. Both
openings run again with the header copies of the other two sections. The row takes the least of
the six margins, because a loop that does not pass XMINF's gate shows only at the second opening
(see Stability), and the nulling resistor is rhigh, which moves with the section. The unity-gain
frequency, the loop gain and the margins of each opening in the tables are those of res_typ.

The transient runs at the typical code 44 with gear integration and a 4 ns maximum step. EN
stays low for the first 2 us and rises in 1 ns, and the run ends at 30 us. It counts as settled
when V(VR) and IDAC stay within 0.1 % of their last values over the last 8 us. The settling time
is the time after EN rises at which each signal last enters the band of 1 % around its last
value. IDAC is saved in the transient as ``@n.xdac.xmdn.nsg13_lv_nmos[ids]``. A signal that does
not come to rest gets no settling time, and the bench prints the movement of V(VR) over the last
8 us beside it. The transient uses KLU, because with EN low at ss_m40 the sparse solver stopped
within the first microsecond on a time step too small at the supply's branch.

The prediction is rho VDD / R of the delay equations, ``kuntrim::delay::model`` on the lookup
tables of build/lut, at the corner's temperature and each resistor section.

Results
-------

Command: ``signoff sim signoff/trim_osc.toml reference --schematic``, which runs the nine
corners, on the schematic netlists of commit 1c1fb6c. The run took 46 s of wall time on eight
cores. bias_ref and dac have no layout yet, so no figure here is from an extracted netlist.

====== ======= ======= ======= ========= ========= ========= =======
Corner IREF uA                 Predicted uA                  Error %
------ ----------------------- ----------------------------- -------
\      res_typ res_bcs res_wcs res_typ   res_bcs   res_wcs
====== ======= ======= ======= ========= ========= ========= =======
tt_27  1.0235  1.1371  0.9306  1.0234    1.1370    0.9304    0.022
tt_m40 1.0335  1.1482  0.9396  1.0333    1.1480    0.9394    0.031
tt_125 1.0028  1.1140  0.9117  1.0029    1.1142    0.9117    0.022
ss_27  1.0237  1.1372  0.9307  1.0234    1.1370    0.9304    0.035
ss_m40 1.0336  1.1483  0.9398  1.0333    1.1480    0.9394    0.043
ss_125 1.0030  1.1142  0.9120  1.0029    1.1142    0.9117    0.024
ff_27  1.0234  1.1369  0.9304  1.0234    1.1370    0.9304    0.009
ff_m40 1.0334  1.1481  0.9395  1.0333    1.1480    0.9394    0.017
ff_125 1.0022  1.1134  0.9112  1.0029    1.1142    0.9117    0.076
====== ======= ======= ======= ========= ========= ========= =======

The error is the largest of the three sections. IREF stays within 0.08 % of rho VDD / R at all
27 crossings, and it spans 0.911 to 1.148 uA, which is rppd's spread and temperature coefficient.

====== ========= ========== ========= ======= ========== ========= ======== ========
Corner Least margin          Opened at VR (res_typ)     Opened at OUT        Settling us
------ -------------------- --------------------------- -------------------- -----------------
\      deg       Section    Margin deg Unity MHz Gain dB Margin deg Unity MHz VR       IDAC
====== ========= ========== ========== ========= ======= ========== ========= ======== ========
tt_27  87.9      res_bcs    99.7       0.423     69.5    100.1      0.423     2.48     8.29
tt_m40 111.9     res_bcs    127.0      1.233     70.1    127.8      1.225     2.19     7.40
tt_125 68.1      res_bcs    74.3       0.242     66.9    74.7       0.242     2.89     9.56
ss_27  85.9      res_bcs    97.0       0.388     70.2    97.4       0.388     2.71     8.46
ss_m40 108.4     res_bcs    125.1      0.963     70.9    125.7      0.960     2.37     7.51
ss_125 67.6      res_bcs    73.4       0.229     68.4    73.8       0.229     3.19     9.85
ff_27  89.7      res_bcs    102.2      0.457     68.6    102.6      0.457     2.31     8.12
ff_m40 115.2     res_bcs    126.9      1.575     69.3    128.0      1.557     2.04     7.27
ff_125 67.9      res_bcs    74.2       0.249     63.2    74.6       0.249     2.70     9.31
====== ========= ========== ========== ========= ======= ========== ========= ======== ========

The least margin is 67.6 degrees at ss_125, and at every corner it falls at res_bcs, where
rhigh and with it the nulling resistor are lowest. The loop gain is 63.2 dB or more, against
52.8 dB at ff_125 before the mirror was lengthened. V(VR) moved by less than 0.01 mV over the
last 8 us at every corner. IREF settles within 1 % in 2.0 to 3.2 us after EN rises, and the
row's limit of 5 us holds at ss_m40 and ff_125. IDAC takes 7.3 to 9.9 us, because the PB bus of
226 unit gates charges through the PB diode, and no row holds that figure here. The startup
bench of the whole block will count it.

====== ===== ====== ====== ====== ====== ======= ======= ======= ======
Corner IDAC in units at code      Error  Base leg        Divider OTA
------ -------------------------- ------ --------------- ------- ------
\      0     63     64     127    units  Units   Error % uA      uA
====== ===== ====== ====== ====== ====== ======= ======= ======= ======
tt_27  68.98 131.98 132.97 195.98 0.030  69.0000 0.00015 0.3703  1.2183
tt_m40 69.00 131.99 132.98 195.98 0.018  69.0000 0.00015 0.3183  1.6812
tt_125 69.07 132.15 133.14 196.24 0.239  69.0000 0.00015 0.4659  0.8130
ss_27  69.01 132.00 133.00 195.98 0.017  69.0000 0.00020 0.3703  1.1084
ss_m40 69.01 132.00 133.00 195.98 0.018  69.0000 0.00022 0.3183  1.5170
ss_125 69.10 132.16 133.15 196.21 0.206  69.0000 0.00019 0.4659  0.7524
ff_27  68.94 131.95 132.93 196.00 0.066  69.0000 0.00012 0.3704  1.3167
ff_m40 68.97 131.98 132.97 195.99 0.035  69.0000 0.00011 0.3184  1.8446
ff_125 69.05 132.15 133.11 196.30 0.302  69.0000 0.00012 0.4660  0.8446
====== ===== ====== ====== ====== ====== ======= ======= ======= ======

The error column is the largest difference from B + n of the delay equations on the drawn sizes
(B = 69), at code 64 or 127. The base leg is made of unit fingers on the same gate bus, so it
carries 69 units to within 0.0003 % at every corner. At 125 C code 0 reads up to 0.10 units
above B, the leakage of the seven off switches, and code 127 up to 0.30 units above B + 127,
since the legs' drains sit at slightly different voltages behind their switches. The carry from
code 63 to 64 is 0.96 to 1.00 units. rhigh's resistance falls with temperature, so the
divider's current rises from 0.318 uA at -40 C to 0.466 uA at 125 C. The OTA's three branches
follow the bias branch of four long NMOS, and their sum falls from 1.84 uA at ff_m40 to
0.75 uA at ss_125.

Headroom
--------

The least VDS minus VDSAT of the OTA's devices over the three sections, from the same run:

====== ============ ======== ==========
Corner Headroom mV  Device   Section
====== ============ ======== ==========
tt_27  173.4        XMTAIL   res_wcs
tt_m40 152.7        XMTAIL   res_wcs
tt_125 100.0        XMLD     res_wcs
ss_27  138.1        XMTAIL   res_wcs
ss_m40 120.2        XMTAIL   res_wcs
ss_125 134.0        XMLD     res_wcs
ff_27  160.6        XMLD     res_wcs
ff_m40 190.8        XMTAIL   res_wcs
ff_125 62.0         XMLO     res_bcs
====== ============ ======== ==========

The project's row reference_headroom (at least 50 mV) holds at every corner, with 12.0 mV to
spare at ff_125. The sections differ by less than 0.3 mV, because the OTA's currents come from
the bias branch and not from IREF. The tail sets the margin where the input pair's VSG is
largest (cold and slow), and the mirror where its threshold is lowest (hot and fast).

The same bench ran outside signoff at 1.08 V and 1.32 V, with ``tclsh
benches/reference_supply.tcl CORNER RES VDD`` for each line below as a process of its own
(``make reference-supply`` runs the six in turn), on commit 1c1fb6c. The script writes signoff's
header with the supply replaced and uses the kit's .spiceinit. IREF is compared with rho VDD / R
at the run's own supply.

====== ======= ====== ======== ========== ======= ========== ========== ==========
Corner Section VDD V  Headroom Device     Margin  Loop gain  Settling   IREF error
                      mV                  deg     dB         us         %
====== ======= ====== ======== ========== ======= ========== ========== ==========
ss_m40 res_wcs 1.08   73.3     XMTAIL     100.8   70.3       2.91       +0.048
ss_m40 res_wcs 1.32   168.7    XMTAIL     115.5   71.4       2.31       +0.039
ff_125 res_bcs 1.08   50.3     XMLO       66.3    62.1       2.77       -0.088
ff_125 res_bcs 1.32   72.1     XMLO       69.4    64.2       2.28       -0.070
ff_m40 res_wcs 1.08   142.7    XMTAIL     108.0   68.8       2.42       +0.020
ff_m40 res_wcs 1.32   224.2    XMLD       103.5   69.7       2.02       +0.014
====== ======= ====== ======== ========== ======= ========== ========== ==========

ff_125 with res_bcs is also the crossing of least margin at 1.2 V. Every run keeps 50 mV, with
0.3 mV to spare at ff_125 and 1.08 V, which is the point where the sizing stopped lengthening the
mirror. The phase margin holds 60 degrees at both supplies. ff_m40 with res_wcs is where a
larger nulling resistor first lost its margin, so it was run as well.

Stability
---------

The first drawing ran the Miller capacitor from X to VR, so that the follower would buffer it.
That closed a second loop, from X through the second stage and the follower to VR and back
through the capacitor, and the cell oscillated at 20 to 28 MHz at eight of the nine corners,
while the margin with XMINF's gate opened read about 81 degrees. With the follower's gate opened
the same cell showed -25 to -43 degrees, which is why the bench opens both gates and the row
takes the lesser margin. Moving the capacitor to OUT, in a scratch copy that was not kept, gave
a stable cell with margins of 58.5 to 60.4 degrees, set by the right-half-plane zero of the
Miller path. In a run of this bench on an uncommitted working copy, a nulling device of one NMOS
of 0.5 um by 50 um with its gate on EN lifted the margin to 70 degrees, but its 25 um2 of thin
gate oxide leaked into X, and IREF fell 13.4 % below the prediction at ff_125. The rhigh
resistor has no such path, and it is the drawn fix.

What was not simulated
----------------------

The runs are on schematics only, with typical capacitors and without mismatch or the OTA's
offset. The settling time of IDAC is printed but no row holds it. Supplies other than 1.2 V ran
only at the three crossings above, outside signoff, and no row holds them.
