Reference and DAC bias
======================

bias_ref makes the current IREF = rho VDD / R that biases the trim DAC. Four rhigh segments of
0.5 um by 250 um divide VDD, and the tap above the lowest segment sits at VDD / 4, or 0.3 V at
1.2 V. A PMOS switch of 2 um by 0.13 um connects the divider to VDD while EN is high. A two-stage
OTA forces the tap voltage onto VR, across an rppd resistor of 0.5 um by 577 um, through an NMOS
follower of 4 um by 1 um. The follower's drain current is IREF, about 1.02 uA at 27 C with
res_typ, and it flows from the PMOS diode on PB, three coarse fingers of the DAC (24 units).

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

The tail, load and bias devices are 2 um wide, so that the tail carries the whole bias current
and the mirror runs deep enough in inversion at ff_125. The Miller capacitor and the nulling
resistor are sized for the loop opened at all three resistor sections. With rhigh's temperature
coefficient the nulling zero moves the wrong way over the corners: at ff_125 with res_bcs a
smaller resistor and a weaker second stage cost margin, and at -40 C with res_wcs a larger one
puts the zero far below the unity-gain frequency. In runs of the bench outside signoff, which
were not kept, a capacitor of 14 um by 14 um with a 200 um resistor left 60.0 degrees at ff_125
with res_bcs and 58.5 degrees there at 1.08 V, and a 250 um resistor fell to 27 degrees at
ff_m40 with res_wcs.

The DAC copies IREF from PB in two ranges. A coarse finger is a PMOS of 4 um by 15 um, eight
unit fingers side by side, so it runs at the unit finger's current density and carries eight
units. The base leg is eight coarse fingers (B = 64) with their drains on VN, and bits 3 to 6 are
1, 2, 4 and 8 coarse fingers whose drains meet at a node of their own and reach VN through an
NMOS switch of 0.5 um by 0.5 um gated by the bit. The three low bits come from one more coarse
finger, XMCS, whose drain SP is the common source of eight unit fingers of 0.5 um by 15 um
(dac_unit, with the body on SP) on a common gate VS. Bit 0 takes one of their outputs, bit 1 two
and bit 2 four, and the eighth always goes to a dump node. Each bit's output is steered either to
VN or to the dump by a pair of NMOS switches of 0.5 um by 0.5 um, one gated by the bit and one by
its inverse, so no output is ever left open to push its share onto the others. An NMOS diode of
0.5 um by 4 um holds the dump near VN. The ratio of a unit finger to a coarse finger is set by
the matching of the eight splitter fingers alone, with no mirror between two gate buses.

VS keeps XMCS and the splitter's fingers in saturation. One more coarse finger, XMCB, feeds an
NMOS diode of 1 um by 4 um, which a second NMOS of the same size copies into a PMOS diode of
0.5 um by 15 um from VDD. That diode runs at eight times the density of a coarse finger, so VS
sits one VSG of the weaker diode below VDD and SP about one VSG of the splitter above VS: the
drop across XMCS follows the difference of the two VSG and does not move with the supply, and
the supply's change falls across the splitter, whose drain sits at VN near 0.3 V. ``kuntrim size``
draws this diode as the candidate of the specification's ``splitter bias`` list that leaves the
most headroom over the 27 crossings at both codes 0 and 127 and both 1.2 V and 0.9 VDD, in
operating points of bias_ref and the dac. It took 0.5 um by 15 um, with 96.3 mV left on XMCS at
ss_m40 with res_wcs at 0.9 VDD. The candidates of 1 um and 2 um width left 1.1 mV and -91.2 mV,
because VS then rises far enough to push XMCS out of saturation. A gate bias from an NMOS diode
to ground, tried in scratch decks that were not kept, held 61 mV at 1.2 V but fell below zero at
0.9 VDD at ss_m40, because the drop across XMCS then took the supply's whole change.

IDAC, the current into the NMOS diode on VN (4 um by 2 um), is B + n units at code n with
B = 64. An NMOS copy of 1 um by 2 um feeds the PMOS diode on VP (3 um by 2 um). The DAC holds
56 transistors. Every size is in sizes/trim_osc.tcl, where the MSB's eight fingers have an entry
of their own (MC6[7:0]).

Bench
-----

