Lookup checks
=============

The tables that ``kuntrim characterize`` writes into build/lut are checked against operating
points that ngspice computes for a single device or resistor, apart from the sweep.
tests/compare.test runs each operating point in a folder of its own under build/tests, with the
kit's .spiceinit on one thread, and compares the printed figure with the value that
``kuntrim::lut`` returns for the same size, corner and bias. The PMOS is biased as in the sweep,
with source and bulk at 0 V and negative gate and drain voltages, and every figure is a magnitude.

At a swept point the lookup returns the tabulated figure, which is printed to seven digits, so ID
and gm must agree within 0.5 %. Between grid points the lookup interpolates linearly in VGS and
VDS, and ID must agree within 3 %. The ohms per square of rppd (w = 0.5 um, l = 577 um, 0.3 V
across) must agree within 0.1 %. Between swept lengths the lookup interpolates ID L in L, and
ID must agree within 3 % at L = 1.4 um, between 1 and 1.8 um. At L = 0.4 um, between 0.25 and
0.5 um, the halo implants keep ID nearly flat in L (1.564e-05 A at 0.3 um and 1.570e-05 A at
0.4 um in direct runs), so the lookup reads 6 % low there and the bound is 10 %. The design's
own lengths are all swept. A check fails when ngspice is missing, exits with an error or
does not print its figure.

============= ====== ========= ===================== ============ ============ ============ ==========
Device        Corner W/L (um)  Bias (V)              Quantity     Lookup       Direct OP    Diff. (%)
============= ====== ========= ===================== ============ ============ ============ ==========
sg13_lv_nmos  tt_27  1/1       VGS 0.6, VDS 0.6      ID (A)       1.955090e-05 1.955090e-05 0.000
sg13_lv_nmos  tt_27  1/1       VGS 0.6, VDS 0.6      gm (S)       1.095484e-04 1.095484e-04 0.000
sg13_lv_nmos  ss_m40 1/1       VGS 0.8, VDS 0.3      ID (A)       4.136474e-05 4.136474e-05 0.000
sg13_lv_nmos  ss_m40 1/1       VGS 0.8, VDS 0.3      gm (S)       1.621229e-04 1.621229e-04 0.000
sg13_lv_pmos  tt_27  0.5/15    VSG 0.5, VSD 0.7      ID (A)       4.817952e-08 4.817952e-08 0.000
sg13_lv_pmos  tt_27  0.5/15    VSG 0.5, VSD 0.7      gm (S)       5.080379e-07 5.080379e-07 0.000
sg13_lv_nmos  tt_27  1/1       VGS 0.6125, VDS 0.625 ID (A)       2.106616e-05 2.104288e-05 +0.111
sg13_lv_nmos  tt_27  1/1.4     VGS 0.5, VDS 0.6      ID (A)       7.907193e-06 8.037550e-06 -1.622
sg13_lv_nmos  tt_27  1/0.4     VGS 0.5, VDS 0.6      ID (A)       1.475708e-05 1.570337e-05 -6.026
rppd res_wcs  ff_125 0.5/577   0.3 across, 125 C     rsh (ohm/sq) 2.851331e+02 2.851331e+02 0.000
============= ====== ========= ===================== ============ ============ ============ ==========

The test also looks up the ss_m40 point with VGS and VDS swapped (VGS 0.3, VDS 0.8). The lookup
gives 8.365768e-08 A against 4.136474e-05 A from the operating point at VGS 0.8 and VDS 0.3, a
difference of -99.80 %, and the test requires more than 5 %, ten times the bound of a swept point.

The tables were written by ``tclsh kuntrim/kuntrim.tcl characterize spec/trim_osc.tcl``, and the
figures above were printed by ``tclsh tests/all.tcl -file compare.test``, which fails when a
table it reads is missing (``make test-unit`` builds them first).
