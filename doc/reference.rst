Reference and DAC bias
======================

bias_ref makes the current IREF = rho VDD / R that biases the trim DAC. Four rhigh segments of
0.5 um by 250 um divide VDD, and the tap above the lowest segment sits at VDD / 4, or 0.3 V at
1.2 V. A PMOS switch of 2 um by 0.13 um connects the divider to VDD while EN is high. A two-stage
OTA forces the tap voltage onto VR, across an rppd resistor of 0.5 um by 577 um, through an NMOS
follower of 4 um by 1 um. The follower's drain current is IREF, about 1.02 uA at 27 C with
res_typ, and it flows from the PMOS diode on PB, which has 30 fingers of the DAC unit.

The OTA has a PMOS input pair of 0.5 um by 4 um. The device on the diode side of the NMOS mirror
(0.5 um by 10 um) takes VR, and the one on the output side, node X, takes the tap. The second
stage is an NMOS of 1 um by 10 um with a PMOS load of 0.5 um by 4 um, and its output OUT drives
the follower's gate. The tail and the load are biased from node BP by a PMOS diode of 1 um by
4 um in series with four NMOS of 0.5 um by 50 um gated by EN, so the loop has no zero-current
state. A MIM capacitor of 14 um by 14 um (296 fF) runs from OUT back to X through an rhigh
nulling resistor of 0.5 um by 200 um (about 590 kOhm), which puts the zero of the Miller path in
the left half-plane. With EN low an inverter turns the divider's switch off, and three clamps
pull BP to VDD, OUT to VSS and PB to VDD.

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

Two ac runs use a copy of the netlist in which one gate of bias_ref is opened. A 1 GH inductor
joins the gate to its net, which keeps the operating point, and a 1 F capacitor from an ac
source drives it. The cell itself is not changed. The loop gain is T = -v(return)/v(gate), and
the phase margin is 180 degrees plus the unwrapped phase of T at its last crossing of unity
gain. The first run opens XMINF's gate on VR, and the second the follower's gate on OUT. The
row takes the lesser of the two margins, because a loop that does not pass XMINF's gate shows
only at the second opening (see Stability).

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
corners, on the schematic netlists of commit f4a593d. The run took 32 s on six cores. bias_ref
and dac have no layout yet, so no figure here is from an extracted netlist.

====== ======= ======= ======= ========= ========= ========= =======
Corner IREF uA                 Predicted uA                  Error %
------ ----------------------- ----------------------------- -------
\      res_typ res_bcs res_wcs res_typ   res_bcs   res_wcs
====== ======= ======= ======= ========= ========= ========= =======
tt_27  1.0229  1.1364  0.9300  1.0234    1.1370    0.9304    0.057
tt_m40 1.0328  1.1473  0.9390  1.0333    1.1480    0.9394    0.057
tt_125 1.0021  1.1132  0.9111  1.0029    1.1142    0.9117    0.090
ss_27  1.0224  1.1357  0.9295  1.0234    1.1370    0.9304    0.113
ss_m40 1.0322  1.1468  0.9385  1.0333    1.1480    0.9394    0.107
ss_125 1.0016  1.1127  0.9107  1.0029    1.1142    0.9117    0.138
ff_27  1.0235  1.1371  0.9306  1.0234    1.1370    0.9304    0.020
ff_m40 1.0333  1.1480  0.9395  1.0333    1.1480    0.9394    0.013
ff_125 1.0019  1.1130  0.9109  1.0029    1.1142    0.9117    0.112
====== ======= ======= ======= ========= ========= ========= =======

The error is the largest of the three sections. IREF stays within 0.14 % of rho VDD / R at all
27 crossings, and it spans 0.911 to 1.148 uA, which is rppd's spread and temperature coefficient.

====== ========== ========= ======= ========== ========= ======== ========
Corner Opened at VR                 Opened at OUT        Settling us
------ ---------------------------- -------------------- -----------------
\      Margin deg Unity MHz Gain dB Margin deg Unity MHz VR       IDAC
====== ========== ========= ======= ========== ========= ======== ========
tt_27  97.7       0.586     65.9    98.4       0.586     2.06     8.29
tt_m40 122.6      1.435     67.4    123.7      1.412     1.73     7.37
tt_125 77.4       0.329     61.0    78.0       0.329     2.70     9.67
ss_27  94.9       0.524     66.4    95.5       0.524     2.29     8.49
ss_m40 118.8      1.093     68.0    119.6      1.086     1.89     7.51
ss_125 76.6       0.303     63.0    77.3       0.303     3.01     9.98
ff_27  100.7      0.657     65.3    101.4      0.657     1.87     8.09
ff_m40 122.9      2.192     66.7    125.0      2.085     1.58     7.22
ff_125 77.4       0.340     52.8    78.1       0.341     2.62     9.42
====== ========== ========= ======= ========== ========= ======== ========

The least margin is 76.6 degrees at ss_125. Margins above 90 degrees come from the nulling
resistor's zero, which lies below the unity-gain frequency where rhigh is high and the second
stage strong, at -40 C. V(VR) moved by less than 0.01 mV over the last 8 us at every corner.
IREF settles within 1 % in 1.6 to 3.0 us after EN rises, and the row's limit of 5 us holds at
ss_m40 and ff_125. IDAC takes 7.2 to 10.0 us, because the PB bus of 226 unit gates charges
through the PB diode, and no row holds that figure here. The startup bench of
the whole block will count it.

====== ===== ====== ====== ====== ======= ======= ======= ======
Corner IDAC in units at code      Base leg        Divider OTA
------ -------------------------- --------------- ------- ------
\      0     63     64     127    Units   Error % uA      uA
====== ===== ====== ====== ====== ======= ======= ======= ======
tt_27  68.98 131.98 132.97 195.98 69.0000 0.00015 0.3703  0.8232
tt_m40 69.00 131.99 132.98 195.98 69.0000 0.00015 0.3183  1.1402
tt_125 69.07 132.15 133.14 196.24 69.0000 0.00015 0.4659  0.5475
ss_27  69.01 132.00 133.00 195.98 69.0000 0.00020 0.3703  0.7360
ss_m40 69.01 132.00 133.00 195.98 69.0000 0.00022 0.3183  1.0107
ss_125 69.10 132.16 133.15 196.21 69.0000 0.00019 0.4659  0.4985
ff_27  68.94 131.95 132.93 196.00 69.0000 0.00012 0.3704  0.9116
ff_m40 68.97 131.98 132.97 195.99 69.0000 0.00011 0.3184  1.2817
ff_125 69.05 132.15 133.11 196.30 69.0000 0.00012 0.4660  0.5823
====== ===== ====== ====== ====== ======= ======= ======= ======

The base leg is made of unit fingers on the same gate bus, so it carries 69 units to within
0.0003 % at every corner. At 125 C code 0 reads up to 0.10 units above B, the leakage of the
seven off switches, and code 127 up to 0.30 units above B + 127, since the legs' drains sit at
slightly different voltages behind their switches. The carry from code 63 to 64 is 0.96 to 1.00 units. rhigh's
resistance falls with temperature, so the divider's current rises from 0.318 uA at -40 C to
0.466 uA at 125 C. The OTA's three branches follow the bias branch of four long NMOS, and their
sum halves from -40 C to 125 C.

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
offset. The settling time of IDAC is printed but no row holds it. VDD was fixed at 1.2 V, so the
supply dependence of IREF was not run here.