benches/reference.tcl is a command bench of signoff, and its decks and figures come from
kuntrim/lib/reference.tcl. At each corner it writes its own decks in the run folder. Each deck
includes signoff's header and netlist and instantiates bias_ref and dac on a shared PB, with EN
and the seven TRIM inputs driven by sources at 0 V or VDD.

The first deck runs operating points with EN high at code 127 and then at codes 0, 7, 8, 15, 16,
31, 32, 63 and 64, on both sides of every carry into a coarse bit. The unit is the mean step of IDAC from
code 0 to code 127, (IDAC(127) - IDAC(0)) / 127, and IDAC at each code is divided by it. At code
0 only the base leg reaches VN, so IDAC(0) in units is the base leg's figure. The carry figure
carry_units is the least of the four steps into codes 8, 16, 32 and 64 in units, and a note
names its code. Every current the bench reads must be positive and IDAC must rise from code 0 to
code 127, or the run fails. The project's row dac_carry holds the carry at 0.9 units or more.

Each operating point solves the whole cell again, and gmin stepping can end on the divider's
nodes, which only leakage holds. A review found IREF off at one code in this way, which read as
a false step of IDAC (kuntrim design review, finding 34). The operating-point decks
therefore give every node 1e13 ohm to ground (``rshunt``, doc/trim_osc.rst, Simulator
settings), and the bench reads IREF at every code and fails when it moves by more than 0.05 %
between them.

IREF at res_bcs and res_wcs comes from two more operating points. signoff's header already loads
cornerRES.lib at res_typ, and a second .lib line for rppd stops ngspice, so
``kuntrim::header::with_res`` writes a copy of the header with that one line's section replaced.
rhigh takes its section from the same line, so the divider, the nulling resistor and rppd move
together in each copy.

Each of the three operating points also prints VDS minus VDSAT of the eight OTA devices in
saturation (XMBIAS, XMTAIL, XMINF, XMINR, XMLD, XMLO, XMGAIN and XMLOAD) at code 127, and of the
splitter's coarse finger XMCS and two of its unit fingers, XF0 on the VN side and XF3 on the
dump's side, at codes 0 and 127. The headroom figure is the least of the 42 in mV, and a note
names its device, code and section. The four NMOS limiters work in their linear region and are
left out.

The delay equations, on the drawn sizes of sizes/trim_osc.tcl, give IDAC at each of the eight
codes, which the bench divides by the equations' own mean step as it does the measured one. It
prints the largest difference from the measured IDAC in units, with a note naming its code. The
equations take the coarse fingers at VDS = VDD - VN and the splitter's coarse finger at the
splitter's common source, which they solve from VS and the unit fingers.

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
corners, on the schematic netlists of commit 91dce0b, whose cells are those of e574b30. The run
took about 30 s of wall time on eight cores. A run on e574b30 before the shunt was added gave
the same figures within the last digit shown. bias_ref and dac have no layout yet, so no figure here is from an extracted netlist.

====== ======= ======= ======= ========= ========= ========= =======
Corner IREF uA                 Predicted uA                  Error %
------ ----------------------- ----------------------------- -------
\      typ     bcs     wcs     typ       bcs       wcs
====== ======= ======= ======= ========= ========= ========= =======
tt_27  1.0235  1.1371  0.9306  1.0234    1.1370    0.9304    0.022
tt_m40 1.0335  1.1482  0.9397  1.0333    1.1480    0.9394    0.031
tt_125 1.0028  1.1140  0.9117  1.0029    1.1142    0.9117    0.023
ss_27  1.0237  1.1372  0.9307  1.0234    1.1370    0.9304    0.035
ss_m40 1.0336  1.1483  0.9398  1.0333    1.1480    0.9394    0.043
ss_125 1.0030  1.1142  0.9119  1.0029    1.1142    0.9117    0.023
ff_27  1.0234  1.1369  0.9304  1.0234    1.1370    0.9304    0.009
ff_m40 1.0334  1.1481  0.9395  1.0333    1.1480    0.9394    0.017
ff_125 1.0022  1.1134  0.9112  1.0029    1.1142    0.9117    0.077
====== ======= ======= ======= ========= ========= ========= =======

The error is the largest of the three sections. IREF stays within 0.08 % of rho VDD / R at all
27 crossings.

====== ========= ========== ========== ========= ======= ========== ========= ======== ========
Corner Least margin         Opened at VR (res_typ)       Opened at OUT        Settling us
------ -------------------- ---------------------------- -------------------- -----------------
\      deg       section    margin deg unity MHz dB      margin deg unity MHz VR       IDAC
====== ========= ========== ========== ========= ======= ========== ========= ======== ========
tt_27  87.9      res_bcs    99.7       0.422     69.5    100.1      0.422     2.50     10.00
tt_m40 111.9     res_bcs    127.0      1.228     70.1    127.8      1.219     2.20     8.95
tt_125 68.2      res_bcs    74.3       0.242     66.8    74.7       0.242     2.91     11.48
ss_27  85.9      res_bcs    97.0       0.387     70.2    97.4       0.387     2.72     10.10
ss_m40 108.4     res_bcs    125.1      0.960     70.8    125.7      0.956     2.38     9.00
ss_125 67.7      res_bcs    73.5       0.228     68.3    73.9       0.228     3.20     11.72
ff_27  89.8      res_bcs    102.1      0.456     68.6    102.6      0.456     2.33     9.87
ff_m40 115.2     res_bcs    127.0      1.567     69.3    128.0      1.549     2.05     8.88
ff_125 68.0      res_bcs    74.2       0.248     63.2    74.7       0.248     2.72     11.26
====== ========= ========== ========== ========= ======= ========== ========= ======== ========

The least margin falls at res_bcs at every corner, where rhigh and with it the nulling resistor
are lowest. IREF settles well within the row's 5 us at ss_m40 and ff_125. IDAC takes several
times longer, because the PB bus of coarse fingers carries a large gate area. No row holds that
figure here, and the startup bench of the whole block counts it in its start-up time
(doc/trim_osc.rst).

====== ====== ====== ====== ====== ====== ====== ====== ====== ===== ===== ====== ====== ======= ======
Corner IDAC in units at code                                   Carry Error Base leg      Divider OTA
------ ------------------------------------------------------- ----- ----- ------------- ------- ------
\      0      7      8      15     16     63     64     127    units units Units  Err %  uA      uA
====== ====== ====== ====== ====== ====== ====== ====== ====== ===== ===== ====== ====== ======= ======
tt_27  64.00  70.94  72.00  78.94  80.00  126.95 128.01 191.00 1.056 0.121 63.996 0.0056 0.3703  1.2183
tt_m40 64.03  70.96  72.03  78.96  80.03  126.98 128.05 191.03 1.071 0.089 64.028 0.0439 0.3183  1.6812
tt_125 63.98  70.93  71.99  78.93  79.98  126.94 127.99 190.99 1.047 0.133 63.985 0.0238 0.4659  0.8130
ss_27  64.05  71.00  72.06  79.01  80.06  127.03 128.08 191.06 1.051 0.048 64.055 0.0853 0.3703  1.1084
ss_m40 64.07  71.00  72.08  79.01  80.08  127.04 128.11 191.07 1.066 0.038 64.071 0.1110 0.3183  1.5170
ss_125 64.06  71.01  72.06  79.02  80.06  127.04 128.08 191.06 1.038 0.041 64.056 0.0873 0.4659  0.7524
ff_27  63.89  70.82  71.88  78.82  79.88  126.81 127.87 190.89 1.056 0.259 63.889 0.1730 0.3704  1.3167
ff_m40 63.97  70.89  71.97  78.89  79.96  126.90 127.97 190.97 1.073 0.169 63.965 0.0544 0.3184  1.8446
ff_125 63.86  70.76  71.86  78.75  79.85  126.75 127.84 190.87 1.092 0.322 63.865 0.2116 0.4660  0.8445
====== ====== ====== ====== ====== ====== ====== ====== ====== ===== ===== ====== ====== ======= ======

Every carry into a coarse bit steps by more than one unit, the least into code 64 at ss_125,
against the row's 0.9. The four carries of each corner, in units:

====== ======= ======== ======== ========
Corner 7 to 8  15 to 16 31 to 32 63 to 64
====== ======= ======== ======== ========
tt_27  1.061   1.060    1.059    1.056
tt_m40 1.076   1.076    1.075    1.071
tt_125 1.053   1.052    1.051    1.047
ss_27  1.059   1.058    1.057    1.051
ss_m40 1.075   1.075    1.073    1.066
ss_125 1.048   1.047    1.045    1.038
ff_27  1.060   1.058    1.057    1.056
ff_m40 1.077   1.075    1.074    1.073
ff_125 1.098   1.094    1.092    1.092
====== ======= ======== ======== ========

The low bits' units are a little smaller than an eighth of a coarse finger on VN, because XMCS
works with only about 0.35 V across it while the coarse bits see VDD - VN, about 0.85 V, and the
channel-length modulation that remains at 15 um takes 5 to 9 % of a unit. Each carry is
therefore one coarse unit against seven smaller units and lands above one unit, with the spread
of 0.05 units between the corners set by the drain voltages. The error column is the largest
difference from the delay equations on the drawn sizes, largest at ff_125. rhigh's resistance
falls with temperature, so the divider's current rises from -40 C to 125 C. The OTA's three
branches follow the bias branch of four long NMOS, and their sum is largest at ff_m40 and
smallest at ss_125. The mismatch of the carries is in doc/dac_mismatch.rst.

Headroom
--------

The least VDS minus VDSAT over the three sections, from the same run, of all the devices that
the figure takes and of the splitter's alone:

====== =========== ================= ========== ============
Corner Headroom mV Device            Section    Splitter mV
====== =========== ================= ========== ============
tt_27  132.7       XMCS at code 0    res_wcs    132.7
tt_m40 120.6       XMCS at code 0    res_wcs    120.6
tt_125 100.0       XMLD              res_wcs    155.5
ss_27  124.6       XMCS at code 0    res_wcs    124.6
ss_m40 112.3       XMCS at code 0    res_wcs    112.3
ss_125 134.0       XMLD              res_wcs    148.0
ff_27  140.9       XMCS at code 0    res_wcs    140.9
ff_m40 129.0       XMCS at code 0    res_wcs    129.0
ff_125 62.0        XMLO              res_bcs    163.6
====== =========== ================= ========== ============

The splitter's least margin is XMCS's at code 0 with res_wcs at every corner, where the dump
carries all eight unit fingers. The project's row reference_headroom (at least 50 mV) holds at
every corner, with 12.0 mV to spare at ff_125 on the OTA's mirror. The OTA's margins
follow its bias branch and not IREF, so the sections move them by less than 0.3 mV. The tail
sets the OTA's margin where the input pair's VSG is largest (cold and slow), and the mirror
where its threshold is lowest (hot and fast).

The same bench ran outside signoff at 1.08 V and 1.32 V, with ``tclsh
scripts/reference_supply.tcl CORNER RES VDD`` for each line below as a process of its own
(``make reference-supply`` runs the six in turn), on the tree of commit e574b30. The script
writes signoff's header with the supply replaced and uses the kit's .spiceinit. IREF is
compared with rho VDD / R at the run's own supply.

====== ======= ====== ======== ================ ======= ========== ========== ==========
Corner Section VDD V  Headroom Device           Margin  Loop gain  Settling   IREF error
                      mV                        deg     dB         us         %
====== ======= ====== ======== ================ ======= ========== ========== ==========
ss_m40 res_wcs 1.08   73.3     XMTAIL           100.8   70.3       2.92       +0.048
ss_m40 res_wcs 1.32   127.7    XMCS at code 0   115.5   71.3       2.31       +0.039
ff_125 res_bcs 1.08   50.3     XMLO             66.4    62.0       2.78       -0.088
ff_125 res_bcs 1.32   72.0     XMLO             69.5    64.2       2.29       -0.070
ff_m40 res_wcs 1.08   113.1    XMCS at code 0   108.0   68.8       2.44       +0.020
ff_m40 res_wcs 1.32   144.5    XMCS at code 0   103.7   69.7       2.03       +0.014
====== ======= ====== ======== ================ ======= ========== ========== ==========

ff_125 with res_bcs is also the crossing of least margin at 1.2 V. Every run keeps 50 mV, with
0.3 mV to spare at ff_125 and 1.08 V, which is the point where the sizing stopped lengthening the
mirror. The phase margin holds 60 degrees at both supplies. At ss_m40 and 1.08 V the splitter
keeps more than the OTA's tail, and ``kuntrim size`` found its least at that crossing with
res_wcs and code 0 (above).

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
offset. The DAC's mismatch ran outside signoff (doc/dac_mismatch.rst). The settling time of IDAC is printed but no row holds it. Supplies other than 1.2 V ran
only at the three crossings above, outside signoff, and no row holds them.
